* rc_array: filter and replica resistors and capacitors, capacitor banks, ladders and summing strings

.subckt rc_array vdd vss vref vcm inp inn v1p v1n y1p y1n v2p v2n y2p y2n v3p v3n y3p y3n cmpa cmpb
+ code4 code3 code2 code1 code0 int_rst cal_en pd3

* drive ladder
xdl1 vref vtp vss r4       $ 4:12:12:20 units set vtp 1.1, vcm 0.8, vtn 0.5 as ratios of vref, 10.6 ua
xdl2 vtp vcm vss r12
xdl3 vcm vtn vss r12
xdl4 vtn vss vss r20

* threshold ladder
xtl1 vref vtp2 vss r2      $ same ratios at half the impedance, so the summing strings load the taps little
xtl2 vtp2 vmid2 vss r6
xtl3 vmid2 vtn2 vss r6
xtl4 vtn2 vss vss r10
xtdp vtp2 vss c15          $ 1.16 pf holds the tap through comparator kickback
xtdn vtn2 vss c15

* first integrator, lossy
xrinp inp v1n vss r17      $ rin equals r3 for 0 db
xrinn inn v1p vss r17
xrqp y1p v1n vss r12       $ r_q of 12 units gives q 0.706
xrqn y1n v1p vss r12
xr3p y2n v1n vss r17       $ crossed feedback from the second integrator closes the loop with the right sign
xr3n y2p v1p vss r17
xc1p y1p v1n vss g4 g3 g2 g1 g0 gb4 gb3 gb2 gb1 gb0 cbank
xc1n y1n v1p vss g4 g3 g2 g1 g0 gb4 gb3 gb2 gb1 gb0 cbank

* second integrator
* The three units across each r2 give a phase lead that scales with 1 / C(k), as the op-amps' lag scales with f0, so
* it holds Q at every code. The third unit pays for the lag that the drawn array's wiring adds at the summing nodes.
xr2p y1p v2n vss r17
xr2n y1n v2p vss r17
xczp y1p v2n c3
xczn y1n v2p c3
xc2p y2p v2n vss g4 g3 g2 g1 g0 gb4 gb3 gb2 gb1 gb0 cbank
xc2n y2n v2p vss g4 g3 g2 g1 g0 gb4 gb3 gb2 gb1 gb0 cbank

* replica integrator
* The drive opens while the integrator is held in reset, so the reset switch carries no current and the ramp gets
* no head start from its on-resistance. The drive gates sit at the virtual-ground end, where only the nmos conducts.
xrrp vtp v3pr vss r204     $ 480 kohm from each tap draws 0.6 ua and sets the ramp with c_rep
xrrn vtn v3nr vss r204
xsdp v3pr v3p en3 vss nswitch w=5 fingers=8     $ 0.4 kohm at ss_cold, below 0.1 % of r_rep
xsdn v3nr v3n en3 vss nswitch w=5 fingers=8
xcrp v3p y3n c112          $ 8.7 pf per side puts the trip near 130 clock cycles at tt
xcrn v3n y3p c112
xswp v3p y3n rst vss nswitch w=4 fingers=1       $ 4 kohm at ss_cold empties c_rep well within the settle time
xswn v3n y3p rst vss nswitch w=4 fingers=1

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
* the replica stays in reset while it is powered down, so no plate of c_rep is left floating
xirn int_rst pd3 rstb vdd vss nor2
xirb rstb rst vdd vss inv
xipd cal_en pd3 vdd vss inv
xien pd3 rst en3 vdd vss nor2

.ends rc_array

.subckt runit a b sub
xr a b sub sky130_fd_pr__res_high_po w=1.41 l=9.01   $ 2.353 kohm unit, 1.41 um wide for 0.55 % matching
.ends runit

.subckt r2 a b sub
x1 a n1 sub runit
x2 n1 b sub runit
.ends r2

.subckt r4 a b sub
x1 a n1 sub r2
x2 n1 b sub r2
.ends r4

.subckt r6 a b sub
x1 a n1 sub r4
x2 n1 b sub r2
.ends r6

.subckt r8 a b sub
x1 a n1 sub r4
x2 n1 b sub r4
.ends r8

.subckt r10 a b sub
x1 a n1 sub r8
x2 n1 b sub r2
.ends r10

.subckt r12 a b sub
x1 a n1 sub r8
x2 n1 b sub r4
.ends r12

.subckt r17 a b sub
x1 a n1 sub r8
x2 n1 n2 sub r8
x3 n2 b sub runit
.ends r17

.subckt r20 a b sub
x1 a n1 sub r12
x2 n1 b sub r8
.ends r20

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

.subckt c3 t b
x1 t b c2
x2 t b cunit
.ends c3

.subckt c4 t b
x1 t b c2
x2 t b c2
.ends c4

.subckt c8 t b
x1 t b c4
x2 t b c4
.ends c8

.subckt c15 t b
x1 t b c8
x2 t b c4
x3 t b c3
.ends c15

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
* Only the nmos of each switch conducts at 0.8 V, so the switches are nmos alone, sized at ss_cold for on-resistance
* times capacitance near 0.55 ns.
.subckt cbank out vg vss g4 g3 g2 g1 g0 gb4 gb3 gb2 gb1 gb0
xfix vg out c36
xb4 s4 out c16
xb3 s3 out c8
xb2 s2 out c4
xb1 s1 out c2
xb0 s0 out cunit
xt4 s4 vg g4 vss nswitch w=4.5 fingers=8      $ 0.44 kohm at ss_cold for 1.24 pf
xt3 s3 vg g3 vss nswitch w=4.5 fingers=4
xt2 s2 vg g2 vss nswitch w=4.5 fingers=2
xt1 s1 vg g1 vss nswitch w=4.5 fingers=1
xt0 s0 vg g0 vss nswitch w=2.25 fingers=1
* off plates go to vss, never to vcm, to keep vcm free of bank capacitance
xp4 s4 gb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ only holds an idle plate
xp3 s3 gb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 s2 gb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 s1 gb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0 s0 gb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cbank

* w is one finger's width, as drawn
.subckt nswitch a b en vss w=0.42 fingers=1
xn a en b vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 m={fingers} mult={fingers} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends nswitch

.subckt inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ drives four banks of one bit in a few ns
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94   $ twice the nmos for even edges
.ends inv

.subckt nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ as the inverter
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3     $ stacked pair, twice the inverter's pmos
xpb y b m vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
.ends nor2
