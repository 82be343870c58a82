# biquad

biquad is a self-calibrating baseband channel filter for a wireless receiver on sky130A. It is a fully
differential second-order Butterworth active-RC low-pass in the Tow-Thomas form, with a corner of 1.00 MHz, a Q of
0.707 and 0 dB of gain. At start-up a replica integrator, built from the filter's own resistor and capacitor units,
is timed against the 32 MHz clock. The calibration engine turns the count into the RC error e and sets a 5-bit
capacitor code for f_set = 100 f_ideal / (100 + e) (Integrated realizations of reconfigurable low pass and band pass
filters, section 4.3.5). The replica and the comparator then power down.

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

Every transistor is the kit's nfet_01v8 or pfet_01v8. The op-amps and the comparator's preamplifier have NMOS input
pairs at a common mode of 0.8 V (2/3 of vref), because the kit's pfet_01v8 needs 1.0 to 1.2 V of source-gate
voltage at ss and -40 C and leaves a PMOS pair no room for a tail. The capacitor banks and the replica's switches
are NMOS alone, on the virtual ground at 0.8 V, with their bodies at vss. Three capacitor units across each
second-integrator input resistor give a phase lead that holds Q against the op-amps' finite loop bandwidth at every
code. The design notes give the reasons for these and the other departures from the plan.

## Results

The extracted columns come from the `signoff run` of CI on a clean clone of the committed sources (the run whose
wall time is given under CI), where the cal, thd, q, noise and stb benches simulate Magic's C-only extraction of the
drawn RC array with the other cells as schematics. The schematic columns come from `make schematic`, the same
benches on the schematic array with the same sources, recorded in results/schematic.txt. The engine's constants
were set from the extracted array at tt, and the third unit of each lead capacitor pays for the extracted array's
wiring, so the schematic columns show the schematic array away from the design point (Q and the ff_hot corner
miss there). Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, resistors and capacitors high) and ff_hot
(ff, 1.9 V, 85 C, resistors and capacitors low).

| Figure | Limit | tt, extracted | ss_cold, extracted | ff_hot, extracted | tt, schematic | ss_cold, schematic | ff_hot, schematic | Bench |
|---|---|---|---|---|---|---|---|---|
| Corner error after calibration | within ±4 % | -0.23 % | +0.33 % | +0.86 % | +1.52 % | +0.04 % | +2.33 % | cal |
| Corner error after calibration, 10 fixed-seed mismatch samples | within ±4 % | -0.54 to -0.04 % | not run | not run | +1.23 to +2.08 % | -0.25 to +0.60 % | +2.03 to +4.49 % | cal |
| Corner error before trim (code 16) | reported | -4.11 % | -24.43 % | +25.78 % | -4.21 % | -24.45 % | +25.55 % | cal |
| Code latched after reset release | 10 us | 4.89 us | 5.92 us | 3.99 us | 4.96 us | 5.99 us | 4.05 us | cal |
| Power after calibration | 4.5 mW at tt | 3.01 mW | | | 3.01 mW | 2.97 mW | 3.07 mW | cal |
| THD, 0.8 Vpp differential, 100 kHz, worst of codes 0, 16, 31 | -55 dBc | -117.4 dBc | -116.5 dBc | -117.5 dBc | -117.7 dBc | -116.8 dBc | -117.7 dBc | thd |
| Output noise, 1 kHz to 1 MHz, worst of codes 0, 16, 31 | 200 uVrms | 98.5 uVrms | 88.6 uVrms | 104.5 uVrms | 98.2 uVrms | 88.2 uVrms | 104.1 uVrms | noise |
| Phase margin, differential, worst op-amp at codes 0 and 31 | 55 deg | 76.2 deg | 85.3 deg | 63.9 deg | 80.3 deg | 90.0 deg | 72.5 deg | stb |
| Phase margin, common mode, worst op-amp at codes 0 and 31 | 45 deg | 60.1 deg | 61.7 deg | 55.9 deg | 60.5 deg | 61.5 deg | 56.6 deg | stb |
| Q from 0.707, range over codes 0, 16 and 31 (project's own row) | within ±2 % | -0.93 to -0.73 % | -1.85 to -1.28 % | -0.07 to +0.38 % | -2.07 to -1.34 % | -2.80 to -1.77 % | -1.03 to -0.81 % | q |
| Output common mode from vcm after a start with every op-amp output at vss (project's own row) | 50 mV | 1.4 mV | 2.8 mV | 0.1 mV | 1.4 mV | 2.8 mV | 0.1 mV | cal |

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Largest code-step error of the four banks, extracted array alone | 0.5 LSB | 0.013 LSB | 0.011 LSB | 0.016 LSB | bank |
| Drawn array area (lvs) | | 90,718 um2 | | | lvs |
| Engine testbench failures | 0 | 0 | | | logic |

The mismatch samples at tt are the locked row of CI, on the extracted array. `make schematic` also ran 10 samples
at ss_cold and ff_hot on the schematic array. Samples at ss_cold and ff_hot were not run on the extracted array. results/mismatch.txt keeps
the earlier `make mismatch` record, made on the schematic array before the array was drawn (commit eca67dd).
The power row is judged at tt only. The typical corner is the calibration point, and its error there is the code
step's rounding. The model and flow
rows are still open, and `signoff/pending` lists them. The poly resistor model of the kit has its voltage
coefficient commented out, so the THD figures contain no resistor nonlinearity, and ngspice's devices are silent in
transient, so the noise figure is the .noise result of the filter with the engine held at a fixed code.

### Crossings

`make crossings` runs the op-amp, comparator, bias and cal benches once at corners that cross the specification's
ranges, and the cal bench once with rst_n released 0.2 us into the 1 us supply ramp. The record in
results/crossings.txt was made on the schematic array before the array was drawn (commit eca67dd), with the
engine constants and the two-unit lead capacitors of that time, and has not been run again on the extracted array.

| Crossing | Process, supply, temperature, passives | Code | Corner error after calibration |
|---|---|---|---|
| ss_cold_rc_typical | ss, 1.7 V, -40 C, typical | 16 | +0.15 % |
| ff_hot_1v7 | ff, 1.7 V, 85 C, low | 30 | +0.22 % |
| ss_hot_rc_low | ss, 1.7 V, 85 C, low | 30 | +1.77 % |
| ff_cold_rc_high | ff, 1.9 V, -40 C, high | 3 | +0.15 % |
| tt_cold_rc_low | tt, 1.8 V, -40 C, low | 31 | +5.13 % |
| early reset release, tt | tt, 1.8 V, 27 C, typical | 14 | +0.83 % |

Resistors and capacitors low at -40 C give an RC of about 0.72 of typical, below the 0.77 that code 31 reaches, so
that crossing misses the 4 % limit and is listed in `signoff/pending`. Every block bench kept working at every
crossing. The smallest op-amp margins in its own bench were 63.6 degrees differential and 50.7 degrees common mode,
and both start-ups settled within 5 mV. The comparator decided both overdrive cases and the start of the ramp
correctly (od_ok and start_low, read from the run's logs, since the record cuts each line short), and its
differential kick settled within 19 ns.

## Calibration

The engine counts clock cycles from the opening of the replica's reset switches to the edge that sees the
comparator's decision through its synchroniser. It forms e = 100 (N_nom - N0) / (N - N0) - 100 in 1/16 % steps and
latches code = round(C_mid (100 + e) / 100) - 36, clamped to 0 to 31. Counts below 64 or above 250, a comparator
already high at the end of the settle time, and no decision within 255 cycles set err and keep code 16. The
replica's drive switches are open while its integrator is held in reset, so the ramp starts from zero with no head
start from the reset switch.

The three constants in `rtl/cal_pkg.sv` were set once from the cal bench at tt on the extracted array and are never
changed per corner. K = N_nom - N0 is the replica's trip time at tt in cycles (123.61, from the crossing of the
comparator inputs). N0 is the engine's fixed latency of two edges, the 0.08 cycle delay from the clock edge to the
opening of the reset switches, and half a cycle for the mean wait for the comparator's deciding edge (2.56 in all).
C_mid is the number of capacitor units that puts the corner at 1.00 MHz at tt (49.88, from the AC of codes 13 to 17
in the q bench). On the schematic array the same run gave K = 125.61 and C_mid = 50.44. The replica's reset is
held while it is powered down, so no plate of C_rep floats after calibration.

## RC array layout

![rc_array](doc/rc_array.png)

The RC array (rc_array) is drawn by `layout/rc_array.py`, a klayout.db script that writes build/gds/rc_array.gds
(`make layout`). The resistor block (left) holds the 742 res_high_po units of 1.41 um by 9.01 um in 11 rows of 68,
inside a ring of shorted dummies tied to vss. Each filter resistor is split into two point-symmetric halves about
the array centre, and each replica string runs through both halves. The capacitor block (right) holds the 528 MIM
units of 6.075 um square in a common-centroid array inside a ring of dummies, and every capacitor and bank bit
above bit 0 has its centroid at the array centre. The switch row (bank switches and shunts, replica switches and
the gate drivers) lies mirrored under the strip of met4 rails that joins the blocks. Every port is labelled on its
rail. The drawn array measures 378.6 um by 239.6 um (0.091 mm2, the lvs figure of CI), and the picture is made from
the GDS by `make layout-png`.

Magic's C-only extraction of the drawn array replaces the schematic array in the cal, thd, q, noise and stb benches.
The bank bench runs on the extracted array alone and measures the integrating capacitance of each of the four banks
at all 32 codes.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| vref | input | 1.20 V bench reference, about 39 uA load after calibration at tt (36 to 44 uA over the corners) |
| ibias | input | 10 uA bench current into the bias diode |
| clk | input | 32 MHz clock |
| rst_n | input | active low; must be held low until vdd and vref are within range; calibration starts when it is released |
| inp, inn | input | differential input, common mode 0.8 V |
| outp, outn | output | differential output, common mode at vcm, 0.8 Vpp differential full scale |
| vcm | output | 0.8 V from the drive ladder, about 25 kOhm source, for gates only |
| code[4:0] | output | latched capacitor code, 16 out of reset |
| done | output | asserted when calibration has ended, with or without err |
| err | output | asserted when the count was invalid; the code then stays 16 |

The engine (`rtl/cal_engine.sv`) drives the analog top (`spice/biquad.sp`) through code[4:0], cal_en and int_rst,
and reads cmp. In the benches it runs in ngspice through d_cosim on Icarus.

## Use

    make cal        # calibration at tt on transistors: prints each pass as it runs, then count, code and corner error
    make test       # Python packages, pytest, signoff run on every configuration in signoff/, and the open items
    make mismatch   # the cal bench's 10 fixed seeds at ss_cold and ff_hot, recorded in results/mismatch.txt
    make crossings  # block and cal benches at the crossings, recorded in results/crossings.txt
    make schematic  # the filter's benches on the schematic array at the three corners, recorded in results/schematic.txt
    make layout     # the drawn RC array, build/gds/rc_array.gds

These need the machine's EDA tools on the PATH: ngspice with XSPICE d_cosim, Icarus Verilog, Yosys, Magic, Netgen,
KLayout, and `signoff`, the project's sign-off command. The sky130A kit is read from `$PDK_ROOT`. Python 3.11 runs
the analysis scripts, the layout script and the tests, and every target above first installs the pinned numpy,
scipy, pytest and klayout of requirements.txt from PyPI.
`make cal` takes about 18 minutes on the extracted array, most of it in the supply-ramp transient.

`signoff` judges every row of the specification at every corner, and its last line is the verdict. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI
prints.

## Layout of the sources

| Folder | Contents |
|---|---|
| spice | opamp, rc_array, comparator and bias cells, and the replica and biquad levels above them |
| layout | the drawing script of the RC array |
| rtl | calibration engine and its design constants |
| tb | engine testbench for Icarus |
| benches | ngspice decks (thd, noise, stb, q and block benches), the engine's co-simulation wrapper, and the crossings configuration |
| biquad | Python: the cal bench, raw-file reader, THD, Q-fit and loop-gain analysis, calibration model |
| tests | pytest tests, and planted faults in tests/faults |
| signoff | sign-off configurations, the project's copies of the locked limits, and the open items |
| results | recorded output of the mismatch, crossing and schematic runs |
| doc | design review findings, design notes and the picture of the drawn array |

## CI

`.ci/run` installs make if it is missing, checks for the machine's tools and runs `make test`, which builds the
engine and the drawn array from source, and prints its wall time at the end. A whole run on a clean clone, with an
empty HOME, took 3356 s on 8 cores while `make schematic` shared the machine for its first minutes. The cal bench is
the longest part: 13 whole-circuit transients on the extracted array of about 17 to 20 minutes each.
