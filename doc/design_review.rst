Design review
=============

The architecture was reviewed before design work by reviewers who had the specification and the plan only. Each
finding below names the failing case, its severity, the fix taken into the design, and the test or run that covers
it. Findings 11 to 15 come from a reading of the first transistor-level circuit against the plan, findings 16 to 18
from a review of the plan's second revision, findings 19 to 24 from a review of the signed-off circuit and of the
plan's third revision (the drawn op-amp and the octave modes), and findings 25 to 32 from a review of the drawn
op-amp and of the plan's fourth revision (lean simulation, the drawn comparator and bias, the eight-cycle mode
change). More faults were found by the circuit's own benches
and are listed after the table. The cal, thd, q, noise, stb and model benches simulate the extracted netlists of the
drawn op-amp and RC array, and a covering run on them is marked (extracted op-amp and array).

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
     - One NMOS input pair compares A = (outp + vtn2) / 2 with B = (outn + vtp2) / 2 from equal unit strings, so the
       decision is a zero crossing at vcm (0.8 V).
     - Comparator bench at the trip voltages (``comparator``, run with signoff sim, since no row uses it), and
       the cal bench at every corner.
   * - 2
     - Off-bit plates held at vcm put up to 9.6 pF on vcm's 40 kOhm source, so the CMFB loops lose most of their
       margin at code 0.
     - serious
     - Off plates are pulled to vss by a shunt NMOS. vcm carries gates only.
     - Row pm_cm at codes 0 and 31 (``stb``, extracted op-amp and array), with vcm at the ladder's own impedance.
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
     - Engine testbench codes at both window ends, the cal bench at ss_cold and ff_hot. Row model (``model``,
       extracted op-amp and array), whose count term takes the latency, the launch delay and the clock edges, and gives the
       cal bench's count at every corner. ``make yield`` draws the clock phase uniformly.
   * - 5
     - A minimum-area resistor unit has 2.2 % sigma and gives 2.1 % of corner error at 3 sigma.
     - serious
     - The unit is 1.41 um by 9.01 um (about 0.55 % sigma).
     - Row corner_mismatch (10 seeds at tt, extracted op-amp and array).
   * - 6
     - Kickback from a two-pair comparator lifts undecoupled 30 kOhm ladder taps by 55 to 105 mV, and the count
       runs 3 % long at ss_cold.
     - serious
     - Single-pair decision, threshold taps decoupled by 1.24 pF of MIM each.
     - Comparator bench (``kick_mv``, run with signoff sim), the cal bench at ss_cold and ff_hot (extracted op-amp and array).
   * - 7
     - The replica op-amp's offset stays on the output after reset and also lowers the drive, so it counts twice.
     - moderate
     - Offset target 0.7 mV sigma, budget line 2 Vos / 0.6 V.
     - Op-amp bench offset with mismatch samples (``opamp``, run with signoff sim), row corner_mismatch. The model's
       replica term counts the offset at the start and in the drive, and ``make yield`` draws it from its spread
       (``tests/test_model.py`` holds its sign and factor).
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
     - signoff runs the benches in parallel on every core. The cal bench keeps its transient to 10.5 us.
     - The CI wall time recorded in the README. The benches on the extracted netlists use ngspice's KLU solver, which
       halves the cal bench's time with the same figures.
   * - 10
     - The stretch row was written off with a full code step, the op-amp corner shift and the switch phase were
       understated.
     - moderate
     - Figures corrected in the plan's tables.
     - No test of its own. The corner rows carry the combined effect.
   * - 11
     - The op-amp's input pair, tail, bias and second stage used low-threshold devices, which the specification does
       not name. A standard PMOS pair at a 0.6 V common mode puts its tail above a 1.7 V supply at ss, -40 C.
     - serious
     - Only nfet_01v8 and pfet_01v8: an NMOS input pair at vcm = 0.8 V (2/3 of vref), NMOS bank switches sized at
       ss_cold, an NMOS comparator preamplifier, and the ladders retapped around the new vcm.
     - ``tests/test_devices.py`` fails on any other transistor type in spice/. Every row at every corner.
   * - 12
     - Q rises with the code from the integrators' finite loop bandwidth (0.745 at code 0, 0.729 at code 16 at tt in
       the first circuit), so the -3 dB point moves against f0 differently at each code.
     - serious
     - Two capacitor units across each second-integrator input resistor give a phase lead of Cz / C(k), which
       scales with f0 as the lag does.
     - Row q (``q``, extracted op-amp and array), a second-order fit of the AC response at codes 0, 16 and 31, every corner.
       ``tests/test_qfit.py`` covers the fit.
   * - 13
     - On a fresh machine ``make test`` stopped at the missing Python modules, and ``make cal`` printed nothing until
       it ended.
     - serious
     - ``make test`` installs the pinned packages of requirements.txt, ``.ci/run`` calls only ``make test``, and
       ``make cal`` follows the bench's log pass by pass.
     - CI on a clean clone with an empty HOME.
   * - 14
     - A reset released during the supply ramp starts the count on a reference that is still rising, and nothing
       flags it.
     - moderate
     - The reset condition (rst_n held low until vdd and vref are in range) is stated with the ports. One recorded
       run releases rst_n 0.2 us into the 1 us supply ramp.
     - ``make crossings`` (bench ``cal_early``), recorded in results/crossings.txt (extracted op-amp and array): count
       128 and +1.85 % at tt, against 126 and -0.16 % with the release after the ramp.
   * - 15
     - Resistors and capacitors low at -40 C give RC of about 0.72 of typical, below the 0.77 that the top code
       reaches, so the corner lands several percent high after calibration.
     - moderate
     - None within the specification, which fixes the bank's span. The crossing is run and its figure listed.
     - ``make crossings`` (corner tt_cold_rc_low), recorded in results/crossings.txt (extracted op-amp and array):
       code 31, +4.17 %, listed in the open items.
   * - 16
     - During reset the replica's drive current flows through the reset switch, whose on-resistance at 0.8 V grows
       at ss_cold, so the ramp gets a head start of several clock cycles that N0 absorbs only at tt.
     - serious
     - The drive switches open while the integrator is held in reset (a NOR of int_rst and the power-down), so the
       reset switch carries no current. The drive switches are 40 um NMOS, 0.4 kOhm at ss_cold, below 0.1 % of
       R_rep.
     - Row corner at ss_cold (``cal``, extracted op-amp and array), the 10 seeds of ``make mismatch`` at tt, ss_cold
       and ff_hot (results/mismatch.txt, extracted op-amp and array)
       and ``make crossings``. The model bench measures the ramp's head start on the array alone, from the drive
       resistors' own capacitance, and its count agrees with the cal bench at every corner (row model).
   * - 17
     - The model's corner 1 / (2 pi R C) leaves out the drop from finite loop bandwidth and reads 3 to 4 % high.
     - serious
     - The model must solve the Tow-Thomas network with each op-amp's in-place loop gain. The lead of finding 12
       holds Q.
     - Row model (``model``, extracted op-amp and array): the model's corner at all 32 codes against the filter's AC, within
       0.52 % at every corner. ``tests/test_model.py`` checks the network against its analytic response and the
       corner shift against the op-amps' bandwidth.
   * - 18
     - With vcm near 0.9 V and isolated-body switches, a p-well on the virtual ground is forward-biased by an off
       bit's plate at vss and clamps the virtual ground.
     - serious
     - Not applicable: vcm is 0.8 V and every switch body is at vss, so no isolated well is used.
     - Rows startup, corner and pm_cm, pm_dm at codes 0 and 31 (``cal``, ``stb``, extracted op-amp and array).
   * - 19
     - The lead capacitor across R2 gives a lead of Cz / C(k), which follows the code and not the RC, while the
       op-amps' lag follows their crossover. After calibration the two spreads add at ss_cold and ff_hot. At 1 MHz
       this costs -1.85 to +0.38 % of Q. In a 4 MHz mode it would cost about -5 to +1.6 % of Q, and as much of the
       corner, unseen by the replica.
     - serious
     - For the octave modes, a lead that follows C(k) (a small lead bank across each R2 segment, switched by the
       code's upper bits), sized with the model once its op-amp carries a second pole. A resistor in series with
       each integrating capacitor was rejected, because its pole near 185 MHz in each op-amp's feedback factor
       costs 17 to 23 degrees of margin.
     - Not built yet. It is built with the octave modes, and the corner and Q rows per mode will cover it. At
       1 MHz, row q at codes 0, 16 and 31 (``q``, extracted op-amp and array).
   * - 20
     - A second, faster op-amp core for the top mode doubles the filter op-amps' power to about 6 mW against
       4.5 mW, and its idle input pair leaves 0.9 pF on each summing node in every mode.
     - serious
     - No faster core. The top mode rests on the lead of finding 19 and the present op-amp.
     - Not built yet. The power figure per mode at tt will cover it when the octave modes are built. Today row
       power (``cal``) holds the 1 MHz filter.
   * - 21
     - Segment switches sized for Ron / R of 0.7 % at ss_cold put about 860 um of NMOS on each first summing node,
       about 1 pF more in the 1 MHz mode, and move Q at ff_hot, code 0 toward +1.5 to 2 %.
     - serious
     - The replica's drive switch is built from the same finger at the same gate and source voltages, so it carries
       the segment's Ron / R. The ratio can then be 1.5 to 2 % at ss_cold, three times less width. The lead and the
       engine's constants are set once the segments exist.
     - Not built yet. It is built with the octave modes, and rows pm_dm, pm_cm, q and corner in the 1 MHz mode
       with the mode rows will cover it.
   * - 22
     - With a plain 10 kOhm top mode, the loop's droop and Q put that mode's C_MID near 46 units, so ss_cold needs
       code 0 or 1 and the hot, passives-high corner clamps at code 0.
     - serious
     - Each mode's segment combination is chosen so that its C_MID lands near mid-bank after the droop, for example
       10 kOhm in parallel with 80 kOhm in the top mode.
     - Not built yet. It is built with the octave modes and covered by the mode rows at ss_cold and ff_hot and by
       the crossings per mode. ``make crossings`` now includes the hot, passives-high crossing (corner
       tt_hot_rc_high) in the 1 MHz mode, recorded on the extracted op-amp and array at code 1, -0.52 %.
   * - 23
     - The engine's clock runs on after calibration. OpenROAD's power report on the routed engine gives 0.22 mW at
       the typical library with its state held, 7 % on top of the figure of row power, which counts the analog
       supply and vref only.
     - moderate
     - The engine gates its own clock once done. The flow bench prints the engine's power after calibration, and
       the datasheet adds it to the analog figure.
     - The project's row engine_power on the flow bench's engine_power_mw (``flow``), the engine testbench's
       checks that no register moves and the gated clock stays low while done is held, the planted case
       clock_runs_after_done, and the datasheet's power line.
   * - 24
     - The model's two-pole fit of the op-amp returned a second pole at 1e15 Hz at every corner, because it read the
       lag beyond the first pole at 1 MHz, where it is too small to fit.
     - moderate
     - The pole or zero beyond the first pole comes from the op-amp bench's phase at 4 and 10 MHz, and a fit that
       runs into its bounds (20 MHz to 10 GHz) fails. The bench shows a left-half-plane zero of the nulling
       resistor there, 120 to 420 MHz over the corners, and no second pole below it.
     - Row model (``model``, extracted op-amp and array), which prints the fitted pole or zero, and
       ``tests/test_model.py``, which recovers a known second pole and a known zero and fails fits beyond the
       bounds.
   * - 25
     - The op-amp's mirror families were drawn with unequal finger widths (the ns diode one 4 um finger against 44
       fingers of 5 um), and the kit picks a model bin and scales the corner shift of the threshold by a device's
       whole width. The op-amp bench at ss_cold gave 0.873 mA and 0.798 V of output common mode on the schematic
       against 0.774 mA and 0.787 V on the extracted cell.
     - serious
     - Every mirror family is drawn from one unit finger, its ratio set by the finger count, and the schematic is
       written finger for finger (w one finger, m and mult the count, never nf).
     - The op-amp bench on the schematic and on the extracted cell at tt, ss_cold and ff_hot and the offset's sigma
       over 120 seeds at tt, recorded in the design notes (Mirrors from one unit finger). ``tests/test_layout.py``
       checks that the pb, nb, ns and cmp mirror families each have one finger width and length, in the extracted
       netlist and in the schematic.
   * - 26
     - The extracted op-amp held 249 transistor fingers against the schematic's 36 devices. One cal run at tt took
       about 31 minutes alone against 8 on the schematic op-amp.
     - serious
     - Parallel fingers of the extracted netlist are merged into one device with m and mult the count, remade from
       the GDS in the GDS's own build step, and the configurations simulate the merged netlist.
     - ``make merge-check`` in ``make test`` (the op-amp bench at ss_cold on the merged and the finger-by-finger
       netlists within 0.1 %), the layout faults caught on the merged netlist in CI's signoff run, and the records in
       the design notes (Merged netlist).
   * - 27
     - The model bench's 32 AC sweeps kept every node, about 3.2 GB a run, and CI's model run was killed for memory
       beside the records.
     - moderate
     - Every bench saves only the nodes that it reads and frees each analysis once written.
     - The peak resident memory of each bench at tt, recorded in the design notes (Memory of the benches).
   * - 28
     - Four sets of 31 code thresholds for a two-cycle mode change left 7 detailed-routing violations when the flow
       bench's 30 minutes ran out, at 65 % core utilisation and a placement density of 0.8.
     - serious
     - The mode change may take up to eight cycles, so one set of thresholds searched in steps can serve the four
       modes, and the floorplan is set to 45 % and 0.6.
     - Rows setup_slack, hold_slack and route (``flow``) on today's engine at the sparser floorplan. The mode engine
       is not built yet, so its flow has not been run.
   * - 29
     - The engine stops its clock once done is asserted, so a mode search after calibration would never run, and a
       part calibrated at 2 MHz and switched to 4 MHz would keep the 2 MHz code (about 6 % high at tt).
     - serious
     - mode[1:0] is synchronised on the free-running clock, the gate reopens while it differs from the latched mode
       until the search ends, a change during the search restarts it, and after err the code holds.
     - Not yet run. The engine testbench's mode-change cases and the mode-change run on transistors come with the
       octave modes.
   * - 30
     - THD and noise per mode in the cal bench's second pass would take each cal run from about 6 to 30 minutes or
       more, past its time-out at ss_cold.
     - serious
     - The second pass gives each mode's corner and Q only. THD, noise and the margins per mode come from their own
       benches at codes 0, 16 and 31, out of the seed runs.
     - Not yet run. The per-mode rows come with the octave modes.
   * - 31
     - The comparator's offset enters the count, and a drawn comparator at 2 mV of offset sigma would take the
       corner past 4 % at ff_hot while ten seeds at tt can still pass.
     - moderate
     - A project row on the drawn comparator alone: its trip offset's sigma over 30 fixed seeds at most 1 mV.
     - Not yet run. The row comes with the drawn comparator.
   * - 32
     - A merge by nets and length alone would turn eight 4 um fingers and one 1 um finger into nine fingers of
       3.67 um that the layout does not have, and LVS, which compares total sizes, would not see it.
     - moderate
     - The merge key holds the finger width, and drain and source are an unordered pair, with areas and perimeters
       swapped for a finger listed the other way.
     - ``tests/test_merge.py`` on hand-written and real extracted netlists, and ``make merge-check`` in ``make
       test``.

Found in simulation
-------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - After a supply ramp an op-amp can settle in a stuck state with its input pair cut off. With the NMOS pair
       the outputs and inputs sit near vss, the PMOS loads hold the first stage high and the second stage off.
     - serious
     - Small NMOS devices gated by vcm take the tail current while the inputs are below vcm and pull the first stage
       down, which turns the second stage on.
     - The cal bench starts once at full supply with every op-amp output at vss and fails unless each output common
       mode settles within 50 mV of vcm. The project's own row startup holds that figure at every corner. The op-amp
       bench starts from the same state and from the outputs at vdd.
   * - A common-mode probe at the op-amp's output pin leaves the CMFB loop closed inside the cell, so pm_cm measures
       a suppressed external path and can pass a CMFB loop with 20 degrees of margin.
     - serious
     - The op-amp has separate drive and CMFB-sense pins, joined in the analog top. The stb bench breaks every loop
       between the drive pin and that joint, and fails when no unity crossing is found.
     - Rows pm_dm and pm_cm (``stb``), ``tests/test_stb.py``.
   * - A bank-bit rail laid beside an output rail in the drawn array's rail strip adds its coupling to that bit's
       weight. The first assembly gave 0.19 LSB at the step from code 15 to 16.
     - moderate
     - The bit rails lie below a vss rail that spans the strip, away from the filter's nets.
     - Row bank_dnl (``bank`` on the extracted array alone, every corner). The planted fault
       ``tests/faults/bank_unit_unconnected.patch`` leaves one bit-4 unit unconnected and is caught by lvs.
   * - The drawn array's wiring adds 280 to 370 fF at each summing node. The op-amps' lag grows with it, and Q rose
       to +2.48 % from 0.707 at ff_hot, code 0.
     - serious
     - A third unit in each lead capacitor across R2.
     - Row q (``q``, extracted op-amp and array), every corner.
   * - After power-down both switches of the replica were open, so the plates of C_rep floated and drifted, and the
       drawn array couples them unequally to the two halves of the filter. The output offset kept moving for
       microseconds after calibration (12.8 uV at the end of the cal bench at ff_hot).
     - moderate
     - The replica's reset is held while it is powered down.
     - The cal bench's check that pass 1 and pass 2 give one output offset within 10 uV, every corner and seed
       (extracted op-amp and array).
   * - The model's replica term without the ramp's head start counted 132 at tt where the cal bench counts 126, and
       predicted a calibrated corner of +3.66 % against -0.23 %.
     - moderate
     - The model bench measures the head start that the drive resistors' own capacitance gives the ramp, by a
       transient on the array alone, and the model subtracts it.
     - Row model (``model``, extracted op-amp and array), which prints the model's count, code and calibrated corner beside the
       cal bench's figures. The planted fault ``tests/faults/bank_bits_swapped.patch`` swaps the bit numbers of the
       capacitor plan and is caught by row model (17.8 % at tt).
