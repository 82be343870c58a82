* biquad: analog top of the calibrated tow-thomas low-pass

.subckt biquad vdd vss vref ibias clk inp inn outp outn vcm code4 code3 code2 code1 code0 cal_en int_rst cmp
xcore vdd vss vref ibias clk inp inn outp outn vcm code4 code3 code2 code1 code0 cal_en int_rst cmp
+ y1p y1n y1p y1n outp outn y3p y3n y3p y3n biquad_core
.ends biquad

* op-amp drive pins (d) and their joints with the sense pins and the network (y) are kept apart here, so that a
* stability bench can break every loop, the common-mode feedback included, between the two
.subckt biquad_core vdd vss vref ibias clk inp inn outp outn vcm code4 code3 code2 code1 code0 cal_en int_rst cmp
+ d1p d1n y1p y1n d2p d2n d3p d3n y3p y3n
xbias vdd vss ibias cal_en ib1 ib2 ib3 bias
xop1 vdd vss v1p v1n d1p d1n y1p y1n vcm ib1 vss opamp
xop2 vdd vss v2p v2n d2p d2n outp outn vcm ib2 vss opamp
xrep vdd vss v3p v3n d3p d3n y3p y3n vcm ib3 pd3 replica
xarr vdd vss vref vcm inp inn v1p v1n y1p y1n v2p v2n outp outn v3p v3n y3p y3n cmpa cmpb
+ code4 code3 code2 code1 code0 int_rst cal_en pd3 rc_array
xcmp vdd vss cmpa cmpb clk cal_en cmp comparator

* wire load estimate
cw1 y1p vss 10f
cw2 y1n vss 10f
cw3 outp vss 10f
cw4 outn vss 10f
cw5 y3p vss 10f
cw6 y3n vss 10f
cw7 ib1 vss 5f
cw8 ib2 vss 5f
cw9 ib3 vss 5f
.ends biquad_core
