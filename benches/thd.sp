* thd: 0.8 vpp differential at 100 khz through the filter at a fixed code
.include ../spice/replica.sp
.include ../spice/biquad.sp
.include fixed_levels.inc
.include nodeset.inc
xdut vdd 0 vref ibias clk inp inn outp outn vcm code4 code3 code2 code1 code0 cal_en int_rst cmp biquad

vip inp_src 0 dc {2*vref/3} sin({2*vref/3} 0.2 100k)
vin inn_src 0 dc {2*vref/3} sin({2*vref/3} 0.2 100k 0 0 180)
rip inp_src inp 100
rin inn_src inn 100

.tran 5n 30u 0 5n
* KLU solves the extracted array about twice as fast as the default solver
.options klu
.control
save v(outp) v(outn)
run
linearize v(outp) v(outn)
write thd.raw v(outp) v(outn)
.endc
.end
