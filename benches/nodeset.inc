* operating-point hints for the filter instance xdut
* Without them the operating point at ss_cold ends in ngspice's transient fallback, which can leave a latch
* half-way.
.nodeset v(outp)=0.8 v(outn)=0.8 v(xdut.y1p)=0.8 v(xdut.y1n)=0.8 v(xdut.y3p)=0.8 v(xdut.y3n)=0.8
.nodeset v(xdut.xcore.v1p)=0.8 v(xdut.xcore.v1n)=0.8 v(xdut.xcore.v2p)=0.8 v(xdut.xcore.v2n)=0.8
.nodeset v(xdut.xcore.v3p)=0.8 v(xdut.xcore.v3n)=0.8
.nodeset v(xdut.xcore.xop1.o1p)=0.7 v(xdut.xcore.xop1.o1n)=0.7 v(xdut.xcore.xop2.o1p)=0.7
.nodeset v(xdut.xcore.xop2.o1n)=0.7 v(xdut.xcore.xrep.xop3.o1p)=0.7 v(xdut.xcore.xrep.xop3.o1n)=0.7
