* noise: integrated differential output noise, 1 khz to 1 mhz, filter at a fixed code
.include ../spice/replica.sp
.include ../spice/biquad.sp
.include fixed_levels.inc
.include nodeset.inc
xdut vdd 0 vref ibias clk inp inn outp outn vcm code4 code3 code2 code1 code0 cal_en int_rst cmp biquad
.options sparse

vip inp_src 0 dc {2*vref/3} ac 1
vin inn_src 0 dc {2*vref/3}
rip inp_src inp 100
rin inn_src inn 100

.noise v(outp,outn) vip dec 50 1k 1meg
.control
save onoise_spectrum onoise_total
run
write noise_spectrum.raw noise1.onoise_spectrum
setplot noise2
let noise_uvrms = onoise_total * 1e6
print noise_uvrms
.endc
.end
