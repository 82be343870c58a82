comparator bench at the replica trip point
.include ../spice/comparator.sp

.param period=31.25n
.param slope=75e3
.param vstart=-8m
.param thold=300n
.param tcal=750n
.param tclk=40n

Vdd vdd 0 {vdd}

* summing nodes
* a - b holds at vstart until thold, then ramps at 0.075 mV/ns about a 0.8 V common mode
Va sa 0 pwl(0 {0.8+vstart/2} {thold} {0.8+vstart/2} {thold+1u} {0.8+vstart/2+slope*0.5u})
Vb sb 0 pwl(0 {0.8-vstart/2} {thold} {0.8-vstart/2} {thold+1u} {0.8-vstart/2-slope*0.5u})
Ra sa a 40k
Rb sb b 40k
Ca a 0 5f
Cb b 0 5f

* clock and enable
* cal_en is held low for the first 10 ns so that the sr latch starts cleared.
Vclk sclk 0 pulse(0 {vdd} {tclk} 1n 1n {period/2-1n} {period})
Rclk sclk clk 50
Vcal scal 0 pwl(0 0 10n 0 11n {vdd} {tcal} {vdd} {tcal+1n} 0)
Rcal scal cal_en 1k

X1 vdd 0 a b clk cal_en out comparator
Cout out 0 10f

.control
set noaskquit
save v(out) v(a) v(b) v(vdd) i(vdd)
let edge0 = 40.5n
let per = 31.25n
let ramp = 75e3
let hold = 300n
let start = -8m

* ramp run
* It ends twelve cycles after cal_en falls, so that the idle window below covers whole clock periods.
tran 20p 1130n
let half = v(vdd)[0] / 2
let tout = -1
meas tran tout when v(out)=$&half rise=1 from=20n
if tout < 0
  echo "trip_found = 0"
else
  echo "trip_found = 1"
  let k = floor((tout - edge0) / per)
  let tdec = edge0 + k * per
  let tseen = tdec + per
  let delay_ns = (tout - tdec) / 1n
  let trip_mv = (start + ramp * (tdec - hold) - ramp * per / 2) / 1m
  let early = 0
  if tdec < hold + per
    let early = 1
  end
  meas tran vapin find v(a) at=$&tdec
  meas tran vbpin find v(b) at=$&tdec
  meas tran vseen find v(out) at=$&tseen
  let trip_pin_mv = (vapin - vbpin) / 1m
  let valid = vseen gt half
  echo "trip_offset_mv = $&trip_mv"
  echo "trip_pin_mv = $&trip_pin_mv"
  echo "delay_ns = $&delay_ns"
  echo "out_valid = $&valid"
  echo "trip_before_ramp = $&early"
end

* kickback over the last full hold cycle
let t1 = edge0 + 7 * per - 1n
let t2 = t1 + per
meas tran amax max v(a) from=$&t1 to=$&t2
meas tran amin min v(a) from=$&t1 to=$&t2
meas tran bmax max v(b) from=$&t1 to=$&t2
meas tran bmin min v(b) from=$&t1 to=$&t2
let vdiff = v(a) - v(b)
meas tran dmax max vdiff from=$&t1 to=$&t2
meas tran dmin min vdiff from=$&t1 to=$&t2
let kick_mv = amax - amin
if bmax - bmin > kick_mv
  let kick_mv = bmax - bmin
end
let kick_mv = kick_mv / 1m
let kick_diff_mv = (dmax - dmin) / 1m
echo "kick_mv = $&kick_mv"
echo "kick_diff_mv = $&kick_diff_mv"

* settling after the rising edge, to 0.05 mV of the value before the next edge
let te = t1 + 1n
let window = (time ge te) * (time le t2)
meas tran aend find v(a) at=$&t2
meas tran dend find vdiff at=$&t2
let late = vecmax(time * window * (abs(v(a) - aend) gt 50u))
let settle_ns = (late - te) / 1n
if settle_ns < 0
  let settle_ns = 0
end
let late = vecmax(time * window * (abs(vdiff - dend) gt 50u))
let settle_diff_ns = (late - te) / 1n
if settle_diff_ns < 0
  let settle_diff_ns = 0
end
echo "settle_ns = $&settle_ns"
echo "settle_diff_ns = $&settle_diff_ns"

* active and idle supply current
let ta = hold - 2 * per
let tb = hold
meas tran iact avg i(vdd) from=$&ta to=$&tb
let tc = 750n + 4 * per
let td = tc + 8 * per
meas tran iidle avg i(vdd) from=$&tc to=$&td
meas tran outidle max v(out) from=$&tc to=$&td
let active_ua = -iact / 1u
let idle_na = -iidle / 1n
let out_idle_low = outidle lt 0.1
echo "active_ua = $&active_ua"
echo "idle_na = $&idle_na"
echo "out_idle_low = $&out_idle_low"

* static threshold by bisection, three decisions per step
* Bounds live in shell variables because every tran opens a new plot.
alterparam slope = 0
alterparam tcal = 1
alterparam tclk = 300n
set lo = -10m
set hi = 10m
repeat 14
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam vstart = $mid
  reset
  tran 50p 400n
  let half = v(vdd)[0] / 2
  meas tran vlast find v(out) at=400n
  if vlast > half
    set hi = $mid
  else
    set lo = $mid
  end
end
let threshold = ($lo + $hi) / 2
set threshold = "$&threshold"
let offset_mv = threshold / 1m
echo "offset_mv = $&offset_mv"

* 0.5 mV overdrive either side of the static threshold
let vod = $threshold + 0.5m
set vod = "$&vod"
alterparam vstart = $vod
reset
tran 20p 400n
let half = v(vdd)[0] / 2
let tout = -1
meas tran tout when v(out)=$&half rise=1
meas tran vlast find v(out) at=400n
let od_high = vlast gt half
let delay_od_ns = (tout - 300.5n) / 1n
if tout < 0
  let delay_od_ns = 1000
end
set od_high = "$&od_high"
set delay_od_ns = "$&delay_od_ns"
let vod = $threshold - 0.5m
set vod = "$&vod"
alterparam vstart = $vod
reset
tran 20p 400n
let half = v(vdd)[0] / 2
meas tran vmax max v(out) from=20n to=400n
let od_ok = $od_high * (vmax lt half)
echo "delay_od_ns = $delay_od_ns"
echo "od_ok = $&od_ok"

* start of the ramp, a at 0.65 V and b at 0.95 V, eleven decisions from the first edge
alterparam vstart = -300m
alterparam tclk = 40n
reset
tran 50p 400n
let half = v(vdd)[0] / 2
let vmax = v(vdd)[0]
meas tran vmax max v(out) from=20n to=400n
let start_low = vmax lt half
echo "start_low = $&start_low"
.endc

.end
