# biquad: self-calibrating 1 MHz channel filter

biquad is a fully differential second-order Butterworth low-pass filter for the baseband of a wireless receiver on
sky130A. It is an active-RC Tow-Thomas biquad with a -3 dB corner of 1.00 MHz, a Q of 0.707 and 0 dB of gain. The
integrating capacitors are 5-bit binary banks. At start-up a replica integrator, built from the filter's own resistor
and capacitor units, is timed against the 32 MHz clock, and a calibration engine turns the count into the RC error
e and latches the capacitor code that sets the corner to f_set = 100 f_ideal / (100 + e) (Integrated realizations of
reconfigurable low pass and band pass filters, section 4.3.5). The replica and its comparator then power down, the
engine gates its own clock, and the code stays latched until the next reset.

Every transistor is the kit's nfet_01v8 or pfet_01v8. The resistors are res_high_po (1.41 um by 9.01 um units) and
the capacitors cap_mim_m3_1 (6.075 um square units). The op-amp and the RC array are drawn, and every figure marked
extracted below comes from Magic's C-only extraction of both, with the comparator and the bias mirrors as schematics.

## Block diagram

```
vref ──► drive ladder ──► vtp 1.1 V, vcm 0.8 V, vtn 0.5 V
vref ──► threshold ladder ──► vtp2 1.1 V, vtn2 0.5 V (decoupled)

inp/inn ──► op-amp 1 (lossy integrator) ──► op-amp 2 (integrator) ──► outp/outn
                 ▲ capacitor banks, code[4:0]
clk, rst_n ──► cal_engine ──► code, done, err
                 ▲ cmp           │ int_rst, cal_en
comparator ◄── summing strings ◄── replica (op-amp 3, replica R and C)
ibias ──► bias mirrors ──► op-amps 1, 2, 3
```

| Block | Source | Contents |
|---|---|---|
| opamp | spice/opamp.sp, layout/opamp.py | two-stage Miller op-amp, NMOS input pair at 0.8 V, CMFB to vcm, start-up devices |
| rc_array | spice/rc_array.sp, layout/rc_array.py | filter and replica resistors and capacitors, two capacitor banks per side, ladders, summing strings, bank and replica switches, gate drivers |
| comparator | spice/comparator.sp | clocked comparator with an NMOS preamplifier and an SR latch, off while cal_en is low |
| bias | spice/bias.sp | mirrors of ibias to the three op-amps |
| replica, biquad | spice/replica.sp, spice/biquad.sp | the levels above the cells |
| cal_engine | rtl/cal_pkg.sv, rtl/cal_engine.sv | count, division and rounding to the code, latch |

## Pins

| Pin | Type | Direction | Range and load |
|---|---|---|---|
| vdd, vss | supply | | 1.7 to 1.9 V |
| vref | analog | input | 1.20 V, drives both ladders: about 39 uA at tt after calibration (36 to 44 uA over the corners) |
| ibias | analog | input | 10 uA into the bias diode |
| clk | digital | input | 32 MHz, 31.25 ns period |
| rst_n | digital | input | active low, asynchronous; calibration starts when it is released |
| inp, inn | analog | input | differential input, common mode 0.8 V, 40 kOhm to each summing node |
| outp, outn | analog | output | common mode at vcm, 0.8 Vpp differential full scale, characterised with 1 pF to vss on each side and 100 kOhm across |
| vcm | analog | output | 0.8 V from the drive ladder, about 25 kOhm source, for gates only |
| code[4:0] | digital | output | latched capacitor code, 16 from reset until calibration ends |
| done | digital | output | high once calibration has ended, with or without err |
| err | digital | output | high when the count was invalid; the code then stays 16 |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.7 to 1.9 V |
| Temperature | -40 to 85 C |
| Reset | rst_n held low until vdd and vref are within range; the count starts 16 clock cycles after its release; release again after the die temperature has changed |
| vref | 1.20 V, able to source 44 uA |
| ibias | 10 uA |
| Clock | 32 MHz |
| Input common mode | 0.8 V (2/3 of vref) |

The benches drive every input through a real source impedance: the inputs through 100 Ohm, the clock through 50 Ohm
with 1 ns edges. The corners are tt (1.8 V, 27 C, typical passives), ss_cold (ss, 1.7 V, -40 C, resistors and
capacitors high) and ff_hot (ff, 1.9 V, 85 C, resistors and capacitors low).

## Calibration

The engine counts clock cycles from the opening of the replica's reset to the edge that sees the comparator's
decision through its synchroniser. It forms e = 100 (N_nom - N0) / (N - N0) - 100 in 1/16 % steps and latches
code = round(C_mid (100 + e) / 100) - 36, clamped to 0 to 31. Counts below 64 or above 250, a comparator already
high at the end of the settle time, and no decision within 255 cycles set err and keep code 16. The constants were
set once from the cal bench at tt on the extracted array: N_nom - N0 = 123.61 cycles, N0 = 2.56 cycles and
C_mid = 49.88 units. With the op-amp drawn as well, the same bench at tt counts 126 (123.63 cycles to the trip, CI's run) and
latches code 14 at -0.16 %, so the constants were kept.

| Register constant | Value | Meaning |
|---|---|---|
| N0_16 | 41 | N0 in 1/16 cycle: two edges of synchroniser and count, 0.08 cycle to the reset's opening, half a cycle of mean wait |
| KNOM_16 | 1978 | N_nom - N0 in 1/16 cycle |
| C_MID_16 | 798 | capacitor units for 1.00 MHz at tt, in 1/16 unit |
| N_LO, N_HI | 64, 250 | count window |
| SETTLE_CYCLES | 16 | cycles from reset release to the start of the count |

The engine's flops run on a gated clock. A latch passes !done while clk is low, and an AND with clk gates the
flops, so once done is high only the latch and the clock root toggle. The reset that clears done opens the gate
again before the next rising edge.

The code is measured once and then held, so the corner follows the res_high_po resistors' temperature coefficient
from then on. The ±4 % figures of this datasheet hold at the die temperature at which the filter was calibrated; a
move of temperature across the whole -40 to 85 C range after calibration takes the corner outside ±4 %. A new reset
recalibrates at the present temperature.

## Electrical characteristics

The extracted columns come from the `signoff run` of CI on a clean clone of the circuit as it is now (the run given
under CI in the README), with the cal, thd, q, noise, stb and model benches on the extracted op-amp and RC array and
the comparator and bias mirrors as schematics. The schematic columns come from `make schematic`, the same benches
with every cell a schematic, recorded in results/schematic.txt before the op-amp was drawn (its schematic then
carried estimated wire loads). The engine's constants and the third unit of each lead capacitor were set on the
extracted array, so the schematic columns show the circuit away from its design point (Q and the ff_hot corner miss
there). CI runs the mismatch samples at tt only. The samples at ss_cold and ff_hot come from `make mismatch`
(results/mismatch.txt), on the extracted op-amp and array before the op-amp's mirror redraw (Mismatch and
crossings).

| Figure | Limit | tt, extracted | ss_cold, extracted | ff_hot, extracted | tt, schematic | ss_cold, schematic | ff_hot, schematic | Bench |
|---|---|---|---|---|---|---|---|---|
| Corner error after calibration | within ±4 % | -0.16 % | +0.41 % | +0.90 % | +1.52 % | +0.04 % | +2.33 % | cal |
| Corner error after calibration, 10 fixed-seed mismatch samples | within ±4 % | -0.43 to -0.02 % | -2.04 to +0.91 % | +0.63 to +1.36 % | +1.23 to +2.08 % | -0.25 to +0.60 % | +2.03 to +4.49 % | cal |
| Corner error before trim (code 16) | reported | -4.06 % | -24.40 % | +25.88 % | -4.21 % | -24.45 % | +25.55 % | cal |
| Code latched after reset release | 10 us | 4.89 us | 5.92 us | 3.99 us | 4.96 us | 5.99 us | 4.05 us | cal |
| Power after calibration | 4.5 mW at tt | 2.80 mW analog, 0.030 mW engine, 2.83 mW in all |  |  | 3.01 mW | 2.97 mW | 3.07 mW | cal |
| THD, 0.8 Vpp differential, 100 kHz, worst of codes 0, 16, 31 | -55 dBc | -117.6 dBc | -116.9 dBc | -117.7 dBc | -117.7 dBc | -116.8 dBc | -117.7 dBc | thd |
| Output noise, 1 kHz to 1 MHz, worst of codes 0, 16, 31 | 200 uVrms | 98.6 uVrms | 88.6 uVrms | 104.5 uVrms | 98.2 uVrms | 88.2 uVrms | 104.1 uVrms | noise |
| Phase margin, differential, worst op-amp at codes 0 and 31 | 55 deg | 68.1 deg | 73.2 deg | 58.1 deg | 80.3 deg | 90.0 deg | 72.5 deg | stb |
| Phase margin, common mode, worst op-amp at codes 0 and 31 | 45 deg | 59.6 deg | 60.5 deg | 55.7 deg | 60.5 deg | 61.5 deg | 56.6 deg | stb |
| Q from 0.707, over codes 0, 16 and 31 (project's own row) | within ±2 % | -0.82 to -0.68 % | -1.77 to -1.24 % | +0.00 to +0.53 % | -2.07 to -1.34 % | -2.80 to -1.77 % | -1.03 to -0.81 % | q |
| Output common mode from vcm after a start with every op-amp output at vss (project's own row) | 50 mV | 0.84 mV | 2.91 mV | 0.92 mV | 1.4 mV | 2.8 mV | 0.1 mV | cal |
| Model corner against transistor AC, worst of 32 codes | 2 % | 0.32 % | 0.17 % | 0.51 % | | | | model |

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Largest code-step error of the four banks, extracted array alone | 0.5 LSB | 0.013 LSB | 0.011 LSB | 0.016 LSB | bank |
| Drawn array area | | 90,718 um2 | | | lvs |
| Drawn op-amp area, one of three | | 28,952 um2 | | | lvs |
| Engine testbench and reset-test failures | 0 | 0 | | | logic |
| Engine setup slack, slow corner, 5 % derate | 0 ns | 4.28 ns |  |  | flow |
| Engine hold slack, fast corner, 5 % derate | 0 ns | 0.20 ns |  |  | flow |
| Engine routing and DRC violations | 0 | 0 | | | flow |
| Engine power after calibration, clock gated, typical library (project's own row) | 0.1 mW | 0.030 mW |  |  | flow |

The power row is judged at tt only. The typical corner is the calibration point, and its error there is the code
step's rounding. The kit's poly resistor model has its voltage coefficient commented out, so the THD figures contain
no resistor nonlinearity, and ngspice's devices are silent in transient, so the noise figure is the .noise result of
the filter with the engine held at a fixed code. The stretch rows of the specification are THD at or below -65 dBc
at tt, met, and the corner within ±2 %, met at the three corners and by the 10 tt samples on the extracted op-amp
and array, and missed by one schematic sample at ff_hot (+2.03 to +4.49 %). The power row counts the analog supply
and vref. The engine's power after calibration comes from OpenROAD's power report on the routed engine (typical
library, 32 MHz, every net held and the clock running), and the power row's figure gives the sum.

## Op-amp

The op-amp bench drives the extracted cell alone as op-amp 2's integrator in place and as two unity-gain buffers
started from vdd and from vss. Its configuration (signoff/opamp.toml) holds the locked row pm_cm. The figures come
from `signoff sim signoff/opamp.toml opamp --samples 0` at each corner on the merged extracted netlist of the cell
with its mirror families drawn from one unit finger, which CI's `signoff run` repeats; the wiring capacitance is the
sum of the extracted netlist's wiring capacitors.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Common-mode phase margin, CMFB loop (locked row pm_cm) | 45 deg | 58.6 deg | 58.8 deg | 54.4 deg |
| Differential phase margin in place | | 64.4 deg | 68.4 deg | 59.5 deg |
| DC gain | | 74.1 dB | 73.9 dB | 73.6 dB |
| Gain-bandwidth | | 81.2 MHz | 80.1 MHz | 83.7 MHz |
| Supply current | | 0.764 mA | 0.751 mA | 0.773 mA |
| Input capacitance in place at 1 MHz | | 1.08 pF | 1.13 pF | 1.06 pF |
| Input noise at 100 kHz | | 16.4 nV/rtHz | 15.0 nV/rtHz | 17.9 nV/rtHz |
| Extracted wiring capacitance | | 2.13 pF | | |

## Mismatch and crossings

This section's records, the model's yield record and the spectra and response plots below were made on the op-amp's
earlier layout, before its mirror families were redrawn from one unit finger (0.779 mA in the op-amp bench at tt
then, 0.764 mA now), and have not been re-run on the present layout.

`make mismatch` runs the cal bench with 10 fixed-seed mismatch samples at tt, ss_cold and ff_hot on the extracted
op-amp and array, recorded with each sample's code and corner in results/mismatch.txt. Its tt samples are those of
CI's row corner_mismatch and gave the same figures.

| Corner | Count, nominal and samples | Code | Corner error after calibration, samples | Power after calibration |
|---|---|---|---|---|
| tt | 126, 126 to 127 | 14 at every sample | -0.43 to +0.30 % (nominal -0.16 %) | 2.75 to 2.96 mW |
| ss_cold | 159, 158 to 160 | 3, and 4 at sample 5 | -2.04 to +0.91 % (nominal +0.44 %) | 2.53 to 2.75 mW |
| ff_hot | 97, 97 to 98 | 29 at every sample | +0.63 to +1.36 % (nominal +0.90 %) | 2.96 to 3.15 mW |

Every sample lies within the specification's 4 %. Sample 5 at ss_cold counts 158 and latches code 4 at -2.04 %,
outside the plan's 1.5 %: at the bottom of the bank one code moves the corner by about 2.5 %, and the count lies
near the quotient threshold between codes 3 and 4, so one count less crosses it. The model's yield record foresees
it (96.1 % of draws within 2 % at ss_cold, worst -2.43 % at code 4).

`make crossings` runs the op-amp, comparator, bias and cal benches once at corners that cross the specification's
ranges, and the cal bench once with rst_n released 0.2 us into the 1 us supply ramp, on the extracted op-amp and
array. The record is results/crossings.txt.

| Crossing | Process, supply, temperature, passives | Count | Code | Corner error after calibration |
|---|---|---|---|---|
| ss_cold_rc_typical | ss, 1.7 V, -40 C, typical | 122 | 16 | -0.95 % |
| ff_hot_1v7 | ff, 1.7 V, 85 C, low | 98 | 29 | +0.86 % |
| ss_hot_rc_low | ss, 1.7 V, 85 C, low | 96 | 30 | +0.87 % |
| ff_cold_rc_high | ff, 1.9 V, -40 C, high | 162 | 3 | -1.10 % |
| tt_cold_rc_low | tt, 1.8 V, -40 C, low | 92 | 31 | +4.17 % |
| tt_hot_rc_high | tt, 1.8 V, 85 C, high | 169 | 1 | -0.52 % |
| early reset release, tt | tt, 1.8 V, 27 C, typical | 128 | 13 | +1.85 % |

Resistors and capacitors low at -40 C give an RC of about 0.72 of typical, below the 0.77 that code 31 reaches, so
that crossing misses the 4 % limit by 0.17 % and is listed as open. Resistors and capacitors high at 85 C calibrate
at code 1, one unit above the bank's bottom, as finding 22 of the design review records. The early release counts 2
more than the release after the ramp (126 at tt) and lands 2.0 % above it, within the limit; the reset condition of
the ports asks for rst_n low until vdd and vref are in range. Every block bench kept working at every crossing. The
smallest op-amp margins in its own bench were 59.1 degrees differential (ss_hot_rc_low) and 51.4 degrees common
mode (tt_cold_rc_low), and both start-ups settled within 18 mV of vcm. The comparator decided both overdrive cases
and the start of the ramp correctly at every crossing (od_ok and start_low, read from the runs' logs), and its
differential kick settled within 19 ns.

## Model

The Python model (biquad/model.py) predicts the filter's corner at every code, the replica's count, the engine's code
and the dynamic range. Its inputs come from block benches that the model bench runs at the same corner, on the
extracted op-amp and array: the op-amp bench (dc gain, gain at 1 MHz, phase at 4 and 10 MHz, input admittance,
offset, spot noise), the
comparator bench (trip offset and delay), and a bench of the array alone (the unit resistor, the banks at codes 0
and 31, the lead and summing-node capacitances, the replica's drive current, trip amplitude, C_rep and the ramp's
head start). The corner at each code is the -3 dB point of the Tow-Thomas half circuit, solved numerically with each
op-amp's gain A0 (1 + jf/z) / ((1 + jf/p1)(1 + jf/p2)) and its input admittance. The first pole p1 comes from
the dc gain and the gain at 1 MHz, and one pole or zero beyond it from the phase at 4 and 10 MHz. The bench shows a
left-half-plane zero there, from the Miller nulling resistor, at 186 MHz at tt, 114 MHz at ss_cold and 405 MHz at
ff_hot, and no second pole below it. A fit that puts the pole or zero outside 20 MHz to 10 GHz, or whose two points
disagree by more than 5 %, fails. The model bench then simulates the filter's AC at all 32 codes and prints the
largest difference.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| Model corner against transistor AC, worst of 32 codes | 0.34 % (code 2) | 0.20 % (code 2) | 0.52 % (code 5) | model bench |
| Count, model / cal bench | 126 / 126 | 160 / 159 | 97 / 97 | model bench, cal bench |
| Code, model / cal bench | 14 / 14 | 3 / 3 | 29 / 29 | model bench, cal bench |
| Corner error after calibration, model / cal bench | -0.42 / -0.16 % | +0.26 / +0.44 % | +0.65 / +0.90 % | model bench, cal bench |
| Corner error before trim (code 16), model / cal bench | -4.19 / -4.06 % | -24.35 / -24.36 % | +25.55 / +25.88 % | model bench, cal bench |
| Output noise, 1 kHz to 1 MHz at code 16, model | 99.4 uVrms | 87.2 uVrms | 107.7 uVrms | model bench |
| Dynamic range, 0.8 Vpp differential over the model's noise | 69.1 dB | 70.2 dB | 68.4 dB | model bench |

The model figures come from `signoff sim signoff/biquad.toml model --corner tt,ss_cold,ff_hot` and the cal bench
figures from CI's `signoff run`, both on the extracted op-amp and array, and CI's model row gave the same worst
errors. The model's noise is
that of the eight resistors and the two filter op-amps' input noise, integrated from 1 kHz to 1 MHz. The model
places the balance of the comparator inputs about 1.7 cycles before the cal bench sees it at tt, and the comparator
bench's trip offset of about 4 mV makes up the difference, so the count agrees while the split between the two
terms is not confirmed by the transistors.

`make yield` runs the model's block benches (extracted op-amp and array, schematic comparator and bias) over 10
fixed-seed mismatch samples at each corner, takes the mean and spread of every model input over them, and draws
1,000 parts a corner from normal distributions of those spreads, each with a clock phase drawn uniformly over a
cycle (seeds 20261223 to 20261225). The record is results/yield.txt, made with the op-amp's pole and zero fit of the
model section.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Share within ±4 % after calibration | 100.0 % | 100.0 % | 100.0 % |
| Share within ±2 % after calibration | 100.0 % | 96.1 % | 98.0 % |
| Mean and sigma of the corner error after calibration | -0.33 %, 0.50 % | +0.12 %, 0.48 % | +0.60 %, 0.37 % |
| Worst draw (code) | +1.66 % (13) | -2.43 % (4) | +2.32 % (28) |

The largest spreads among the inputs are the comparator's trip offset (0.74 to 0.99 mV sigma at its inputs, twice
that on the ramp), the op-amp's offset (0.58 mV sigma on the extracted op-amp, against 0.21 mV on the schematic
op-amp in the earlier record, each over 10 seeds; over 120 seeds of the op-amp bench at tt on the present layout the
sigma is 0.514 mV on the merged extracted cell and 0.451 mV on the schematic, 1.4 standard errors apart, and the 0.21
mV was a low draw of 10 seeds, as the design notes give under Mirrors from one unit finger) and the threshold ladder's trip amplitude (0.14 % sigma). The unit resistor spreads by 0.07 % and the unit
capacitor by 0.007 % over the samples, because each filter resistor and capacitor averages many units.

## Plots

![AC response at all 32 codes](ac_response.png)

The differential AC response at all 32 codes at tt on the extracted op-amp and array, from the model bench's filter
deck, with the ideal 1.00 MHz Butterworth response dashed (`make response`, recorded in results/ac_tt.csv).

![Calibrated corner over corners and seeds](calibrated_corner.png)

The corner error after calibration at tt, ss_cold and ff_hot, nominal and 10 mismatch samples each, on the
extracted op-amp and array (`make mismatch`, results/mismatch.txt), with the crossings' nominal runs
(`make crossings`, results/crossings.txt) on the same netlists.

![THD spectrum](thd_spectrum.png)

The output spectrum of the thd bench at tt, codes 0, 16 and 31, on the extracted op-amp and array (`make spectra`,
recorded in results/thd_spectrum.csv).

![Noise spectrum](noise_spectrum.png)

The differential output noise density of the noise bench at tt, codes 0, 16 and 31, on the extracted op-amp and
array (`make spectra`, results/noise_spectrum.csv).

![Op-amp layout](opamp.png)

The drawn op-amp, 181.9 um by 159.1 um, from the GDS that `make layout` writes (`make layout-png`). The MIM block is
at the top left, the resistor block at the top right, and the transistor rows lie below the strip of met4 rails.

![RC array layout](rc_array.png)

The drawn RC array, 378.6 um by 239.6 um, from the GDS that `make layout` writes (`make layout-png`). The resistor
block is on the left, the capacitor block on the right, and the switch row lies mirrored under the strip of met4
rails that joins them.

## Layout

The op-amp and the RC array are each drawn by a klayout.db script, and both scripts take their MOS fingers,
res_high_po and MIM units, vias and taps from one module (layout/primitives.py). Each drawn cell has its own sign-off
configuration of kind analog (signoff/opamp.toml, signoff/rc_array.toml), with DRC in KLayout and Magic, netgen LVS,
extraction and one row on the cell alone.

The op-amp is one cell of 181.9 um by 159.1 um (0.0290 mm2), used three times. The MIM block holds the 23-unit
Miller and 5-unit sense-bypass capacitors of both sides, interleaved in point-mirrored pairs inside a ring of vss
dummies, and the res_high_po block beside it holds the nulling, sense and degeneration resistors with the sides
interleaved between dummies. Both sit above a strip of met4 rails that carries every port label, and the
transistors hang below the rails. The input pair and its start-up pair form a two-dimensional common centroid with
dummy fingers at both ends, the tail, the CMFB tails and the bias diode share one interdigitated row with the diode
in the middle, the PMOS loads, CMFB diodes and bias copies are interdigitated in one n-well, and the second stage is
drawn as two halves mirrored about the cell's vertical axis. The planted fault pair_finger_on_wrong_input (one
12.5 um finger of the input pair with its gate on inn) must fail LVS in that configuration.

The RC array is drawn by its own script. The resistor block holds 742 res_high_po units in 11 rows of 68
inside a ring of shorted dummies tied to vss. Each filter resistor is split into two point-symmetric halves about
the block's centre, and each replica string runs through both halves. The capacitor block holds 528 MIM units in a
common-centroid array inside a ring of dummies, and every capacitor and bank bit above bit 0 has its centroid at the
array centre. Every port is labelled on its rail. The array passes KLayout and Magic DRC and netgen LVS in sign-off.

The calibration engine goes through the kit's stock OpenROAD flow on sky130hd (`make flow`), timed with OpenSTA at
the ss, -40 C, 1.60 V and ff, -40 C, 1.95 V cell libraries with a 5 % derate. The routed engine holds 505 cells on a 6,612 um2 die, its clock gate (a
latch and an AND) included, and OpenSTA checks the gate as a clock-gating check. The setup figure of
4.28 ns is set by the 5 ns bound on the comparator's input, which the engine samples only through its synchroniser.
The hold figure of 0.20 ns is the path from done to the gate's latch. With the state held after calibration the
routed engine draws 0.030 mW at the typical library and 32 MHz, against 0.205 mW with the gate forced open. The flow's own DRC and antenna checks and KLayout's DRC of its GDS find no violation.

## Open items

Every row of the specification is met at tt, ss_cold and ff_hot on the extracted op-amp and RC array. One crossing
stays open and is listed in signoff/pending:

- Resistors and capacitors low at -40 C (tt, 1.8 V) put the corner at +4.17 % after calibration at code 31 on the
  extracted op-amp and array (`make crossings`), because the specification fixes the bank's span and the RC there
  lies below what code 31 reaches.
