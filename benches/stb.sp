* stb: loop gain of every op-amp in place, differential and common mode, loops broken between drive pin and joint
.include ../spice/replica.sp
.include ../spice/biquad.sp
.include fixed_levels.inc
.param cal=1 reset=1

xdut vdd 0 vref ibias clk inp inn outp outn vcm code4 code3 code2 code1 code0 cal_en int_rst cmp
+ d1p d1n y1p y1n d2p d2n d3p d3n y3p y3n biquad_core
vip inp_src 0 dc {2*vref/3}
vin inn_src 0 dc {2*vref/3}
rip inp_src inp 100
rin inn_src inn 100

* operating-point hints, without which the operating point at ss_cold ends in ngspice's transient fallback
.nodeset v(y1p)=0.8 v(y1n)=0.8 v(outp)=0.8 v(outn)=0.8 v(y3p)=0.8 v(y3n)=0.8
.nodeset v(d1p)=0.8 v(d1n)=0.8 v(d2p)=0.8 v(d2n)=0.8 v(d3p)=0.8 v(d3n)=0.8
.nodeset v(xdut.v1p)=0.8 v(xdut.v1n)=0.8 v(xdut.v2p)=0.8 v(xdut.v2n)=0.8 v(xdut.v3p)=0.8 v(xdut.v3n)=0.8
.nodeset v(xdut.xop1.o1p)=0.7 v(xdut.xop1.o1n)=0.7 v(xdut.xop2.o1p)=0.7 v(xdut.xop2.o1n)=0.7
.nodeset v(xdut.xrep.xop3.o1p)=0.7 v(xdut.xrep.xop3.o1n)=0.7

* probes
vt1p d1p y1p dc 0 ac 0
vt1n d1n y1n dc 0 ac 0
it1p 0 d1p dc 0 ac 0
it1n 0 d1n dc 0 ac 0
vt2p d2p outp dc 0 ac 0
vt2n d2n outn dc 0 ac 0
it2p 0 d2p dc 0 ac 0
it2n 0 d2n dc 0 ac 0
vt3p d3p y3p dc 0 ac 0
vt3n d3n y3n dc 0 ac 0
it3p 0 d3p dc 0 ac 0
it3n 0 d3n dc 0 ac 0

* KLU solves the extracted array about twice as fast as the default solver
.options klu
.control
set appendwrite
shell rm -f stb.raw
save v(d1p) v(d1n) v(d2p) v(d2n) v(d3p) v(d3n) i(vt1p) i(vt1n) i(vt2p) i(vt2n) i(vt3p) i(vt3n)

* op-amp 1, differential
alter @vt1p[acmag] = 1
alter @vt1n[acmag] = 1
alter @vt1n[acphase] = 180
ac dec 40 100 2g
write stb.raw v(d1p) v(d1n) v(d2p) v(d2n) v(d3p) v(d3n) i(vt1p) i(vt1n) i(vt2p) i(vt2n) i(vt3p) i(vt3n)
destroy all
alter @vt1p[acmag] = 0
alter @vt1n[acmag] = 0
alter @it1p[acmag] = 1
alter @it1n[acmag] = 1
alter @it1n[acphase] = 180
ac dec 40 100 2g
write stb.raw v(d1p) v(d1n) v(d2p) v(d2n) v(d3p) v(d3n) i(vt1p) i(vt1n) i(vt2p) i(vt2n) i(vt3p) i(vt3n)
destroy all
alter @it1p[acmag] = 0
alter @it1n[acmag] = 0

* op-amp 1, common mode
alter @vt1p[acmag] = 1
alter @vt1n[acmag] = 1
alter @vt1n[acphase] = 0
ac dec 40 100 2g
write stb.raw v(d1p) v(d1n) v(d2p) v(d2n) v(d3p) v(d3n) i(vt1p) i(vt1n) i(vt2p) i(vt2n) i(vt3p) i(vt3n)
destroy all
alter @vt1p[acmag] = 0
alter @vt1n[acmag] = 0
alter @it1p[acmag] = 1
alter @it1n[acmag] = 1
alter @it1n[acphase] = 0
ac dec 40 100 2g
write stb.raw v(d1p) v(d1n) v(d2p) v(d2n) v(d3p) v(d3n) i(vt1p) i(vt1n) i(vt2p) i(vt2n) i(vt3p) i(vt3n)
destroy all
alter @it1p[acmag] = 0
alter @it1n[acmag] = 0

* op-amp 2, differential
alter @vt2p[acmag] = 1
alter @vt2n[acmag] = 1
alter @vt2n[acphase] = 180
ac dec 40 100 2g
write stb.raw v(d1p) v(d1n) v(d2p) v(d2n) v(d3p) v(d3n) i(vt1p) i(vt1n) i(vt2p) i(vt2n) i(vt3p) i(vt3n)
destroy all
alter @vt2p[acmag] = 0
alter @vt2n[acmag] = 0
alter @it2p[acmag] = 1
alter @it2n[acmag] = 1
alter @it2n[acphase] = 180
ac dec 40 100 2g
write stb.raw v(d1p) v(d1n) v(d2p) v(d2n) v(d3p) v(d3n) i(vt1p) i(vt1n) i(vt2p) i(vt2n) i(vt3p) i(vt3n)
destroy all
alter @it2p[acmag] = 0
alter @it2n[acmag] = 0

* op-amp 2, common mode
alter @vt2p[acmag] = 1
alter @vt2n[acmag] = 1
alter @vt2n[acphase] = 0
ac dec 40 100 2g
write stb.raw v(d1p) v(d1n) v(d2p) v(d2n) v(d3p) v(d3n) i(vt1p) i(vt1n) i(vt2p) i(vt2n) i(vt3p) i(vt3n)
destroy all
alter @vt2p[acmag] = 0
alter @vt2n[acmag] = 0
alter @it2p[acmag] = 1
alter @it2n[acmag] = 1
alter @it2n[acphase] = 0
ac dec 40 100 2g
write stb.raw v(d1p) v(d1n) v(d2p) v(d2n) v(d3p) v(d3n) i(vt1p) i(vt1n) i(vt2p) i(vt2n) i(vt3p) i(vt3n)
destroy all
alter @it2p[acmag] = 0
alter @it2n[acmag] = 0

* op-amp 3, differential
alter @vt3p[acmag] = 1
alter @vt3n[acmag] = 1
alter @vt3n[acphase] = 180
ac dec 40 100 2g
write stb.raw v(d1p) v(d1n) v(d2p) v(d2n) v(d3p) v(d3n) i(vt1p) i(vt1n) i(vt2p) i(vt2n) i(vt3p) i(vt3n)
destroy all
alter @vt3p[acmag] = 0
alter @vt3n[acmag] = 0
alter @it3p[acmag] = 1
alter @it3n[acmag] = 1
alter @it3n[acphase] = 180
ac dec 40 100 2g
write stb.raw v(d1p) v(d1n) v(d2p) v(d2n) v(d3p) v(d3n) i(vt1p) i(vt1n) i(vt2p) i(vt2n) i(vt3p) i(vt3n)
destroy all
alter @it3p[acmag] = 0
alter @it3n[acmag] = 0

* op-amp 3, common mode
alter @vt3p[acmag] = 1
alter @vt3n[acmag] = 1
alter @vt3n[acphase] = 0
ac dec 40 100 2g
write stb.raw v(d1p) v(d1n) v(d2p) v(d2n) v(d3p) v(d3n) i(vt1p) i(vt1n) i(vt2p) i(vt2n) i(vt3p) i(vt3n)
destroy all
alter @vt3p[acmag] = 0
alter @vt3n[acmag] = 0
alter @it3p[acmag] = 1
alter @it3n[acmag] = 1
alter @it3n[acphase] = 0
ac dec 40 100 2g
write stb.raw v(d1p) v(d1n) v(d2p) v(d2n) v(d3p) v(d3n) i(vt1p) i(vt1n) i(vt2p) i(vt2n) i(vt3p) i(vt3n)
destroy all
alter @it3p[acmag] = 0
alter @it3n[acmag] = 0
.endc
.end
