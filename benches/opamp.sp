* opamp: op-amp 2 integrator in place (x1) and unity-gain buffers started from vdd (x2) and from vss (x3)
* An ideal 1 Mohm across each c2 only sets the dc point, which the outer loop sets in the filter.

.param cunits=52

* x1
Vdd1 vdd1 0 {vdd}
Ib1 ib1 0 {ibias}
Vpd1 pd1 0 0
Rv1 vref1 vcm1 30k
Rv2 vcm1 0 60k
Vref1 vref1 0 {vref}
Vsrcp srcp 0 0.8
Vsrcn srcn 0 0.8
Vvg vg 0 0.8
X1 vdd1 0 inpg inng xp xn yp yn vcm1 ib1 pd1 opamp
* gate current probes, for the input admittance
Vgp inp inpg 0
Vgn inn inng 0
* probes
Vtp yp xp dc 0 ac 1
Vtn yn xn dc 0 ac 1 180
Itp 0 xp dc 0 ac 0
Itn 0 xn dc 0 ac 0 180
* input resistors R2 (40 kOhm, res_high_po, w = 1.41)
XR2p srcp inp 0 sky130_fd_pr__res_high_po w=1.41 l=172.7
XR2n srcn inn 0 sky130_fd_pr__res_high_po w=1.41 l=172.7
* integrating capacitors C2 (output to the opposite-side input)
XC2p yp inn sky130_fd_pr__cap_mim_m3_1 w=6.08 l=6.08 m={cunits}
XC2n yn inp sky130_fd_pr__cap_mim_m3_1 w=6.08 l=6.08 m={cunits}
Rdcp yp inn 1Meg
Rdcn yn inp 1Meg
* loads: R3 to op-amp 1's virtual ground, external load, bank capacitors
XR3p yp vg 0 sky130_fd_pr__res_high_po w=1.41 l=172.7
XR3n yn vg 0 sky130_fd_pr__res_high_po w=1.41 l=172.7
CLp yp 0 1p
CLn yn 0 1p
RLd yp yn 100k
XCBp yp 0 sky130_fd_pr__cap_mim_m3_1 w=6.08 l=6.08 m=31
XCBn yn 0 sky130_fd_pr__cap_mim_m3_1 w=6.08 l=6.08 m=31

* x2
Vdd2 vdd2 0 {vdd}
Ib2 ib2 0 {ibias}
Rv3 vref2 vcm2 30k
Rv4 vcm2 0 60k
Vref2 vref2 0 {vref}
X2 vdd2 0 b2 a2f a2 b2 a2 b2 vcm2 ib2 0 opamp
* noise reference source in the feedback wire (0 V)
Vn2 a2f a2 dc 0 ac 0
CL2p a2 0 1p
CL2n b2 0 1p
.nodeset v(a2)=0.8 v(b2)=0.8
.ic v(a2)={vdd} v(b2)={vdd}

* x3
Vdd3 vdd3 0 {vdd}
Ib3 ib3 0 {ibias}
Rv5 vref3 vcm3 30k
Rv6 vcm3 0 60k
Vref3 vref3 0 {vref}
X3 vdd3 0 b3 a3 a3 b3 a3 b3 vcm3 ib3 0 opamp
CL3p a3 0 1p
CL3n b3 0 1p
.ic v(a3)=0 v(b3)=0

.control
set noaskquit
* only the vectors read below are kept. The list is replaced around the noise run, because ngspice runs no noise
* analysis while the list names none of its own vectors.
save v(xp) v(xn) v(inp) v(inn) i(vtp) i(vtn) i(vgp) i(vgn) i(vdd1) v(vdd1) v(a2) v(b2)

* operating point
op
let idd = -i(vdd1)
let idd_ma = idd*1000
echo "idd_ma = $&idd_ma"
let vos = (v(a2) - v(b2))*1000
echo "offset_mv = $&vos"
let ocm1 = (v(xp) + v(xn))/2
echo "ocm_v = $&ocm1"

* differential loop
ac dec 40 10 2e9
let v1 = (v(xp) - v(xn))/2
let i1 = (-i(vtp) + i(vtn))/2
let adm = (v(xp) - v(xn))/(v(inp) - v(inn))
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 1
alter @itn[acmag] = 1
ac dec 40 10 2e9
let v2 = (v(xp) - v(xn))/2
let i2 = (-i(vtp) + i(vtn))/2
let tdm = (2*(ac1.v1*i2 - ac1.i1*v2) - ac1.v1 + i2)/(2*(ac1.i1*v2 - ac1.v1*i2) + ac1.v1 - i2 + 1)
* common-mode loop
alter @itn[acphase] = 0
alter @itp[acmag] = 0
alter @itn[acmag] = 0
alter @vtp[acmag] = 1
alter @vtn[acmag] = 1
alter @vtn[acphase] = 0
ac dec 40 10 2e9
let v3 = (v(xp) + v(xn))/2
let i3 = (-i(vtp) - i(vtn))/2
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 1
alter @itn[acmag] = 1
ac dec 40 10 2e9
let v4 = (v(xp) + v(xn))/2
let i4 = (-i(vtp) - i(vtn))/2
let tcm = (2*(ac3.v3*i4 - ac3.i3*v4) - ac3.v3 + i4)/(2*(ac3.i3*v4 - ac3.v3*i4) + ac3.v3 - i4 + 1)
let fr = real(ac4.frequency)

* gain: in-place differential gain at the lowest frequency
let am = mag(ac1.adm)
let gain_db = 20*log10(am[0])
echo "gain_db = $&gain_db"

* crossings: first point where |x| falls through 1; log-frequency interpolation
* fallback -999 means "no crossing found" (fails any min limit)
let ugf_mhz = -999
let pm_dm_deg = -999
let pm_cm_deg = -999
let fc_dm_mhz = -999
let fc_cm_mhz = -999
let np = length(fr)
let mA = mag(ac1.adm)
let mD = mag(ac2.tdm)
let pD = 180/pi*cph(ac2.tdm)
let mC = mag(tcm)
let pC = 180/pi*cph(tcm)
let k = 0
let dA = 0
let dD = 0
let dC = 0
while k < np - 1
  let k1 = k + 1
  if dA = 0
    if (mA[k] >= 1) & (mA[k1] < 1)
      let t = ln(mA[k])/(ln(mA[k]) - ln(mA[k1]))
      let ugf_mhz = exp(ln(fr[k]) + t*(ln(fr[k1]) - ln(fr[k])))/1e6
      let dA = 1
    end
  end
  if dD = 0
    if (mD[k] >= 1) & (mD[k1] < 1)
      let t = ln(mD[k])/(ln(mD[k]) - ln(mD[k1]))
      let fc_dm_mhz = exp(ln(fr[k]) + t*(ln(fr[k1]) - ln(fr[k])))/1e6
      let pm_dm_deg = 180 + pD[k] + t*(pD[k1] - pD[k])
      let dD = 1
    end
  end
  if dC = 0
    if (mC[k] >= 1) & (mC[k1] < 1)
      let t = ln(mC[k])/(ln(mC[k]) - ln(mC[k1]))
      let fc_cm_mhz = exp(ln(fr[k]) + t*(ln(fr[k1]) - ln(fr[k])))/1e6
      let pm_cm_deg = 180 + pC[k] + t*(pC[k1] - pC[k])
      let dC = 1
    end
  end
  let k = k + 1
end
let tdm0 = real(ac2.tdm[0])
let tcm0 = real(tcm[0])
* gain-bandwidth at 1 MHz (point 200 of the grid), which sets the filter's Q error
let gbw_mhz = mA[200]*fr[200]/1e6
let pA = 180/pi*cph(ac1.adm)
let adm_phase_deg = pA[200]
* in-place gain above the band, near the top mode's crossover: grid points 224 and 240 (3.99 and 10.0 MHz), not interpolated
let adm4_mhz = fr[224]/1e6
let adm4_mag = mA[224]
let adm4_phase_deg = pA[224]
let adm10_mhz = fr[240]/1e6
let adm10_mag = mA[240]
let adm10_phase_deg = pA[240]
* input admittance of one side against half the differential input, at 1 MHz
let yin = (ac1.i(vgp) - ac1.i(vgn))/(ac1.v(inp) - ac1.v(inn))
let cin_ff = imag(yin[200])/(2*pi*fr[200])*1e15
let gin_us = real(yin[200])*1e6
echo "ugf_mhz = $&ugf_mhz"
echo "pm_dm_deg = $&pm_dm_deg"
echo "pm_cm_deg = $&pm_cm_deg"
echo "fc_dm_mhz = $&fc_dm_mhz"
echo "fc_cm_mhz = $&fc_cm_mhz"
echo "tdm_dc = $&tdm0"
echo "tcm_dc = $&tcm0"
echo "gbw_mhz = $&gbw_mhz"
echo "adm_phase_deg = $&adm_phase_deg"
echo "adm4_mhz = $&adm4_mhz"
echo "adm4_mag = $&adm4_mag"
echo "adm4_phase_deg = $&adm4_phase_deg"
echo "adm10_mhz = $&adm10_mhz"
echo "adm10_mag = $&adm10_mag"
echo "adm10_phase_deg = $&adm10_phase_deg"
echo "cin_ff = $&cin_ff"
echo "gin_us = $&gin_us"

* noise (x2, unity gain: output noise = input noise)
delete all
save onoise_spectrum onoise_total
noise v(a2,b2) vn2 dec 20 1k 1Meg
* current plot: integrated noise from 1 kHz to 1 MHz; the spectra are in the one before
let noise_int_uv = onoise_total*1e6
echo "noise_int_uv = $&noise_int_uv"
setplot previous
let onz = onoise_spectrum
* grid: 20 points a decade from 1 kHz, so 1 kHz is point 0 and 100 kHz point 40
let noise_nv = onz[40]*1e9
let noise_1k_nv = onz[0]*1e9
echo "noise_nv = $&noise_nv"
echo "noise_1k_nv = $&noise_1k_nv"

* start-up: x2 from outputs and inputs at vdd, x3 from the stuck-low state at vss
* each error is the largest common-mode excursion from vcm after 1.5 us, signed
delete all
save v(a2) v(b2) v(vcm2) v(a3) v(b3) v(vcm3) v(xp) v(xn) v(inp) v(inn) i(vdd1)
tran 5n 3u
let late = time ge 1.5u
let scm = (v(a2) + v(b2))/2
let nt = length(scm)
let startup_cm_v = scm[nt-1]
let e2 = (scm - v(vcm2))*late*1000
let e2hi = vecmax(e2)
let e2lo = vecmin(e2)
let startup_err_mv = e2hi
if abs(e2lo) > abs(e2hi)
  let startup_err_mv = e2lo
end
let e3 = ((v(a3) + v(b3))/2 - v(vcm3))*late*1000
let e3hi = vecmax(e3)
let e3lo = vecmin(e3)
let startup_low_err_mv = e3hi
if abs(e3lo) > abs(e3hi)
  let startup_low_err_mv = e3lo
end
echo "startup_cm_v = $&startup_cm_v"
echo "startup_err_mv = $&startup_err_mv"
echo "startup_low_err_mv = $&startup_low_err_mv"

* power-down (x1)
let vpdv = op1.v(vdd1)
alter @vpd1[dc] = vpdv
* the bias block is off too: its sink no longer draws from ib
let ibv = @ib1[dc]
set ibsave = "$&ibv"
alter @ib1[dc] = 0
op
let ipd_ua = -i(vdd1)*1e6
let opd = (v(xp) + v(xn))/2
echo "idd_pd_ua = $&ipd_ua"
echo "out_pd_v = $&opd"

* output swing (x1): in-place dc gain with the outputs at vcm +- 0.3 V, set by splitting the source
* every op opens a new plot, so the step is carried in a control variable
alter @vpd1[dc] = 0
alter @ib1[dc] = $ibsave
set dsw = 0.012
repeat 3
  let vsp = 0.8 + $dsw
  let vsn = 0.8 - $dsw
  alter @vsrcp[dc] = vsp
  alter @vsrcn[dc] = vsn
  op
  let dnext = $dsw*0.6/(v(xp) - v(xn))
  set dsw = "$&dnext"
end
alter @itp[acmag] = 0
alter @itn[acmag] = 0
alter @vtp[acmag] = 1
alter @vtn[acmag] = 1
alter @vtn[acphase] = 180
ac dec 10 10 100
let asw = mag((v(xp) - v(xn))/(v(inp) - v(inn)))
let swing_gain_db = 20*log10(asw[0])
echo "swing_gain_db = $&swing_gain_db"
.endc
.end
