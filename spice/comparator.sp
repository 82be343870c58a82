* comparator
.subckt comparator vdd vss inp inn clk cal_en out

* enable and clock gate
XE1 enb cal_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small inverter, drives four gates
XE2 enb cal_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small inverter
XG1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand pull-up
XG2 ckb cal_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand pull-up
XG3 ckb clk gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, matches pull-up
XG4 gate cal_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair
XG5 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ narrow, off in idle and the worst leak at ff_hot
XG6 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls ck low for the precharge

* preamplifier
* The tail is a resistor because the nmos pair at 0.8 V leaves only about 0.15 V at ss_cold. The loads are the
* same poly, so their drop follows the tail voltage and the gain stays near 16, with ma and mb at 1.04 to 1.14 V.
XT1 sw cal_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, a few mv drop
XT2 tail sw vss sky130_fd_pr__res_high_po w=1.41 l=40 $ 9.2 kohm, 15 to 28 ua over corners
XA1 pa inp tail vss sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 200 um2 per side for 0.35 mv sigma
XA2 pa inp tail vss sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ second half, own draw
XA3 pb inn tail vss sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 200 um2 per side for 0.35 mv sigma
XA4 pb inn tail vss sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ second half, own draw
XC1 ma cas pa vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, keeps the latch kick off the pair
XC2 mb cas pb vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode
XL1 vdd ma vss sky130_fd_pr__res_high_po w=1.41 l=320 $ 74 kohm, eight times the tail
XL2 vdd mb vss sky130_fd_pr__res_high_po w=1.41 l=320 $ 74 kohm

* cascode bias
* The diode sits on the tail, so the pair keeps 0.2 to 0.3 V of drain-source voltage as the thresholds move.
* cas is decoupled to cal_en, which is quiet while enabled and whose rising edge lifts cas near its working
* level at once. With cal_en low cas is pulled to vss and the tail switch opens, so the pair is cut at both ends
* and its tail holds near its working voltage.
XD1 cas cas tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dense diode, 0.2 to 0.3 v above the cascode's gate-source
XP1 cas enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, feeds 1 to 1.7 ua
XP2 cas enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only holds cas low
XK1 cal_en cas sky130_fd_pr__cap_mim_m3_1 w=6.075 l=6.075 $ one unit
XK2 cal_en cas sky130_fd_pr__cap_mim_m3_1 w=6.075 l=6.075 $ two units, more than the gate load on cas

* strongarm latch
* The preamplifier's output sits near 1.1 V at every corner, above the nmos threshold and too close to vdd
* for a pmos input at ss_cold, so the latch takes nmos inputs.
XS1 foot ck vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clocked tail
XS2 da ma foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ offset divided by preamp gain
XS3 db mb foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ offset divided by preamp gain
XS4 xa xb da vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
XS5 xb xa db vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
XS6 xa xb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
XS7 xb xa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
XR1 da ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within half a cycle
XR2 db ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
XR3 xa ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
XR4 xb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge

* output buffers
* xa and xb each see one identical inverter. The sr latch gates loaded them by their state and gave 0.4 mV of
* offset in the nominal cell.
XB1 ia xa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow, little load and leakage
XB2 ia xa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small inverter
XB3 ib xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xa's
XB4 ib xb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as xa's

* sr latch
* ib rises when inp > inn. enb forces out low while cal_en is low.
XQ1 q1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor3, stack of three drives 10 ff
XQ2 q2 qb q1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XQ3 out ia q2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XQ4 out ia vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor3 pull-down
XQ5 out qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor3 pull-down
XQ6 out enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor3 pull-down
XQ7 p1 out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor2, light load
XQ8 qb ib p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor2
XQ9 qb ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor2 pull-down
XQ10 qb out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor2 pull-down

* wire load estimate
Cw1 tail vss 10f
Cw2 pa vss 5f
Cw3 pb vss 5f
Cw4 ma vss 5f
Cw5 mb vss 5f
Cw6 cas vss 5f
Cw7 ck vss 5f
Cw8 ckb vss 2f
Cw9 foot vss 2f
Cw10 da vss 2f
Cw11 db vss 2f
Cw12 xa vss 2f
Cw13 xb vss 2f
Cw14 ia vss 1f
Cw15 ib vss 1f
Cw16 qb vss 1f
Cw17 enb vss 2f
.ends comparator
