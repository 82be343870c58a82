# biquad

biquad is a self-calibrating baseband channel filter for a wireless receiver on sky130A. It is a fully
differential second-order Butterworth active-RC low-pass in the Tow-Thomas form, with a corner of 1.00 MHz, a Q of
0.707 and 0 dB of gain. At start-up a replica integrator, built from the filter's own resistor and capacitor units,
is timed against the 32 MHz clock. The calibration engine turns the count into the RC error e and sets a 5-bit
capacitor code for f_set = 100 f_ideal / (100 + e) (Integrated realizations of reconfigurable low pass and band pass
filters, section 4.3.5). The replica and the comparator then power down, and the engine gates its own clock.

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

## Figures

The datasheet in doc/ gives the pins, the operating conditions, every figure of the specification at the schematic
and the extracted level over tt, ss_cold and ff_hot, the op-amp's own figures, the mismatch and crossing records, the
model's predictions and yield, and the plots. These are the main figures on the extracted op-amp and RC array, from
CI's `signoff run` unless the source says otherwise.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Corner error after calibration | within ±4 % | -0.16 % | +0.41 % | +0.90 % | cal bench, CI |
| Q from 0.707, codes 0, 16 and 31 (project's own row) | within ±2 % | -0.82 to -0.68 % | -1.77 to -1.24 % | +0.00 to +0.53 % | q bench, CI |
| Phase margin, differential and common mode, worst op-amp in place | 55 and 45 deg | 68.1, 59.6 deg | 73.2, 60.5 deg | 58.1, 55.7 deg | stb bench, CI |
| Output noise, 1 kHz to 1 MHz, worst of codes 0, 16, 31 | 200 uVrms | 98.6 uVrms | 88.6 uVrms | 104.5 uVrms | noise bench, CI |
| THD, 0.8 Vpp differential, 100 kHz | -55 dBc | -117.6 dBc | -116.9 dBc | -117.7 dBc | thd bench, CI |
| Power after calibration: analog + engine | 4.5 mW (analog) | 2.80 + 0.030 = 2.83 mW | | | cal bench and flow bench, CI |
| Model corner against transistor AC, worst of 32 codes | 2 % | 0.32 % | 0.17 % | 0.51 % | model bench, CI |
| Share of 1,000 model draws within ±4 % after calibration | | 100 % | 100 % | 100 % | `make yield`, model on the extracted op-amp and array, the op-amp's earlier layout |

## Use

    make cal        # calibration at tt on transistors: prints each pass as it runs, then count, code and corner error
    make test       # Python packages, pytest, the merge check, signoff run on every configuration in signoff/, and the open items
    make logic      # the engine's self-checking testbench against the model, in Icarus
    make flow       # the engine through the kit's OpenROAD flow on sky130hd, with its slack and its power after calibration
    make layout     # the drawn op-amp and RC array in build/gds, with their extracted netlists finger by finger and merged
    make mismatch   # the cal bench's 10 fixed seeds at tt, ss_cold and ff_hot, recorded in results/mismatch.txt
    make crossings  # block and cal benches at the crossings, recorded in results/crossings.txt
    make schematic  # the filter's benches on the schematic array at the three corners, recorded in results/schematic.txt
    make yield      # the model's yield over 1,000 draws a corner, recorded in results/yield.txt
    make response   # the filter's AC at every code at tt, recorded in results/ac_tt.csv
    make spectra    # the THD and noise spectra at tt, recorded in results/thd_spectrum.csv and noise_spectrum.csv
    make datasheet  # the datasheet's plots from the committed records

These need the machine's EDA tools on the PATH: ngspice with XSPICE d_cosim, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, Netgen, KLayout, and `signoff`, the project's sign-off command. The
sky130A kit is read from `$PDK_ROOT`. Python 3.11 runs the model, the analysis scripts, the layout script and the
tests, and every target above first installs the pinned numpy, scipy, matplotlib, pytest and klayout of
requirements.txt from PyPI. `make cal` took 180 s on a fresh clone of commit 3cdea1a with an empty HOME on the idle
machine, the package install and the build of the engine and both drawn cells included. The cal bench simulates the drawn op-amp and array from their merged extracted netlists, one device for
each set of parallel fingers (the design notes give the merge and its checks).

`signoff` judges every row of the specification at every corner, and its last line is the verdict. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI
prints.

## Layout of the sources

| Folder | Contents |
|---|---|
| spice | opamp, rc_array, comparator and bias cells, and the replica and biquad levels above them |
| layout | the drawing scripts of the op-amp and the RC array, the primitives that both draw, and the merge of the extracted netlist's parallel fingers |
| rtl | calibration engine and its design constants |
| tb | engine testbench for Icarus |
| flow | the engine's OpenROAD flow configuration, constraints, timing script and the script that runs them |
| benches | ngspice decks (thd, noise, stb, q, bank and block benches), the engine's co-simulation wrapper, and the crossing and yield configurations |
| biquad | Python: the model and its bench, the yield sweep, the cal bench, the engine's test vectors, raw-file reader, THD, Q-fit and loop-gain analysis, and the datasheet's plots |
| tests | pytest tests, and planted faults in tests/faults |
| signoff | sign-off configurations, the project's copies of the locked limits, and the open items |
| results | recorded output of the record targets, each with the command that made it |
| doc | datasheet, design review findings, design notes, and the datasheet's plots |

## CI

`.ci/run` installs make if it is missing, checks for the machine's tools and OpenROAD-flow-scripts, and runs
`make test`, which builds the engine and both drawn cells from source, and prints its wall time at the end. A whole
run on a clean clone of commit 7ce1f3d, with an empty HOME and no other environment than PATH, PDK_ROOT and
FLOW_HOME, took 1138 s on the idle machine's 8 cores and ended in SIGNOFF PASS for biquad.toml, opamp.toml and
rc_array.toml, with the items of signoff/pending open. biquad.toml's rows took 876 s of it and its four planted faults
166 s; every bench simulates the merged netlists of the drawn op-amp and array. The same run on commit 3fc35c3,
before the merge, took 4752 s, its first 20 minutes beside other runs. The later commits change the README, the datasheet and the design notes only.