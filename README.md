# biquad

biquad is a self-calibrating baseband channel filter for a wireless receiver on sky130A. It is a fully
differential second-order Butterworth active-RC low-pass in the Tow-Thomas form, with a corner of 1.00 MHz, a Q of
0.707 and 0 dB of gain. At start-up a replica integrator, built from the filter's own resistor and capacitor units,
is timed against the 32 MHz clock. The calibration engine turns the count into the RC error e and sets a 5-bit
capacitor code for f_set = 100 f_ideal / (100 + e) (Integrated realizations of reconfigurable low pass and band pass
filters, section 4.3.5). The replica and the comparator then power down.

```
vref ──► drive ladder ──► vtp 0.9 V, vcm 0.6 V, vtn 0.3 V
vref ──► threshold ladder ──► vtp2, vtn2 (decoupled)

inp/inn ──► op-amp 1 (lossy integrator) ──► op-amp 2 (integrator) ──► outp/outn
                 ▲ capacitor banks, code[4:0]
clk, rst_n ──► cal_engine ──► code, done, err
                 ▲ cmp           │ int_rst, cal_en
comparator ◄── summing strings ◄── replica (op-amp 3, replica R and C)
ibias ──► bias mirrors ──► op-amps 1, 2, 3
```

## Results

Every figure below is from the schematic: the RC array is not drawn yet. Each comes from `signoff sim
signoff/biquad.toml BENCH --corner CORNER` on the committed sources (bench in the last column), and the same benches
run in CI through `signoff run`. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, resistors and capacitors
high) and ff_hot (ff, 1.9 V, 85 C, resistors and capacitors low).

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Corner error after calibration | within ±4 % | +0.06 % | +0.47 % | +1.25 % | cal |
| Corner error after calibration, 10 fixed-seed mismatch samples at tt | within ±4 % | -1.69 to +0.38 % | | | cal |
| Corner error before trim (code 16) | reported | +0.06 % | -21.3 % | +31.6 % | cal |
| Latched code | | 16 | 5 | 31 | cal |
| Code latched after reset release | 10 us | 4.99 us | 6.02 us | 4.05 us | cal |
| Power after calibration | 4.5 mW at tt | 2.74 mW | 2.60 mW | 2.88 mW | cal |
| THD, 0.8 Vpp differential, 100 kHz, worst of codes 0, 16, 31 | -55 dBc | -108.6 dBc | -111.1 dBc | -103.9 dBc | thd |
| Output noise, 1 kHz to 1 MHz, worst of codes 0, 16, 31 | 200 uVrms | 100.2 uVrms | 89.7 uVrms | 105.2 uVrms | noise |
| Phase margin, differential, worst op-amp at codes 0 and 31 | 55 deg | 77.6 deg | 89.1 deg | 64.0 deg | stb |
| Phase margin, common mode, worst op-amp at codes 0 and 31 | 45 deg | 57.3 deg | 63.9 deg | 52.7 deg | stb |
| Output common mode from vcm after a start with every op-amp output at vdd (project's own row) | 50 mV | 6.5 mV | 15.6 mV | 7.8 mV | cal |
| Engine testbench failures | 0 | 0 | | | logic |

The typical corner is the calibration point: the engine's constants were set from the tt run of the cal bench, so
its small error there is by construction. The mismatch figures come from the `signoff run` of CI. The model, flow
and layout rows are still open, and `signoff/pending` lists them. The poly resistor model of the kit has its
voltage coefficient commented out, so the THD figures contain no resistor nonlinearity, and ngspice's devices are
silent in transient, so the noise figure is the .noise result of the filter with the engine held at a fixed code.

The op-amp uses the kit's low-threshold transistors for its input pair, bias and second stage, because a standard
PMOS pair at a 0.6 V common mode has no headroom at ss, 1.7 V and -40 C. The design notes give the reasons for this
and the other departures from the plan.

## Calibration

The engine counts clock cycles from the opening of the replica's reset switches to the edge that sees the
comparator's decision through its synchroniser. It forms e = 100 (N_nom - N0) / (N - N0) - 100 in 1/16 % steps and
latches code = round(C_mid (100 + e) / 100) - 36, clamped to 0 to 31. Counts below 64 or above 250, a comparator
already high at the end of the settle time, and no decision within 255 cycles set err and keep code 16.

The three constants in `rtl/cal_pkg.sv` were set once from the cal bench at tt and are never changed per corner.
K = N_nom - N0 is the replica's trip time at tt in cycles (124.89, from the crossing of the comparator inputs). N0
is the engine's fixed latency of two edges, the 0.08 cycle delay from the clock edge to the opening of the reset
switches, the comparator's lag of about 1.1 cycles, and half a cycle for the mean quantisation. C_mid is the number
of capacitor units that puts the corner at 1.00 MHz at tt (52.03, from the AC of codes 14 and 16).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| vref | input | 1.20 V bench reference, about 24 uA load |
| ibias | input | 10 uA bench current into the bias diode |
| clk | input | 32 MHz clock |
| rst_n | input | active low; calibration starts when it is released |
| inp, inn | input | differential input, common mode 0.6 V |
| outp, outn | output | differential output, common mode at vcm, 0.8 Vpp differential full scale |
| vcm | output | 0.6 V from the drive ladder, about 30 kOhm source, for gates only |
| code[4:0] | output | latched capacitor code, 16 out of reset |
| done | output | asserted when calibration has ended, with or without err |
| err | output | asserted when the count was invalid; the code then stays 16 |

The engine (`rtl/cal_engine.sv`) drives the analog top (`spice/biquad.sp`) through code[4:0], cal_en and int_rst,
and reads cmp. In the benches it runs in ngspice through d_cosim on Icarus.

## Use

    make cal     # calibration at tt on transistors: prints count, code and corner error
    make test    # pytest, signoff run on every configuration in signoff/, and the open items

Both need the machine's EDA tools on the PATH: ngspice with XSPICE d_cosim, Icarus Verilog, Yosys, and `signoff`,
the project's sign-off command. The sky130A kit is read from `$PDK_ROOT`. Python 3.11 with numpy, scipy, pytest and
matplotlib runs the analysis scripts and tests; `.ci/run` installs the Python packages from PyPI.

`signoff` judges every row of the specification at every corner, and its last line is the verdict. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI
prints.

## Layout of the sources

| Folder | Contents |
|---|---|
| spice | opamp, rc_array, comparator and bias cells, and the replica and biquad levels above them |
| rtl | calibration engine and its design constants |
| tb | engine testbench for Icarus |
| benches | ngspice decks (thd, noise, stb and block benches) and the engine's co-simulation wrapper |
| biquad | Python: the cal bench, raw-file reader, THD and loop-gain analysis, calibration model |
| tests | pytest tests, and planted faults in tests/faults |
| signoff | sign-off configuration, the project's copy of the locked limits, and the open items |
| doc | design review findings and design notes |

## CI

`.ci/run` installs what it needs, builds the engine from source and runs `make test`, and prints its wall time at
the end. A whole run on a clean clone took 732 s on 8 cores, of which `signoff run` took 721 s, with one other
whole-circuit simulation running beside it. The cal bench is
the longest part: 13 whole-circuit transients of about 6 minutes each.
