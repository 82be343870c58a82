* fixed levels in place of the engine: code from the parameter code, replica and comparator off unless cal is 1

.param code=16 cal=0 reset=0 vref=1.2 ibias=10u
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

vsup vdd 0 {vdd}
vref vref 0 {vref}
iib vdd ibias {ibias}
vclk clk_src 0 pulse(0 {vdd} 15.625n 1n 1n 14.625n 31.25n)
rclk clk_src clk 50
vc4 code4 0 {bit4*vdd}
vc3 code3 0 {bit3*vdd}
vc2 code2 0 {bit2*vdd}
vc1 code1 0 {bit1*vdd}
vc0 code0 0 {bit0*vdd}
vcal cal_en 0 {cal*vdd}
virst int_rst 0 {reset*vdd}
ccmp cmp 0 10f

clp outp 0 1p
cln outn 0 1p
rld outp outn 100k
