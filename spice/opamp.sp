* opamp: two-stage miller fully differential op-amp with resistive-sense cmfb

* The input pair, the bias diodes and the second stage use the low-threshold devices. A standard pfet_01v8 pair
* with its gate at 0.6 V puts the tail above a 1.7 V supply at ss and -40 C.
.subckt opamp vdd vss inp inn outp outn senp senn vcm ib pd

* power-down
xminvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ logic inverter
xminvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias reference, cut by pd
xmb0 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ 10 ua diode, long for mirror accuracy
xmsn ib pdb pb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ gate opens ib in power-down
xmsp ib pd pb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb pb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ pmos gate line to vdd in power-down
xmb1 nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58     $ 10 ua into the nmos bias diode
xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ sets the fixed 5 ua load share
xmnbpd nb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* first stage
xmt tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ 100 ua tail, ten times the reference
xm1p o1p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58  $ 800 um2 for 0.7 mv offset sigma and low flicker noise
xm1n o1n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58
xm3ap o1p nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ fixed 5 ua, small so start-up current wins
xm3an o1n nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3bp o1p cmn vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58        $ cmfb share, 2.25 times the cmfb diode
xm3bn o1n cmn vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmo1p o1p pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58      $ second stage off in power-down
xmo1n o1n pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* start-up
* With the inputs pulled far above vcm (outputs stuck at vdd after power-up) the pair turns off and the tail
* current steers into these two devices, which lift the first-stage outputs and turn the second stage on. At the
* normal common mode they carry 0.06 to 0.25 ua each, taken from the tail.
xmsup o1p vcm tail vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ 1/200 of the pair's w/l, off by body effect
xmsun o1n vcm tail vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* second stage
xm6p outp o1p vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58    $ gm for the second pole beyond 40 mhz
xm6n outn o1n vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm7p outp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=142 l=1 ad=41.18 as=41.18 pd=284.58 ps=284.58  $ 300 ua per side drives 14 kohm and 7 pf
xm7n outn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=142 l=1 ad=41.18 as=41.18 pd=284.58 ps=284.58
xmop outp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ outputs to vss in power-down
xmon outn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* miller compensation
xccp o1p ccp cunit19                                                         $ 1.47 pf sets the unity-gain frequency near 45 mhz
xccn o1n ccn cunit19
xrzpa ccp outp vss sky130_fd_pr__res_high_po w=1.41 l=9.01                     $ two units in parallel, 1.18 kohm, zero beyond crossover
xrzpb ccp outp vss sky130_fd_pr__res_high_po w=1.41 l=9.01
xrzna ccn outn vss sky130_fd_pr__res_high_po w=1.41 l=9.01
xrznb ccn outn vss sky130_fd_pr__res_high_po w=1.41 l=9.01

* common-mode sense
xrsp senp cms vss sky130_fd_pr__res_high_po w=1.41 l=867                      $ 200 kohm, light load on the outputs
xrsn senn cms vss sky130_fd_pr__res_high_po w=1.41 l=867
xcsp senp cms cunit3                                                           $ 232 ff bypass keeps the sense pole out of the loop
xcsn senn cms cunit3

* common-mode error amplifier
xmtc tailc pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ 40 ua tail
xmc1 cmn cms sc1 sc1 sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58       $ sense side, drives the load share
xmc2 cmr vcm sc2 sc2 sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58       $ reference side, gate only on vcm
xrdc1a tailc sc1m vss sky130_fd_pr__res_high_po w=1.41 l=9.01                                      $ 4.7 kohm degeneration sets the cm crossover
xrdc1b sc1m sc1 vss sky130_fd_pr__res_high_po w=1.41 l=9.01
xrdc2a tailc sc2m vss sky130_fd_pr__res_high_po w=1.41 l=9.01
xrdc2b sc2m sc2 vss sky130_fd_pr__res_high_po w=1.41 l=9.01
xmc3 cmn cmn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58             $ diode, long to match the load share
xmc4 cmr cmr vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire load estimate
cw1 o1p vss 10f
cw2 o1n vss 10f
cw3 tail vss 10f
cw4 cms vss 5f
cw5 cmn vss 5f
cw6 pb vss 10f
.ends opamp

.subckt cunit19 t b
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
.ends cunit19

.subckt cunit3 t b
x1 t b cunitop
x2 t b cunitop
x3 t b cunitop
.ends cunit3

.subckt cunitop t b
xc t b sky130_fd_pr__cap_mim_m3_1 w=6.075 l=6.075   $ the array's 77.5 ff unit
.ends cunitop
