* q: ac response of the filter at a fixed code, for the second-order fit
.include ../spice/replica.sp
.include ../spice/biquad.sp
.include fixed_levels.inc
.include nodeset.inc
xdut vdd 0 vref ibias clk inp inn outp outn vcm code4 code3 code2 code1 code0 cal_en int_rst cmp biquad

vip inp_src 0 dc {2*vref/3} ac 0.5
vin inn_src 0 dc {2*vref/3} ac 0.5 180
rip inp_src inp 100
rin inn_src inn 100

* KLU solves the extracted array about twice as fast as the default solver
.options klu
.control
save v(outp) v(outn) v(inp) v(inn)
ac dec 100 1k 10meg
write q.raw v(outp) v(outn) v(inp) v(inn)
.endc
.end
