Design review
=============

The architecture was reviewed before design work by reviewers who had the specification and the plan only. Each
finding below names the failing case, its severity, the fix taken into the design, and the test or run that covers
it. Findings 11 and 12 come from a second reading of the plan and were checked against the first transistor-level
design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A StrongARM with two input pairs, each 0.6 V off balance at the trip, moves its threshold with the replica's
       output common mode (gm ratio 4 to 13 at ss_cold), about 1.4 % of the corner for 5 mV.
     - serious
     - One PMOS input pair compares A = (outp + vtn2) / 2 with B = (outn + vtp2) / 2 from equal unit strings, so the
       decision is a zero crossing at 0.6 V.
     - Comparator bench at the trip voltages (``comparator``, run with signoff sim, since no row uses it), and
       the cal bench at every corner.
   * - 2
     - Off-bit plates held at vcm put up to 9.6 pF on vcm's 40 kOhm source, so the CMFB loops lose most of their
       margin at code 0.
     - serious
     - Off plates are pulled to vss by a shunt NMOS. vcm carries gates only.
     - Row pm_cm at codes 0 and 31 (``stb``), with vcm at the ladder's own impedance.
   * - 3
     - A comparator already high at the first count edge gives N = 1, an overflow in the divider, and code 31 with
       done high and err low. An err path that skipped Latch left the replica on.
     - serious
     - cmp must be low at the end of Settle, a count outside 0.5 to 2 times N_nom sets err, registers are sized
       from the window, and every path ends through Latch with cal_en low.
     - Engine testbench cases for cmp high at the end of Settle, counts below and above the window, the timeout
       and a second reset (``tests/test_logic.py``).
   * - 4
     - The count stops on the first clock edge after the trip, so e = 100 N_nom / N - 100 carries a latency of 1
       to 2 cycles as a gain error, 1.3 % at ff_hot.
     - serious
     - e = 100 (N_nom - N0) / (N - N0) - 100 with N0 the fixed latency and half a cycle, taken from the typical
       bench.
     - Engine testbench codes at both window ends, the cal bench at ss_cold and ff_hot. The model's
       clock-quantisation term belongs to the model bench, which is not built yet.
   * - 5
     - A minimum-area resistor unit has 2.2 % sigma and gives 2.1 % of corner error at 3 sigma.
     - serious
     - The unit is 1.41 um by 9.01 um (about 0.55 % sigma).
     - Row corner_mismatch (10 seeds at tt).
   * - 6
     - Kickback from a two-pair comparator lifts undecoupled 30 kOhm ladder taps by 55 to 105 mV, and the count
       runs 3 % long at ss_cold.
     - serious
     - Single-pair decision, threshold taps decoupled by 1.24 pF of MIM each.
     - Comparator bench (``kick_mv``, run with signoff sim), the cal bench at ss_cold and ff_hot.
   * - 7
     - The replica op-amp's offset stays on the output after reset and also lowers the drive, so it counts twice.
     - moderate
     - Offset target 0.7 mV sigma, budget line 2 Vos / 0.6 V.
     - Op-amp bench offset with mismatch samples (``opamp``, run with signoff sim), row corner_mismatch.
   * - 8
     - ngspice evaluates d_cosim only at time zero for an operating point, so an .ac after the transient sees
       code 16 with the replica running.
     - moderate
     - Pass 2 of the cal bench replaces the engine and bridges with fixed levels on the same inverters, and fails
       unless the bank gates match the latched code and the output offset matches pass 1 within 10 uV.
     - The cal bench itself.
   * - 9
     - The plan's CI time summed to 32 minutes before the build.
     - moderate
     - signoff runs the benches in parallel on every core. The cal bench keeps its transient to 11 us.
     - The CI wall time recorded in the README.
   * - 10
     - The stretch row was written off with a full code step, the op-amp corner shift and the switch phase were
       understated.
     - moderate
     - Figures corrected in the plan's tables.
     - No test of its own. The corner rows carry the combined effect.
   * - 11
     - Both filter op-amps can latch with their outputs at vdd after a supply ramp, because their PMOS input pairs
       are cut off and the CMFB can only lower the first-stage sink current. The benches that start from an
       operating point can still find the good state.
     - serious
     - Two small PMOS devices on each op-amp's tail take the tail current while the inputs are far above vcm, and
       turn the second stage on, which pulls the outputs down.
     - The cal bench starts once at full supply with every op-amp output at vdd and fails unless each output
       common mode settles within 50 mV of vcm, and the project's own row startup holds that figure at every
       corner. The op-amp bench starts once from the same state.
   * - 12
     - A common-mode probe at the op-amp's output pin leaves the CMFB loop closed inside the cell, so pm_cm
       measures a suppressed external path and can pass a CMFB loop with 20 degrees of margin.
     - serious
     - The op-amp has separate drive and CMFB-sense pins, joined in the analog top. The stb bench breaks every
       loop between the drive pin and that joint, and fails when no unity crossing is found.
     - Rows pm_dm and pm_cm (``stb``), ``tests/test_stb.py``.
