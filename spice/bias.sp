* bias
.subckt bias vdd vss ibias cal_en ib1 ib2 ib3

* reference diode
XD1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ long unit, matches the mirrors
XD2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ second unit, 10 uA in two

* mirrors, 1:1
XM1 ib1 ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ long for output resistance
XM2 ib1 ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same unit
XM3 ib2 ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same unit
XM4 ib2 ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same unit
XM5 sw3 ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same unit
XM6 sw3 ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same unit

* replica branch switch
XS1 ib3 cal_en sw3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few mv drop at 10 uA

* wire load estimate
Cw1 ibias vss 5f
Cw2 sw3 vss 2f
.ends bias
