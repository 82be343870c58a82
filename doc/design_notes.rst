Design notes
============

Each entry records a design choice that departs from the plan, or a failure met during design with its cause and
fix. Figures come from simulations of the bench named in the entry, run with ``signoff sim`` at the corner named,
on the schematic unless the entry names the extracted array.

Common mode and transistor types
--------------------------------

Every transistor is an nfet_01v8 or a pfet_01v8. The kit's pfet_01v8 needs 1.0 to 1.2 V of source-gate voltage at
ss, -40 C, so a PMOS input pair has no room for a tail at any useful common mode on 1.7 V. The op-amp and the
comparator's preamplifier therefore take NMOS pairs, and vcm is 0.8 V (2/3 of vref), where an nfet_01v8 pair at
ss_cold leaves about 0.13 V for its tail. vcm = 0.9 V would give the tail more room, but every switch on the virtual
ground would then need an isolated p-well tied to its plate-side node in the drawn array. At 0.8 V every body stays
at vss. A 60 um NMOS switch at 0.8 V measured 263 Ohm at ss_cold, 53 Ohm at tt and 34 Ohm at ff_hot, in a
one-off operating-point deck on the kit's models that is not kept in the project, so NMOS switches alone carry the
banks and the replica.

The ladders are retapped around the new vcm in the ratio 1:3:3:5 of vref: vtp 1.1 V, vcm 0.8 V, vtn 0.5 V, and the
same taps at half the impedance for vtp2 and vtn2. The ramp and the threshold are both 0.6 V, as in the first
circuit, so the trip time stays near R_rep C_rep.

Departures from the plan
------------------------

Replica drive opened during reset
   The drive switches close only while cal_en is high and int_rst is low (a NOR of the replica's power-down and the
   reset gate). The reset switch then carries no drive current, so its on-resistance gives the ramp no head start
   at any corner, and the reset switch only has to empty C_rep within the settle time (4 um, about 4 kOhm at
   ss_cold). The drive switches sit at the virtual-ground end and are 40 um NMOS, 0.4 kOhm at ss_cold, below 0.1 %
   of R_rep.

Phase lead for Q
   Two capacitor units across each second-integrator input resistor give a lead of Cz / C(k) at f0. With one unit,
   and an earlier cut of the op-amp, the q bench at tt gave Q +1.87 %, +1.11 % and +0.76 % from 0.707 at codes 0,
   16 and 31. With two units and the present op-amp, every code and corner of the q row in CI lies within -0.87 %
   and +0.97 %.

Comparator preamplifier with resistor loads
   PMOS diode loads put the preamplifier's outputs at 0.26 V (ss_cold) to 0.46 V (ff_hot), where the pair ran in
   triode. res_high_po loads at eight times the tail resistor put the outputs at 1.04 to 1.14 V with a gain of 15.5 to
   16.3 at every corner, and NMOS cascodes keep the latch's kick off the pair's drains. At that output level the
   StrongARM takes NMOS inputs, because a PMOS input would see about 0.56 V of source-gate voltage at ss_cold.

Bench settings
--------------

Time step of the cal bench
   ngspice takes the transient step as its largest internal step too. The cal bench ran once with 0.1 ns and once
   with 0.5 ns at tt, ss_cold and ff_hot (``python3 -m biquad.cal --step``). Count, code, trip time (within 0.0001
   cycle), latch time, power, start-up figure and calibrated corner were the same at every corner, and a run took
   2 min 46 s instead of 5 min 12 s at tt. The bench uses 0.5 ns.

Solver on the extracted array
   With the extracted array the cal bench took about 17 minutes at tt with ngspice's default solver. With KLU it
   took 7.5 minutes, with the same count, trip time, code, offset and calibrated corner (-0.227 %). The thd, q and
   stb benches at tt gave the figures of CI to the last printed digit with KLU, in 4 minutes for the three. The
   noise bench and the op-amp bench keep the default solver, because KLU breaks .noise.

Memory of the benches
   Every bench deck names the vectors that it reads in a ``save`` line, and the model bench's 32 AC sweeps and the
   stb bench's loop-gain runs free each analysis (``destroy all``) once it is written. Before this, the model bench
   kept every node of all 32 sweeps: on the merged netlists its run at tt held 1.71 GB (it held about 3.2 GB on the
   finger-by-finger op-amp). The largest resident set of each bench's run at tt (GNU time's maximum, ``signoff sim
   CONFIG BENCH --corner tt --samples 0 -j1``, on the merged netlists, each run beside up to seven others):

   =================== ============ ========== =====================
   Configuration       Bench        Peak, MB   Wall time, min:s
   =================== ============ ========== =====================
   biquad.toml         cal          259        5:58 and 3:13
   biquad.toml         model        247        2:28 (1:48 before)
   biquad.toml         thd          244        6:34
   biquad.toml         q            244        0:15
   biquad.toml         stb          243        3:55
   biquad.toml         noise        242        0:37
   biquad.toml         comparator   247        0:58
   biquad.toml         opamp        121        0:08
   biquad.toml         bias         105        0:01
   biquad.toml         flow         634        3:32
   rc_array.toml       bank         145        0:23
   opamp.toml          opamp        121        0:10
   =================== ============ ========== =====================

   Every run stays under 1 GB, so CI's eight parallel runs need about 2 GB. The op-amp bench on the
   finger-by-finger netlist held 818 MB (Merged netlist). The model bench gave the same row (0.3194 %) before and
   after.

Failures and fixes
------------------

Op-amp operating point
   The start-up devices remove the stuck-low state but put a fold into ngspice's source stepping, and with small
   devices the operating point fell back to a transient solve, which moved the idle current by about 1 %. Start-up
   devices of w/l 7 or more (w=14, l=1) converged directly in every bench.

Op-amp common-mode margin
   The first CMFB amplifier left 19 degrees of common-mode margin, from a pole of its mirror node near 14 MHz under a
   12 MHz crossover. Twice the CMFB current and a degeneration resistor between split tails give 54 to 60 degrees in
   the op-amp bench.

Op-amp output common mode
   The weak-inversion tail runs at about 90 % of its nominal current, so the fixed and CMFB load shares left the
   output common mode 15 to 40 mV from vcm. The load ratio is set for the real tail current, which leaves 3 mV.

Op-amp nulling resistor at ss_cold
   With a 1.34 kOhm nulling resistor the zero flattened the loop gain above 50 MHz at ss_cold, and in the filter the
   replica in reset kept under 30 degrees of margin. The resistor is 1.0 kOhm and the second-stage PMOS is shortened
   to 0.35 um to hold the margin at ff_hot.

Stability bench at ss_cold
   At ss_cold the stb bench's operating points ended in ngspice's transient fallback after gmin and source stepping
   failed. The margins agreed with the converged runs, but a transient operating point can leave a latch half-way.
   Node sets of 0.8 V on the outputs and virtual grounds and 0.7 V on each op-amp's first-stage outputs give a direct
   operating point at every corner. The thd, noise and q benches carry the same node sets.

Comparator kickback
   Without cascodes the latch pulled the preamplifier's outputs down by 66 mV, and the pair's gate-drain capacitance
   carried this to the summing nodes (1.27 mV differential, 25 ns to settle). Cascodes, and a cascode gate
   decoupled to cal_en, leave 0.03 to 0.05 mV differential, which never leaves the 0.05 mV settling band.

Comparator offset from the SR latch
   The NAND SR latch loaded xa and xb differently with its state, which gave 0.40 mV of offset in the nominal cell.
   Equal inverters on xa and xb now drive a NOR latch, and the nominal offset is below 0.001 mV.

Comparator idle current
   With only the tail switch open, the tail crept up through the cascode path and the idle current fell as 1 / t
   (134 nA at tt in the bench's window). At ff_hot PMOS leakage of the clock inverter added about 125 nA. The cascode
   gate is pulled to vss with cal_en low and the idle PMOS devices are narrow, which leaves 2.1 nA at tt and 19 nA at
   ff_hot.

Comparator enable
   With the tail switch removed, the tail fell to vss while idle, and at enable the pair's channel charge lifted the
   summing nodes by 190 mV, so the comparator tripped before the ramp at tt. The switch stays, and the cascode gate's
   capacitor to cal_en lifts it at once, where the 1 uA feed alone took 100 ns.

Comparator bench idle window
   The ramp transient of the comparator bench ended at 1050 ns while the idle window ran to 1125 ns, so the idle
   average covered 5.6 clock periods and kept part of the clock feedthrough. The transient now runs to 1130 ns.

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

vcm dip after calibration
   In the fixed-seed mismatch run, pass 2 of the cal bench found output offsets 10 to 120 uV away from pass 1's,
   which fails the 10 uV check that both passes saw one circuit. At power-down the replica op-amp pulls its outputs
   to vss, C_rep carries the step to its inputs, and R_rep then drew current from the drive ladder: vcm fell by
   47 mV and took more than 10 us to return, so pass 1 ended on a moving common mode. A tighter reltol (1e-5)
   gave the same offset, which ruled out the simulator's tolerance. The replica's drive switches now open after
   calibration (and, in the present circuit, during reset too). Their on-resistance is part of R_rep and is
   calibrated out with it.

Drawn RC array
--------------

rc_array is drawn by layout/rc_array.py as three blocks side by side over a strip of met4 rails, one rail for each
net that leaves a block. The resistor block holds the 742 res_high_po units in 11 rows of 68 inside a ring of
shorted dummies. Each filter resistor is split into two halves placed point-symmetric about the array centre, with
the odd unit of a 17-unit resistor in the centre row, and each replica string runs through both halves of the
array. The capacitor block holds the 528 MIM units in 24 rows of 22 inside a ring of dummies. Every capacitor and
every bank bit above bit 0 has its centroid at the array centre, and the four bit-0 units take the four centre
places. The switch row (bank switches and shunts, replica switches, inverters and the NOR) hangs mirrored under the
rail strip, below the capacitor block. Each row of units is wired by met2 and met4 tracks into met3 buses in a side
channel. Magic extracts the kit's res_high_po_1p41 at w = 1.41 um and l = 9.01 um, and the MIM unit at 6.075 um
square, as in the schematic.

Magic's coupling across the MIM plates
   A met4 track over a capacitor row couples about 1.3 fF to the bottom plate of every unit that it crosses,
   capm between them notwithstanding. With the banks mixed within rows, a bit track picked up the other banks'
   outputs in proportion to the row, not to the bit. Each bank bit now shares its rows only with replica units,
   so a bit track reaches the bank's output through its own units and their mirror images alone.

Bank bit rail beside an output rail
   The first assembly put the c2p_b4 rail on the track next to the y2p rail for 150 um of the strip. The 14 fF
   between them added 0.2 of a unit to bit 4, and the bank bench gave 0.19 LSB at the step from code 15 to 16 at
   ff_hot. The bit rails now lie below a vss rail that spans the whole strip, and the worst step error fell to
   0.011 to 0.016 LSB at the three corners.

Q after extraction
   With the drawn array the wiring adds 280 to 370 fF to each summing node of the filter, of which 98 fF lies
   between v1n and v1p and 115 fF between v2n and v2p, in the capacitor block's channels and the rail strip. The
   op-amps' lag rose with it, and the q bench gave Q errors up to +2.48 % at ff_hot, code 0, against +0.97 % on the schematic. A
   third unit in each lead capacitor Cz brought the range to -1.85 to +0.38 % over the three corners (an ideal
   77.5 fF across each R2, added beside the extracted array in a copy of the sources, first gave -1.56 to
   +0.12 %). The threshold taps' decoupling gave up one unit
   each (15 units, 1.16 pF) to keep the array at 528 units.

Calibration constants after extraction
   With the engine's constants from the schematic run, the cal bench on the extracted array at tt latched code 15
   and landed at -2.15 %, against -1.12 % on the schematic. The wiring adds about 1 % to the filter's capacitance
   (untrimmed corner -4.11 % against -3.01 % at code 16), and the replica's summing nodes balanced after 123.61
   cycles instead of 125.61. The constants were set again, once, from that run and the q bench's AC at codes 13 to
   17 at tt: KNOM_16 = 1978 and C_MID_16 = 798, with N0_16 = 41 unchanged.

Replica plates floating after power-down
   On the extracted array the cal bench at ff_hot failed its check that both passes saw one circuit. Pass 1 ended
   with 12.83 uV of output offset against 0.00 uV in pass 2, still falling slowly 5 us after calibration. After
   power-down the replica's reset and drive switches were both open, so the top plates of C_rep floated and drifted,
   and the drawn array couples them unequally to the two halves of the filter (v3p to y1p 16.7 fF, to y1n 8.4 fF).
   The replica's reset is now held while it is powered down (rst is int_rst or pd3, from a NOR and an inverter), so
   every plate of C_rep sits at a driven node after calibration. The same bench at ff_hot then passed, at +0.86 %.

Contact pads in the switch row's channel
   The switch row's met2 tracks lie 0.5 um apart. A via1 pad on one track and a via2 pad on the next came within
   0.13 um, below the 0.14 um of met2.2, and Magic also asked 0.085 um of met2 around via2 in one direction
   (via2.4a). Each cut now draws its own pads at the kit's enclosures, so a via1 keeps a 0.32 um met2 pad.

Bottom-plate via beside capm
   Magic grows via2 by 0.04 um before it checks its 0.1 um from capm (capm.8), and the first via2 on each bottom
   plate's tab sat 0.1 um from capm. It now sits 0.14 um clear, which widens the tab and the column pitch to
   7.82 um.

Resistor channel pads
   Two tracks of one net in neighbouring slots of the resistor channel put their via2 pads 0.05 um apart (met2.2 in
   both decks). The channel fills met2 between pads of one net that lie less than 0.8 um apart.

Drawn op-amp
------------

The op-amp is one cell of 181.9 by 159.1 um (0.0290 mm2, ``opamp.area_um2`` of ``signoff run signoff/opamp.toml``),
drawn by its own script from the same primitives as the array. The MIM block (23 Miller units and 5 sense-bypass
units a side, the sides interleaved in point-mirrored pairs, inside a vss dummy ring) and the res_high_po block sit
above a strip of met4 rails that carries every port label, and the transistors hang below the rails. The input pair
and its start-up pair are a two-dimensional common centroid with dummies, the tail, CMFB tails and bias diode share
one interdigitated row with the diode in the middle, and the second stage is drawn as two halves mirrored about the
cell's vertical axis. The area is about 45 % above the plan's 0.02 mm2. Before the mirror families were drawn from
one unit finger the cell was 151 by 154 um (0.0232 mm2, 16 % above the plan, mostly in the MIM block's dummy ring
and the rail strip); that redraw put the pb and cmp families' 2 um fingers in two blocks of their own and the output
sinks in 28 fingers of 4 um instead of 22 of 5 um (Mirrors from one unit finger, below).

Latch-up spacing in tall rows
   Magic's LU.2 rule flagged 102 places where n-diffusion lay more than 15 um from a substrate tap: the taps ran on
   one side of the rows only, and the input pair's fingers were 25 um and the tail's 20 um tall. A second li-only
   tap now runs under the gates of every row with fingers taller than 13.5 um, and the input pair was redrawn with
   12.5 um fingers.

Gate contacts of the long PMOS
   In the L = 2 um PMOS rows the gate contact of each finger sat 0.19 um from the p-diffusion, where the kit asks
   0.235 um (licon.9 and psdm.5a in Magic, 66 places). The contact now sits 0.32 um below the diffusion.

Resistor block implant
   The resistor block's psdm stopped 0.345 um short of its substrate tap's psdm, under the 0.38 um of psdm.1 in
   KLayout's deck. One psdm now covers both.

Capacitor centroids
   A checkerboard of the two sides left each side's centroid off the block's centre, which the layout test caught.
   The sides are now placed in point-mirrored pairs, with one mixed pair near the centre for each side's odd unit.
   With an odd count and no centre site an exact common centroid cannot be drawn, and each side's centroid stays
   0.065 of a unit pitch (Miller) and 0.1 (sense bypass) from the centre.

Mirrors from one unit finger
   The op-amp's mirror families were first drawn with unequal finger widths: the ns diode one 4 um finger against
   22 fingers of 5 um in the output sinks, the pb diode and its 10 uA copies 4 um fingers against 2 um in the fixed
   loads, the cmp diode 8 um against 9 um in the CMFB shares. The kit picks a model's size bin by a device's whole
   width and scales the threshold's corner shift by it, so these ratios were off at tt and moved with the corner,
   and the schematic, one wide device each, simulated another circuit: the op-amp bench at ss_cold gave 0.873 mA
   and 0.798 V of output common mode on the schematic against 0.774 mA and 0.787 V on the extracted cell, and a
   start-up error of -2.8 against -16.3 mV. Each family is now drawn from one unit finger: the ns sinks are 28
   fingers of 4 um beside the one 4 um diode, the pb family 2 um fingers (8 in the diode, 8 in each 10 uA copy, 4 in
   each fixed load) and the cmp family 2 um fingers (16 in the diode, 18 in each CMFB share), each family in a block
   of its own. spice/opamp.sp and the switches of spice/rc_array.sp give every device one finger's w and l with m
   and mult the drawn count; LVS and signoff take m and mult, so no device is written as repeated instances. The
   op-amp bench (``signoff sim signoff/opamp.toml opamp --samples 0``, schematic with ``--schematic`` against the
   merged extracted cell):

   ======== ================ ================ ================== ================== ==================
   Corner   Supply, mA       Output cm, V     pm_dm, degrees     pm_cm, degrees     Start-up, mV
            sch., extracted  sch., extracted  sch., extracted    sch., extracted    sch., extracted
   ======== ================ ================ ================== ================== ==================
   tt       0.76381, 0.76381 0.79931, 0.79926 69.41, 64.39       58.43, 58.57       -0.787, -0.843
   ss_cold  0.7512, 0.75118  0.7978, 0.79767  75.95, 68.41       59.31, 58.76       -2.715, -2.912
   ff_hot   0.77271, 0.77272 0.80079, 0.80084 63.65, 59.54       54.04, 54.41       0.863, 0.921
   ======== ================ ================ ================== ================== ==================

   Current now agrees within 0.01 % and the output common mode within 0.13 mV at the three corners, against the
   issue's 2 % and 3 mV. The margins are not set by the mirrors: the schematic carries no wiring capacitance, and
   its differential margin lies 4 to 7.5 degrees above the extracted cell's (unity-gain frequency 52.3 against 50.4
   MHz at tt). The bench's supply current at tt moved from 0.779 mA on the old layout to 0.764 mA, and the
   schematic's from 0.823 mA, since the 28 sinks of 4 um carry less than the old 22 of 5 um did against a 4 um
   diode.

   The filter's figures in CI (the clean-clone run on commit 83d7f19 against the one on commit 3fc35c3, both on the
   extracted op-amp and array) moved with the redraw. The start-up row, the output common mode's largest distance
   from vcm after a start with every output at vss, went from 12.2, 16.3 and 9.2 mV at tt, ss_cold and ff_hot to
   0.84, 2.91 and 0.92 mV: it is the op-amp's settled output common mode, which the mirrors' wrong ratios had put
   13 mV below vcm at ss_cold (0.787 V in the op-amp bench, now 0.798 V). The analog power at tt went from 2.86 to
   2.80 mW with the op-amps' lower current. The larger cell's wiring (2.13 against 1.88 pF) and the lower current
   lowered the in-place margins: the worst differential margin from 69.8, 75.8 and 59.4 to 68.1, 73.2 and 58.1
   degrees, the common-mode one from 60.1, 60.2 and 56.4 to 59.6, 60.5 and 55.7 degrees, and Q moved with the
   loop bandwidth by up to 0.06 % (ss_cold, code 0: -1.71 to -1.77 %). The calibrated corner at ss_cold went from
   +0.44 to +0.41 %, the noise by at most 0.4 uVrms, THD by at most 0.5 dB and the model's error by at most
   0.03 %; at tt the count and code did not move, and the corner only in its third decimal (-0.158 to -0.165 %).

   The op-amp's offset at tt was first given as a sigma of 0.58 mV on the extracted cell against 0.21 mV on the
   schematic, each over 10 seeds. Over 120 fixed seeds (a copy of opamp.toml with a row on ``opamp.offset_mv`` at
   samples = 120) the schematic written finger for finger gives 0.451 mV and the merged extracted cell 0.514 mV,
   with standard errors of 0.029 and 0.033 mV (sigma over the root of 2(n - 1)); the finger-by-finger netlist gives
   0.529 mV (Merged netlist). The old schematic, one wide device each, gave 0.405 mV over 30 seeds and 0.207 mV over
   its first 10, the figure of the first record: 0.21 mV was a low draw of 10 seeds, whose standard error is about
   a quarter of the sigma. What remains between schematic and extracted cell, 0.063 mV, is 1.4 standard errors of
   the difference; both draw each mirror once with the kit's mismatch divided by the root of the finger count, and
   the draws are not paired (the two netlists list their devices differently), so this count of seeds does not
   separate a cause from the sampling.

Merged netlist
   Magic writes one transistor a finger, so the extracted op-amp held 329 fingers where the schematic holds 36
   devices, and every filter bench on it ran about four times as long as on the schematic. layout/merge.py reads
   the netlist that ``signoff extract`` writes and merges the fingers that share all four nets (drain and source as
   an unordered pair, with the areas and perimeters of a finger listed the other way swapped), the model, the
   length and the finger width into one device: one finger's w and l, m and mult the finger count, and the
   fingers' mean areas and perimeters. Fingers that differ in any of these stay apart, and capacitors, resistors and
   cards pass unchanged; a line that it cannot read stops it with an error. The Makefile's rule for
   build/gds/CELL.gds writes the finger-by-finger netlist (build/fingers) and the merged one (build/merged) in the
   same step, so every planted layout fault's build remakes both. opamp.toml and rc_array.toml simulate the merged
   netlist through the cell's ``extracted`` key and biquad.toml through the cell's ``netlist`` key; lvs runs on the
   GDS as before. The op-amp goes from 329 fingers to 40 devices (the schematic's 36 and four sets of dummies with
   every terminal on a rail) and the array's transistors from 134 to 76 (its resistors and capacitors stay one unit
   each). ``make merge-check``, part of ``make test``, runs the op-amp bench
   at ss_cold on both netlists and fails on a figure more than 0.1 % apart (angles 0.1 degree, a leakage below
   1 uA 1 nA, an offset that is numerically zero 1 uV); at tt a merge written with nf instead of m and mult would
   pass, at ss_cold it does not. tests/test_merge.py checks the script on small hand-written netlists and on the
   extracted op-amp.

   The op-amp bench (``signoff sim signoff/opamp.toml opamp --samples 0 -j1``, the finger-by-finger netlist with
   ``-D extracted=build/fingers/{cell}.spice``), four runs side by side: at tt and at ss_cold every printed figure
   is the same on both netlists (tt: 0.76381 mA, 0.79926 V, 64.388 and 58.566 degrees, 74.132 dB; ss_cold: 0.75118
   mA, 0.79767 V, 68.414 and 58.764 degrees) except the power-down leakage at ss_cold (0.25475 against 0.25465 nA)
   and the start-up error at tt (-0.84257 against -0.84255 mV). A run took 7.1 s merged against 31.7 s on the
   fingers at tt and 6.9 against 30.0 s at ss_cold, and its largest process held 121 MB against 818 MB.

   The cal bench at tt (``signoff sim signoff/biquad.toml cal --corner tt --samples 0 -j1``, the finger-by-finger
   run from a copy of biquad.toml with build/fingers in the cells' ``netlist`` keys), both runs side by side beside
   four other runs: count 126, trip time 123.628 cycles, code 14, latch at 4.89364 us, 2.80365 mW and a corner of
   -0.1649 % on both; the replica's start against the clock edge 0.08174 against 0.08184 cycle. The merged run took
   3 min 13 s and held 259 MB, the finger-by-finger run 17 min 51 s and 987 MB.

   The op-amp's offset over 120 fixed seeds at tt (a copy of opamp.toml with a row on ``opamp.offset_mv`` at
   samples = 120, ``signoff sim ... opamp --corner tt``) had a sigma of 0.514 mV merged and 0.529 mV on the fingers,
   with standard errors of 0.033 and 0.034 mV (sigma over the root of 2(n - 1)), so they lie 0.3 standard errors of
   their difference apart; the means were 0.076 and 0.002 mV. The draws are not the same on the two netlists: the
   merged device draws once with the kit's mismatch divided by the root of mult, each finger draws on its own, so
   only the spreads can be compared. The 120 runs took 6 min 18 s merged at -j2 and 23 min 44 s on the fingers at
   -j3, each beside other runs.

   With every bench on the merged netlists, ``make cal`` took 180 s on a fresh clone of commit 3cdea1a on the idle
   machine (package install and build included), and the whole of CI 1125 s on a clean clone of commit 83d7f19
   (biquad.toml's rows 873 s of it) and 1138 s on one of commit 7ce1f3d, against 4752 s for CI on commit 3fc35c3 on the finger-by-finger op-amp.

Filter on the extracted op-amp
   With the op-amp drawn, the q and stb benches (``signoff sim signoff/biquad.toml q stb`` at tt, ss_cold and
   ff_hot) gave Q from -1.71 % (ss_cold, code 0) to +0.56 % (ff_hot, code 0), against -1.85 to +0.38 % with the
   schematic op-amp, and the smallest in-place margins were 59.4 degrees differential and 56.4 degrees common mode
   (ff_hot). The q row's 2 % holds. The plan's budget of 1.5 % for Q is missed at ss_cold, code 0, by 0.21 %, and its
   60 degrees of differential margin at ff_hot by 0.6 degrees. The lead was not retuned: one capacitor unit of Cz
   moves Q by about 2 %, so two units would put ff_hot near +2.7 %, and the spread over the corners (2.3 %) comes
   from the op-amps' crossover, which a lead that follows the code cannot track. The cal bench at tt counted 126
   and latched code 14 at -0.16 %, as with the schematic op-amp, so the engine's constants were kept. The extracted
   op-amp carried 249 transistor fingers against 44 devices in the schematic, and one cal run at tt took about 31
   minutes instead of 8. The figures of this paragraph are from the first layout. On the merged netlist of the
   redrawn op-amp (Merged netlist) one cal run at tt takes 3 to 6 minutes beside other runs.

Records beside CI
   The records on the extracted op-amp were first run at low priority beside a whole CI run. The cal transients of
   ``make crossings`` got too little of the machine and ran into their 90-minute time-out at every crossing, and the
   thd runs of ``make spectra`` into their 30 minutes. The model benches of ``make yield`` and of CI (about 3.2 GB
   each for the filter deck at 32 codes) then took the machine past its 23 GB, and the kernel killed CI's model run
   in the bank_bits_swapped fault and its bank run at ff_hot, which failed that CI run. CI was run again alone, and
   the records on the extracted op-amp wait for a run of their own, after the cal transient is made faster.
   With the faster transient (below) they were run alone: ``make spectra`` and ``make yield`` beside the three
   cal runs that checked the step, then ``make crossings`` and ``make mismatch`` together, about two hours and ten
   minutes for the 40 cal runs.

Calibrated corner over the seeds at ss_cold
   In ``make mismatch`` on the extracted op-amp, sample 5 at ss_cold counted 158 where the nominal run counts 159,
   and latched code 4 at -2.04 %, within the specification's 4 % but outside the plan's 1.5 %. At the bottom of the
   bank one code moves the corner by about 2.5 %, and the nominal count lies next to the quotient threshold between
   codes 3 and 4, so any draw that moves the count by one crosses it. Which draw does so in sample 5 was not
   separated. The yield record gave the op-amp's offset a sigma of 0.58 mV on the extracted cell against 0.21 mV on
   the schematic, each over 10 seeds, whose standard error is about a quarter of the figure; over more seeds the two
   lie within about 0.1 mV of each other (Mirrors from one unit finger). No change was made: the engine's constants stay as set from tt, and the yield record gives
   96.1 % of the draws within 2 % at ss_cold.

Cal transient's time step
   On the extracted op-amp one cal run took about 31 minutes, 53,863 time points for 11 us. Two settings made most
   of them: ngspice cuts the truncation-error tolerance trtol from 7 to 1 for the whole circuit once the engine's
   XSPICE bridges are in, so the comparator's regeneration at every clock edge took about 50 steps of 10 ps, and
   the 0.5 ns transient step also capped every step between edges. The pass-1 deck of CI's tt run, cut at 3 us and
   run three ways side by side, took 660 s as it was, 442 s with ``set xtrtol=7`` and 591 s with a 2 ns step. The
   cal bench then kept trtol at 7 in pass 1 and took a 2 ns step, with the same count, code, power and corner at tt,
   ss_cold and ff_hot and trip times within 0.001 cycle.

   On the merged netlist pass 1 at tt holds 24,433 time points. About 36 fall on each clock edge, 25 of them within
   its 1 ns ramp, where the comparator regenerates and the engine's bridges take their events, and the rest are
   2 ns steps between edges: about 2,900 points a microsecond while the clock runs, and 1,260 after done, when only
   the clock's own edges remain. The supply ramp and the wait before the reset's release take 5,022 points, and the
   window after done 5,176. The window after done stays, because the power figure is read from 1 us after done and
   pass 1's output offset needs about 2 us to come within 10 uV of pass 2's. The bench now releases rst_n at 1.5 us
   (0.5 us after the ramp) instead of 2 us, stops at 10.5 us instead of 11 us, so a latch time of up to 7.5 us can
   still be read, and takes a 4 ns step between edges. ``signoff sim signoff/biquad.toml cal --samples 0`` on the
   merged netlists of the drawn op-amp and array, before and after, run side by side:

   ======== ============== ============== ======= ====== ============ ============== ==============
   Corner   Trip, cycles   Trip, cycles   Count   Code   Power, mW    Corner error   Wall time
            before         after                                                     before, after
   ======== ============== ============== ======= ====== ============ ============== ==============
   tt       123.694        123.697        126     14     2.8575       -0.1579 %      196 s, 174 s
   ss_cold  156.501        156.510        159     3      2.6420       +0.4431 %      290 s, 263 s
   ff_hot   94.6939        94.6946        97      29     3.0538       +0.9043 %      208 s, 193 s
   ======== ============== ============== ======= ====== ============ ============== ==============

   Count, code, power, start-up figure, calibrated and untrimmed corner are unchanged to their printed digits at
   the three corners, and pass 1 now holds 21,317 points at tt. The replica's start against the clock edge moved by
   up to 0.001 cycle. The table is from the op-amp's layout before its mirror families were redrawn from one unit
   finger; on the redrawn op-amp the tt run gives a trip time of 123.63 cycles, count 126, code 14, 2.8037 mW and
   -0.1649 % (Merged netlist).

The op-amp's second pole
   The model's op-amp was fitted from its gain and phase at 1 MHz, where the lag beyond the first pole is too small
   to read, and the fit returned a second pole at 1e15 Hz at every corner. The op-amp bench now prints the in-place
   gain and phase at 4 and 10 MHz, and the fit takes one pole or zero beyond the first pole from the phase there,
   and fails when it lies outside 20 MHz to 10 GHz or when the two points disagree by more than 5 %. The bench shows
   no second pole in that range. The phase leads the first pole's by 0.5 to 1.9 degrees at 4 MHz, from the
   left-half-plane zero of the 1 kOhm nulling resistor, and the fit gives a zero at 120 MHz (ss_cold) to 420 MHz
   (ff_hot). The model's gain then lies 1.1 to 1.5 % above the bench's at 10 MHz, where the output pole begins to
   show, and 0.2 % above at 4 MHz.

Model and engine
----------------

Head start of the replica ramp
   The model's first replica term, T = C_rep V_trip / I_drive plus the comparator's offset, gave 132 counts at tt
   (extracted array) where the cal bench counts 126, and a calibrated corner of +3.66 % against -0.23 %. The drive
   resistors' own capacitance to the substrate is charged to the ladder taps while the drive switches are open, and
   empties into C_rep when they close, so the ramp starts ahead. The model bench now measures that head start on the
   array alone: a transient from the opening of the reset with the replica's summing nodes held at vcm, integrating
   the drive current beyond its steady value (161 ns at tt). The model then counts 126 and latches code 14, as the
   cal bench does. The split between the ramp and the comparator's offset is not confirmed by the transistors: the
   model puts the balance of the comparator inputs 1.7 cycles before the cal bench sees it, and the comparator
   bench's trip offset (4.2 mV at tt, about 1.9 cycles of ramp) makes up the difference.

Op-amp input admittance
   The op-amp bench's in-place integrator shows about 1.0 pF at each input at 1 MHz (0.99 to 1.07 pF over the
   corners), mostly the first stage's gate-drain capacitance multiplied by its gain. The bench now prints it, and
   the model puts it at each summing node beside the extracted array's own 0.40 to 0.55 pF.

Operating points of the model's AC
   The filter's AC at 32 codes took 6 to 12 minutes per corner, almost all of it in the operating point that each
   .ac recomputes, which needed gmin stepping at every code with the default solver. With KLU the same 32 operating
   points and sweeps take about 80 s. KLU is used only in the model bench's own decks, because it breaks .noise.

Rounding divider of the engine
   The first flow run of the engine left 3.1 ns of setup slack at the slow corner, because the rounding of the
   quotient to capacitor units, a constant division by 51,200, was synthesised as a 23-bit array divider that took
   28 ns of the period, and it made up most of the 763 cells. The rounded units rise with the quotient, so the code
   is now the count of 31 quotient thresholds that the quotient reaches, computed at elaboration. A scratch
   testbench compared the old and new code for all 4,096 quotients with no difference. The engine has 407 cells
   after synthesis, and its worst path between registers leaves 22.5 ns of slack.

Engine clock gate
   The engine's clock ran on after calibration, and OpenROAD's power report on the routed block gave 0.22 mW at
   the typical library with the state held. A latch that passes !done while clk is low, and an AND, now gate the
   engine's flops, so only the gate and the clock root toggle once done is high. With CTS free to use clkbuf_16,
   the held figure was 0.059 mW, most of it the always-running root and four delay buffers that balance the latch
   against the gated tree. With clkbuf_2 to clkbuf_8 it is 0.030 mW (0.205 mW with the gate forced open), and the
   slacks improved slightly. The first power script put case analysis on the latch's output, which made
   report_power crash in this OpenROAD (exit 139 in its activity search). The script now disables the AND's clock
   arc instead and refuses to report unless no flop is clocked with the gate held and every flop is clocked with
   it open. A first testbench case counted only rising gated edges and would have passed a gated clock stuck high,
   so the case also checks the gated clock's level while clk is high.

Engine's floorplan
   An engine with a mode input and four sets of 31 code thresholds still had 7 detailed-routing violations when the
   flow bench's 30 minutes ran out, at a core utilisation of 65 % and a placement density of 0.8. That engine was
   taken back out, and the floorplan now leaves the router room: 45 % and 0.6. On today's engine, ``signoff sim
   signoff/biquad.toml flow`` ran in 212 s of wall time (GNU time) beside seven to nine other ngspice runs on the 8
   cores (load average about 9), with setup slack 4.29 ns, hold slack 0.194 ns, no routing or KLayout DRC errors and no antenna
   nets, and the gated engine at 0.030 mW (0.205 mW with the gate open). Its largest process held 634 MB.

Unknown test in the engine testbench
   Icarus 13 returned 1 from $isunknown on a concatenation of known wires, so the reset test flagged outputs that
   were not unknown. The testbench tests for x and z with an XOR reduction instead.

First circuit
-------------

The first circuit had a 0.6 V common mode, a low-threshold PMOS op-amp pair and a PMOS comparator preamplifier. It
was replaced by the standard-transistor circuit above. These failures were met on it, and the start-up case is
mirrored in the present op-amp, which starts from its outputs at vss.

Op-amp latched at the supply
   After a supply ramp with the outputs high, both filter op-amps stayed with their outputs at vdd, because their
   PMOS pairs were cut off and the CMFB can only lower the first-stage sink current. Without a start-up path the
   op-amp bench showed this at every corner. A detector comparing the output common mode with vcm stopped acting
   a threshold above vcm at ss_cold, where the inputs still held the pair off. Two small PMOS devices on the tail,
   gated by vcm, now take the tail current when the inputs are high and lift the first-stage outputs. The cal bench
   starts once with every op-amp output at vdd (pass 0) and fails unless each output common mode settles within
   50 mV of vcm.

Comparator preamplifier tail
   A current-source tail had no headroom at ss_cold and 1.7 V, for the same reason as the op-amp pair. A plain
   switch tail gave 0.8 to 110 uA over the corners, an output common mode from 0.66 to 1.45 V and a gain of 2.3
   at ss_cold. The tail is a switch in series with a 9 kOhm res_high_po, and the diode loads have cross-coupled
   NMOS at 2/3 of their size.

Comparator kickback through the wells
   With the preamplifier pair's n-wells tied to its tail, the latch kick coupled through the drain junctions into
   the tail and onto the summing nodes (34.6 mV). The wells go to vdd, which leaves 1.9 mV at tt, mostly common
   mode.
