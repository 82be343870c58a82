Design notes
============

Each entry records a failure met during design, its cause and the fix. Figures come from schematic simulations of
the bench named in the entry.

Departures from the plan
------------------------

Low-threshold devices in the op-amp
   A pfet_01v8 input pair with its gate at the 0.6 V common mode needs 1.0 to 1.2 V of source-gate voltage at ss,
   -40 C. Its tail then sits above the 1.7 V supply. The input pair, the tail, the bias diodes, the second-stage
   PMOS loads and the second-stage NMOS use pfet_01v8_lvt and nfet_01v8_lvt. The pair is 400 um by 2 um per side,
   because the low-threshold PMOS matches worse (10.9 mV um), and 0.7 mV of offset sigma needs about 800 um2.
   The specification names nfet_01v8 and pfet_01v8 as the transistors of the design. This departure is listed as
   open in signoff/pending until it is accepted or the common mode is moved.

Comparator with a preamplifier
   A StrongARM with its PMOS input pair straight on the 40 kOhm summing nodes kicked them by +180 mV and -350 mV
   on every clock edge, and they did not settle within a cycle. A pair large enough for 1 mV of offset sigma has
   0.6 to 1 pF of gate on each node, which is floated by the tail and drain swings. The PMOS pair now works as a
   continuous preamplifier (gain 6.6 at ss_cold, 15 at tt, 20 at ff_hot) ahead of an NMOS StrongARM and a NAND SR
   latch. The decision stays a single-pair zero crossing at 0.6 V.

Failures and fixes
------------------

Comparator preamplifier tail
   A current-source tail had no headroom at ss_cold and 1.7 V, for the same reason as the op-amp pair. A plain
   switch tail gave 0.8 to 110 uA over the corners, an output common mode from 0.66 to 1.45 V and a gain of 2.3
   at ss_cold. The tail is a switch in series with a 9 kOhm res_high_po, and the diode loads have cross-coupled
   NMOS at 2/3 of their size.

Comparator kickback through the wells
   With the preamplifier pair's n-wells tied to its tail, the latch kick coupled through the drain junctions into
   the tail and onto the summing nodes (34.6 mV). The wells go to vdd, which leaves 1.9 mV at tt, mostly common
   mode.

Op-amp latched at the supply
   After a supply ramp with the outputs high, both filter op-amps stayed with their outputs at vdd, because their
   PMOS pairs were cut off and the CMFB can only lower the first-stage sink current. Without a start-up path the
   op-amp bench showed this at every corner. A detector comparing the output common mode with vcm stopped acting
   a threshold above vcm at ss_cold, where the inputs still held the pair off. Two small PMOS devices on the tail,
   gated by vcm, now take the tail current when the inputs are high and lift the first-stage outputs. The cal bench
   starts once with every op-amp output at vdd (pass 0) and fails unless each output common mode settles within
   50 mV of vcm.

vcm dip after calibration
   In the fixed-seed mismatch run, pass 2 of the cal bench found output offsets 10 to 120 uV away from pass 1's,
   which fails the 10 uV check that both passes saw one circuit. At power-down the replica op-amp pulls its outputs
   to vss, C_rep carries the step to its inputs, and R_rep then drew current from the drive ladder: vcm fell by
   47 mV and took more than 10 us to return, so pass 1 ended on a moving common mode. A tighter reltol (1e-5)
   gave the same offset, which ruled out the simulator's tolerance. Transmission gates on cal_en now cut the
   replica's drive from vtp and vtn after calibration. Their on-resistance is part of R_rep and is calibrated out with it.

Stuck-state start with a dead supply
   A first version of the cal bench held the op-amp outputs at vdd through .ic while the supply ramped from zero.
   The outputs then forward-biased the output junctions, and ngspice stopped with a time step too small at 1 ps.
   The stuck-state start is a separate short transient at full supply, and pass 1 keeps the plain supply ramp.

Tian probe orientation
   The first loop-gain formula gave T = -0.5 on a plain inverting amplifier with a gain of 5000. It had been
   derived for a probe written from the load side to the drive side, and the bench writes it the other way. The
   formula was derived again for v(drive) - v(load) = Vt and is tested against a loop of known gain.

Loop gain of the first integrator
   Broken at the first op-amp's output, T starts at -180 degrees with a magnitude near 10^4, so a check that T is
   positive at low frequency rejected a stable filter. The filter's own resonator path through R_Q and the second
   integrator does not pass through that break, so the loop that is broken there is not the only one. The phase
   margin is taken as the angle between T and -1 at every unity crossing, and the low-frequency sign is not used.

Engine reset in co-simulation
   ngspice drives every d_cosim input to 0 before the engine waits on rst_n, so a reset held from time zero takes
   effect only at the first clock edge. The benches run the clock during reset. A release that falls on a clock
   edge is avoided by placing the release between edges.

Open against the plan's targets
-------------------------------

These figures come from the comparator bench (``signoff sim signoff/biquad.toml comparator``) on the schematic.
No row of the specification judges them, and the cal rows, which carry their effect, are met.

Summing-node settling
   The plan asks the summing nodes to settle within 5 ns. After each decision they take about 25 ns to come within
   0.05 mV, at every corner. The disturbance is mostly common mode (1.9 mV peak to peak at tt). Its differential
   part is 0.06 to 0.18 mV and settles within 0.4 ns at tt but takes 18 ns at ff_hot.

Comparator idle current
   With cal_en low the comparator draws 20 nA at tt and 240 nA at ff_hot. The cause at ff_hot has not been
   traced.
