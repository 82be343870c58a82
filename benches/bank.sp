* bank: integrating capacitor of each of the four banks at all 32 codes, on the array alone
xarr vdd 0 vref vcm inp inn v1p v1n y1p y1n v2p v2n y2p y2n v3p v3n y3p y3n cmpa cmpb
+ code4 code3 code2 code1 code0 int_rst cal_en pd3 rc_array

vdd vdd 0 {vdd}
vref vref 0 {vref}
vinp inp 0 {2*vref/3}
vinn inn 0 {2*vref/3}
vrst int_rst 0 0
vcal cal_en 0 0
ec4 code4 0 vdd 0 0
ec3 code3 0 vdd 0 0
ec2 code2 0 vdd 0 0
ec1 code1 0 vdd 0 0
ec0 code0 0 vdd 0 0

* virtual grounds held at the common mode, one output driven at a time, replica nodes parked
vg1n v1n 0 dc {2*vref/3} ac 0
vg1p v1p 0 dc {2*vref/3} ac 0
vg2n v2n 0 dc {2*vref/3} ac 0
vg2p v2p 0 dc {2*vref/3} ac 0
vo1p y1p 0 dc {2*vref/3} ac 0
vo1n y1n 0 dc {2*vref/3} ac 0
vo2p y2p 0 dc {2*vref/3} ac 0
vo2n y2n 0 dc {2*vref/3} ac 0
vr3p v3p 0 {2*vref/3}
vr3n v3n 0 {2*vref/3}
vy3p y3p 0 {2*vref/3}
vy3n y3n 0 {2*vref/3}

.control
save i(vg1n) i(vg1p) i(vg2n) i(vg2p)
let f = 100e3
let c1p = vector(32)
let c1n = vector(32)
let c2p = vector(32)
let c2n = vector(32)
let k = 0
foreach b4 0 1
  foreach b3 0 1
    foreach b2 0 1
      foreach b1 0 1
        foreach b0 0 1
          alter ec4 gain = $b4
          alter ec3 gain = $b3
          alter ec2 gain = $b2
          alter ec1 gain = $b1
          alter ec0 gain = $b0
          alter vo1p acmag = 1
          ac lin 1 100k 100k
          let c1p[k] = imag(i(vg1n)) / (2 * pi * f)
          alter vo1p acmag = 0
          alter vo1n acmag = 1
          ac lin 1 100k 100k
          let c1n[k] = imag(i(vg1p)) / (2 * pi * f)
          alter vo1n acmag = 0
          alter vo2p acmag = 1
          ac lin 1 100k 100k
          let c2p[k] = imag(i(vg2n)) / (2 * pi * f)
          alter vo2p acmag = 0
          alter vo2n acmag = 1
          ac lin 1 100k 100k
          let c2n[k] = imag(i(vg2p)) / (2 * pi * f)
          alter vo2n acmag = 0
          let k = k + 1
        end
      end
    end
  end
end

* largest step error of the four banks, in steps of each bank's own mean
let worst = 0
let where = 0
foreach bank c1p c1n c2p c2n
  let c = $bank
  let lsb = (c[31] - c[0]) / 31
  let j = 0
  while j < 31
    let error = abs(c[j + 1] - c[j] - lsb) / lsb
    if error > worst
      let worst = error
      let where = j
    end
    let j = j + 1
  end
  let lsb_ff = lsb * 1e15
  let c0_ff = c[0] * 1e15
  echo "lsb_{$bank}_ff = $&lsb_ff"
  echo "c0_{$bank}_ff = $&c0_ff"
end
echo "dnl_lsb = $&worst"
echo "worst step from code $&where"
.endc
.end
