bias mirror bench
.include ../spice/bias.sp

Vdd vdd 0 {vdd}

* reference current from the supply, so its compliance ends at vdd
Iref vdd ibias {ibias}

Vcal scal 0 {vdd}
Rcal scal cal_en 1k

* stand-ins for the op-amp bias diodes
Vs1 vdd s1 0
Vs2 vdd s2 0
Vs3 vdd s3 0
XP1 ib1 ib1 s1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 ib2 ib2 s2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3 ib3 ib3 s3 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

X1 vdd 0 ibias cal_en ib1 ib2 ib3 bias

.control
save i(vs1) i(vs2) i(vs3) v(ib1) v(ibias)
op
let i1_ua = i(vs1) / 1u
let i2_ua = i(vs2) / 1u
let i3_ua = i(vs3) / 1u
let vib1 = v(ib1)
let vdiode = v(ibias)
echo "i1_ua = $&i1_ua"
echo "i2_ua = $&i2_ua"
echo "i3_ua = $&i3_ua"
echo "v_ib1 = $&vib1"
echo "v_ibias = $&vdiode"
alter vcal dc = 0
op
let i3_off_na = i(vs3) / 1n
echo "i3_off_na = $&i3_off_na"
.endc

.end
