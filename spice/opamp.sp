* opamp: two-stage miller fully differential op-amp with resistive-sense cmfb

.subckt opamp vdd vss inp inn outp outn senp senn vcm ib pd

* power-down
xminvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ logic inverter
xminvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias reference, cut by pd
xmb0 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ 10 ua diode, wide so ib stays near 0.38 v at ss, -40 c
xmsn ib pdb pb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ gate opens ib in power-down
xmsp ib pd pb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb pb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ pmos gate line to vdd in power-down
xmb1 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ 10 ua copy into the tail diode
xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58           $ same density as the tails
xmnbpd nb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb2 ns pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ 10 ua copy into the sink diode
xmns ns ns vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ 1:28 with the output sinks, one finger of theirs
xmnspd ns pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* first stage
* The pair leaves the tail only 0.13 v at ss, -40 c, so the tail runs in weak inversion at about 90 % of its
* nominal 100 ua. The split between the fixed and cmfb load shares is set for that current, which tracks at
* every corner.
xmt tail nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 m=20 mult=20 ad=5.8 as=5.8 pd=40.58 ps=40.58        $ weak inversion, saturated within the 0.13 v left
xm1p o1p inp tail vss sky130_fd_pr__nfet_01v8 w=12.5 l=1 m=16 mult=16 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 200 um2 for offset and flicker noise, 0.9 pf of gate
xm1n o1n inn tail vss sky130_fd_pr__nfet_01v8 w=12.5 l=1 m=16 mult=16 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm3ap o1p pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ fixed 5 ua, small so start-up current wins
xm3an o1n pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3bp o1p cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=18 mult=18 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ cmfb share, 1.125 times the cmfb diode, long for matching
xm3bn o1n cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=18 mult=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo1p o1p pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ second stage off in power-down
xmo1n o1n pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* With the outputs and inputs low the pair is off, and the tail current flows through these two devices instead.
* They pull the first-stage outputs down and turn the second stage on. In normal operation they take about 3 ua
* each from the tail. Longer devices carry more of it and cost common-mode phase margin.
xmsup o1p vcm tail vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 m=4 mult=4 ad=1.015 as=1.015 pd=7.58 ps=7.58    $ 1/14 of the pair, sinks more than the fixed share
xmsun o1n vcm tail vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 m=4 mult=4 ad=1.015 as=1.015 pd=7.58 ps=7.58

* second stage
xm6p outp o1p vdd vdd sky130_fd_pr__pfet_01v8 w=4.92 l=0.35 m=25 mult=25 ad=1.4268 as=1.4268 pd=10.42 ps=10.42 $ short for 0.23 pf of gate, gm near 3.4 ma/v
xm6n outn o1n vdd vdd sky130_fd_pr__pfet_01v8 w=4.92 l=0.35 m=25 mult=25 ad=1.4268 as=1.4268 pd=10.42 ps=10.42
xm7p outp ns vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=28 mult=28 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 283 ua per side at tt drives the in-place load
xm7n outn ns vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=28 mult=28 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmop outp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ outputs to vss in power-down
xmon outn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* miller compensation
* Keep rz near 1 kohm. At 1.34 kohm the zero flattens the loop gain above 50 mhz at ss, -40 c, and the crossover
* in the filter moves past 200 mhz, where the replica in reset keeps under 30 degrees of margin.
xccp o1p ccp cunit23                                                         $ 1.78 pf sets the gain-bandwidth near 80 mhz
xccn o1n ccn cunit23
xrzpa ccp outp vss sky130_fd_pr__res_high_po w=1.41 l=7.47                     $ two units in parallel, 1.0 kohm, zero beyond the crossover
xrzpb ccp outp vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xrzna ccn outn vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xrznb ccn outn vss sky130_fd_pr__res_high_po w=1.41 l=7.47

* common-mode sense
xrsp senp cms vss sky130_fd_pr__res_high_po w=1.41 l=867                      $ 200 kohm, light load on the outputs
xrsn senn cms vss sky130_fd_pr__res_high_po w=1.41 l=867
xcsp senp cms cunit5                                                           $ 388 ff bypass keeps the sense pole out of the loop
xcsn senn cms cunit5

* common-mode error amplifier
* Each side has its own tail, so the degeneration resistor carries no dc and costs no headroom.
xmtc1 tc1 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 m=8 mult=8 ad=5.8 as=5.8 pd=40.58 ps=40.58         $ 40 ua nominal per side
xmtc2 tc2 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 m=8 mult=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrdc tc1 tc2 vss sky130_fd_pr__res_high_po w=1.41 l=40                                            $ 9.5 kohm sets the cm crossover near 5 mhz
xmc1 cmp cms tc1 vss sky130_fd_pr__nfet_01v8 w=15 l=1 m=8 mult=8 ad=4.35 as=4.35 pd=30.58 ps=30.58       $ sense side, wide to leave its tail 0.12 v at ss, -40 c
xmc2 cmr vcm tc2 vss sky130_fd_pr__nfet_01v8 w=15 l=1 m=8 mult=8 ad=4.35 as=4.35 pd=30.58 ps=30.58       $ reference side, gate only on vcm
xmc3 cmp cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ diode, 40 ua keeps the cmp pole above 30 mhz
xmc4 cmr cmr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcpd cmp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ cmfb share off in power-down

.ends opamp

.subckt cunit23 t b
x1 t b cunitop
x2 t b cunitop
x3 t b cunitop
x4 t b cunitop
x5 t b cunitop
x6 t b cunitop
x7 t b cunitop
x8 t b cunitop
x9 t b cunitop
x10 t b cunitop
x11 t b cunitop
x12 t b cunitop
x13 t b cunitop
x14 t b cunitop
x15 t b cunitop
x16 t b cunitop
x17 t b cunitop
x18 t b cunitop
x19 t b cunitop
x20 t b cunitop
x21 t b cunitop
x22 t b cunitop
x23 t b cunitop
.ends cunit23

.subckt cunit5 t b
x1 t b cunitop
x2 t b cunitop
x3 t b cunitop
x4 t b cunitop
x5 t b cunitop
.ends cunit5

.subckt cunitop t b
xc t b sky130_fd_pr__cap_mim_m3_1 w=6.075 l=6.075   $ the array's 77.5 ff unit
.ends cunitop
