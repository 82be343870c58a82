* rc_array: filter and replica resistors and capacitors, capacitor banks, ladders and summing strings

.subckt rc_array vdd vss vref vcm inp inn v1p v1n y1p y1n v2p v2n y2p y2n v3p v3n y3p y3n cmpa cmpb
+ code4 code3 code2 code1 code0 int_rst cal_en pd3

* drive ladder
xdl1 vref vtp vss r17      $ 40 kohm segments set vtp 0.9, vcm 0.6, vtn 0.3 as ratios of vref
xdl2 vtp vcm vss r17
xdl3 vcm vtn vss r17
xdl4 vtn vss vss r17

* threshold ladder
xtl1 vref vtp2 vss r8      $ 18.8 kohm segments keep the summing-string load on the taps near 8 %
xtl2 vtp2 vmid2 vss r8
xtl3 vmid2 vtn2 vss r8
xtl4 vtn2 vss vss r8
xtdp vtp2 vss c16          $ 1.24 pf holds the tap through comparator kickback
xtdn vtn2 vss c16

* first integrator, lossy
xrinp inp v1n vss r17      $ rin equals r3 for 0 db
xrinn inn v1p vss r17
xrqp y1p v1n vss r12       $ r_q of 12 units gives q 0.706
xrqn y1n v1p vss r12
xr3p y2n v1n vss r17       $ crossed feedback from the second integrator closes the loop with the right sign
xr3n y2p v1p vss r17
xc1p y1p v1n vss vdd g4 g3 g2 g1 g0 gb4 gb3 gb2 gb1 gb0 cbank
xc1n y1n v1p vss vdd g4 g3 g2 g1 g0 gb4 gb3 gb2 gb1 gb0 cbank

* second integrator
xr2p y1p v2n vss r17
xr2n y1n v2p vss r17
xc2p y2p v2n vss vdd g4 g3 g2 g1 g0 gb4 gb3 gb2 gb1 gb0 cbank
xc2n y2n v2p vss vdd g4 g3 g2 g1 g0 gb4 gb3 gb2 gb1 gb0 cbank

* replica integrator
* The drive is cut after calibration. Without it the powered-down replica pulls its inputs through r_rep and vcm
* dips by about 50 mv for over 10 us. The gates sit at the virtual-ground end, where the nmos has full overdrive at
* every corner.
xrrp vtp v3pr vss r204     $ 480 kohm from each tap draws 0.6 ua and sets the ramp with c_rep
xrrn vtn v3nr vss r204
xsdp v3pr v3p en3 pd3 vdd vss tgate wn=4 wp=4     $ ron below 1 kohm at 0.6 v, under 0.2 % of r_rep
xsdn v3nr v3n en3 pd3 vdd vss tgate wn=4 wp=4
xcrp v3p y3n c112          $ 8.7 pf per side puts the trip near 120 clock cycles at tt
xcrn v3n y3p c112
xswp v3p y3n rst rstb vdd vss tgate wn=1 wp=1   $ ron near 2 kohm, far below r_rep, small charge injection
xswn v3n y3p rst rstb vdd vss tgate wn=1 wp=1

* summing strings
xsap y3p cmpa vss r34      $ 80 kohm halves, so the ladder taps move little
xsan cmpa vtn2 vss r34
xsbp y3n cmpb vss r34
xsbn cmpb vtp2 vss r34

* gate drivers
xi4a code4 gb4 vdd vss inv
xi4b gb4 g4 vdd vss inv
xi3a code3 gb3 vdd vss inv
xi3b gb3 g3 vdd vss inv
xi2a code2 gb2 vdd vss inv
xi2b gb2 g2 vdd vss inv
xi1a code1 gb1 vdd vss inv
xi1b gb1 g1 vdd vss inv
xi0a code0 gb0 vdd vss inv
xi0b gb0 g0 vdd vss inv
xira int_rst rstb vdd vss inv
xirb rstb rst vdd vss inv
xipd cal_en pd3 vdd vss inv
xipe pd3 en3 vdd vss inv

* wire load estimate
cw1 v1p vss 5f
cw2 v1n vss 5f
cw3 v2p vss 5f
cw4 v2n vss 5f
cw5 v3p vss 5f
cw6 v3n vss 5f
cw7 cmpa vss 3f
cw8 cmpb vss 3f
cw9 vcm vss 10f
.ends rc_array

.subckt runit a b sub
xr a b sub sky130_fd_pr__res_high_po w=1.41 l=9.01   $ 2.353 kohm unit, 1.41 um wide for 0.55 % matching
.ends runit

.subckt r8 a b sub
x1 a n1 sub runit
x2 n1 n2 sub runit
x3 n2 n3 sub runit
x4 n3 n4 sub runit
x5 n4 n5 sub runit
x6 n5 n6 sub runit
x7 n6 n7 sub runit
x8 n7 b sub runit
.ends r8

.subckt r12 a b sub
x1 a n1 sub r8
x2 n1 n2 sub runit
x3 n2 n3 sub runit
x4 n3 n4 sub runit
x5 n4 b sub runit
.ends r12

.subckt r17 a b sub
x1 a n1 sub r8
x2 n1 n2 sub r8
x3 n2 b sub runit
.ends r17

.subckt r34 a b sub
x1 a n1 sub r17
x2 n1 b sub r17
.ends r34

.subckt r204 a b sub
x1 a n1 sub r34
x2 n1 n2 sub r34
x3 n2 n3 sub r34
x4 n3 n4 sub r34
x5 n4 n5 sub r34
x6 n5 b sub r34
.ends r204

* top plate (c0) on the first node
.subckt cunit t b
xc t b sky130_fd_pr__cap_mim_m3_1 w=6.075 l=6.075   $ 77.5 ff unit, shared by every capacitor so edge bias tracks
.ends cunit

.subckt c2 t b
x1 t b cunit
x2 t b cunit
.ends c2

.subckt c4 t b
x1 t b c2
x2 t b c2
.ends c4

.subckt c8 t b
x1 t b c4
x2 t b c4
.ends c8

.subckt c16 t b
x1 t b c8
x2 t b c8
.ends c16

.subckt c36 t b
x1 t b c16
x2 t b c16
x3 t b c4
.ends c36

.subckt c112 t b
x1 t b c36
x2 t b c36
x3 t b c36
x4 t b c4
.ends c112

* 36 fixed units plus 1, 2, 4, 8 and 16 switched units, switches on the virtual-ground side
.subckt cbank out vg vss vdd g4 g3 g2 g1 g0 gb4 gb3 gb2 gb1 gb0
xfix vg out c36
xb4 s4 out c16
xb3 s3 out c8
xb2 s2 out c4
xb1 s1 out c2
xb0 s0 out cunit
xt4 s4 vg g4 gb4 vdd vss tgate wn=3 wp=3          $ ron c below 1 ns for 1.24 pf at ss_cold
xt3 s3 vg g3 gb3 vdd vss tgate wn=1.5 wp=1.5
xt2 s2 vg g2 gb2 vdd vss tgate wn=0.75 wp=0.75
xt1 s1 vg g1 gb1 vdd vss tgate wn=0.42 wp=0.42
xt0 s0 vg g0 gb0 vdd vss tgate wn=0.42 wp=0.42
* off plates go to vss, never to vcm, to keep vcm free of bank capacitance
xp4 s4 gb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ only holds an idle plate
xp3 s3 gb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 s2 gb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 s1 gb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0 s0 gb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cbank

.subckt tgate a b en enb vdd vss wn=0.42 wp=0.42
xn a en b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp a enb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends tgate

.subckt inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ drives four banks of one bit in about 1 ns
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94   $ twice the nmos for even edges
.ends inv
