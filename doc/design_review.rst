Design review
=============

The plan of the window comparator was reviewed once before any design work (findings R1 to R8), and a second reading
of the plan and the specification added three cases (C1 to C3). This page records each finding, the fix that the
project carries, and the test or run that covers it. A finding whose part is not built yet names its row in
signoff/pending, and stays open until that row goes.

Severity is high where the finding would let the block pass sign-off while it fails in use, and medium where it
would stop a check from running or from catching its fault.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The counter aggressor is idle at every trip point and has no path into the block, so the threshold rows
       measure no coupling.
     - high
     - The bench drives the counter between codes 31 and 32, so all six bits toggle on every falling CLK edge, and
       every window bench has 0.5 Ohm of package resistance in VDDA, VCCD and VSS. A separate loop bench checks the
       end stops.
     - not built yet: window:spec:offset_upper_corners, window:spec:ripple_shift, abelock:bench:loop
   * - R2
     - A static .noise case cannot give the input-referred noise. It reads the compare phase through a 49 MHz
       high-pass and leaves out the kT/C noise frozen when the switch opens.
     - medium
     - Two static cases (the auto-zero network over all frequencies, referred by C_sum / C_in, and the preamp with
       1 TOhm on each summing node), each sizing a trnoise source that is checked against .noise.
     - not built yet: abelock:stretch:input_noise
   * - R3
     - The latch was reset in both CLK phases and had only the non-overlap gap to regenerate, so a slow decision is
       cut off and the flag keeps its old value.
     - high
     - A latch phase after the rising edge with the preamp and capacitors held, first a fixed 200 ns from a delay
       cell and since W1 ended once both SR latches hold a decision, with a 70 ns time-out.
     - not built yet: window:spec:decision_time
   * - R4
     - Without mismatch the two halves of a comparator are alike, so cutting the offset capacitors to one eighth
       moves only common mode, and the fault is not caught on the corner rows.
     - medium
     - The fault targets offset_upper_mc, where the latch offset referred to VPK grows from about 0.65 to 1.4 mV
       sigma. The peer model shows this before the fault is listed.
     - not built yet: abelock:fault:az_cap_eighth, abelock:peer:azmodel
   * - R5
     - The supply-current row ran at 1 MHz, and a weak-inversion bias on xhigh_po carries 1.7 to 2.9 times its
       typical current at 125 C.
     - high
     - The locked row runs at 100 kHz and 3.3 V. Static current is budgeted at 6 uA at tt and 14 uA at 125 C with
       res low, and ff and fs at 125 C with res low join the crossing runs.
     - not built yet: window:spec:supply_current, abelock:study:crossings
   * - R6
     - A latch-tail fault at one twentieth of the width asks for a device the kit does not model, so ngspice stops
       and the fault check fails instead of catching it.
     - medium
     - The fault raises the tail length tenfold in the sizing script and the generator together. The primitives
       refuse any nfet_g5v0d10v5 or pfet_g5v0d10v5 under 0.42 um wide or 0.5 um long.
     - not built yet: abelock:fault:latch_tail. The size limits are tested in tests/test_layout.py.
   * - R7
     - With PD held low from power-up the wake-up count never loads, so both flags can be high while the bias
       starts and before the first auto-zero.
     - high
     - The wake-up count is held in reset by PD, by the PD up-shifter reading as stopped without VCCD, and since W3
       by a VDDA level detector and BIAS_GOOD in place of the first RC power-on detector. Each flag is gated by the
       other's complement. The locked row flag_integrity holds this.
     - not built yet: window:spec:flag_integrity
   * - R8
     - Coarse ramps across both thresholds made one sample at least 357 periods, and CI would take near 3 hours.
     - medium
     - A bisection of a held VPK and a 1 mV ramp at 0.05 mV a period find each trip point in about 60 periods for
       both comparators. The CI budget is a table of runs times measured seconds on two cores.
     - not built yet: abelock:study:ci_budget

Second review
-------------

The three cases were found by reading the plan. The arithmetic of each was redone from the plan's own figures, and
each holds for the plan. None was simulated, because the counter, the loop bench, the ripple bench and the block are not
built yet. The rule each one sets is written here for the part that will carry it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 22

   * - id
     - failing case
     - severity
     - rule for the part
     - covered by
   * - C1
     - The falling CLK edge that steps the counter also ends the sample of VPK, so the next decision still sees the
       old gain and every correction is two steps. With a 1.3 dB window, 0.7 dB steps and VPK 0.05 dB above the
       upper threshold, two steps down land 0.05 dB under the lower threshold, and the loop hunts. The plan's claim
       that a window wider than one step cannot hunt does not hold.
     - high
     - The counter steps at most once for each renewed detector sample and ignores the flags until VPK reflects the
       last step. The loop bench makes VPK follow the code through the detector's delay, at steps of 0.625 and
       0.7 dB, and counts reversals.
     - not built yet: abelock:case:loop_hunting, abelock:bench:loop
   * - C2
     - PD forces UP low at once, with no timing to CLK. If it rises inside the counter's setup window at the step
       from 31 to 32, the six flip-flops can disagree and the counter holds any code through power-down.
     - high
     - PD may rise only while CLK is low and clear of the falling edge, as the pin table of doc/window.rst states.
       The loop bench checks the held code with PD rising at both ends of that interval.
     - rule in the pin table; the loop bench is not built yet: abelock:case:pd_clock_timing
   * - C3
     - A 1 MHz square ripple at four phases of a 1 MHz clock has only two edge timings (on the CLK edges and 250 ns
       from them). An edge 50 ns before sampling or the strobe, where about 37 % of a 50 ns transient remains, is
       never simulated.
     - medium
     - The ripple bench sweeps the ripple edge in steps of 25 ns or less through the 150 ns before sampling and
       before the strobe, in both polarities, and the row is judged at the worst phase for each corner.
     - not built yet: abelock:case:ripple_phases

Found while building the primitives
-----------------------------------

The sign-off's KLayout deck (sky130A_mr.drc) and Magic's full rules both passed a deep n-well cell whose p+ ring lay
0.13 um from the 1.43 um n-well ring. The kit's sky130A.lydrc, with its front-end rules on, reports this as
hvdifftap.20 (0.43 um). The ring generator now keeps 1.24 um from the hole's edge, ``make check-layout`` runs that
deck on every built GDS, and tests/test_kit_deck.py holds a case 0.005 um inside the rule that must fail. The sign-off
gap stays in signoff/pending as abelock:tool:hvdifftap.

A review of the landed primitives removed the psdm or nsdm over one whole side of a built ring. Tap, li1, metal 1
and both contact rows stayed, LVS still matched through the other three sides, and the guard-ring check passed every
such cell, although a tap without its implant is no p+ or n+ contact and the ring is open to substrate current on
that side. The cases ``psdm_off_left``, ``nsdm_off_top`` and ``nwell_off_right`` of tests/cases/make_ring_cases.py
(an implant or the n-well cut away along one side) passed the check of commit 1f46d82. The check now requires the
implant, and for an n+ ring the n-well, over the whole tap loop, and names the layer and the side of each bare part.
The ring of a pair or a mirror carries its kind in its name since.

The capm section of the kit's sky130A.lydrc checks capm.2b, capm.3, capm.4, capm.5, capm.8 and capm.11 against metal
2, via2 and via1, while a cap_mim_m3_1's bottom plate is metal 3 and its contacts are via3. On the MIM test cells it
reported capm.2b between metal-2 lines of the bottom nets under the array. The stand-in leaves these six rules out and
prints each one it left out. sky130A_mr.drc and Magic check the capm rules on metal 3, and both run in the sign-off.

The kit's mismatch model gives a cap_mim_m3_1 a standard deviation of 2.8 % divided by the square root of its area in
um2. The trip point VREF (1 + C_th / C_in) then moves by VREF k times the relative error of k, and with 3 um units,
six units of C_th and 21 of C_in, that alone is about 2 mV sigma, twice the 3 mV limit at three sigma. Holding it
to about 0.7 mV sigma asks for roughly 450 um2 of capm in C_th and 1,600 um2 in C_in for each comparator. The sizing
of the comparator must take its capacitor areas from this, and the MIM array takes the unit size as a parameter so
that larger units, which waste less area on spacing, can be used.

Found while bringing up the window schematic
--------------------------------------------

At the start of auto-zero the bottom plates swing from VREF to VPK and to VSS while the summing-node switch pulls
the positive node back to VREF. The transient drove the preamplifier to its rails, and with diode loads and a
cross-coupled pair it did not recover within the 300 ns of auto-zero at 1 MHz. The unsettled state was stored on the
offset capacitors, and at sf_cold_low a VPK 2.4 mV below the upper trip point was decided as above it. The
preamplifier outputs are now shorted for the first part of auto-zero, timed by the bias current, and the overdrive
bench finds the trip points within 0.3 mV of VREF (1 + k) at tt, ff_cold_high, sf_cold_low and fs_hot_high.

At ss_hot_low both trip points then lay 2.4 to 2.5 mV below VREF (1 + k). Probed there, the positive summing node
still differed from the negative one by 0.6 to 0.9 mV at the end of auto-zero, and the preamplifier outputs by 50 to
67 mV, because the summing-node switches (W 1 and 2 um) settled the node with a time constant of about 60 ns at
VDDA 3.0 V and 125 C. Each decision then also depended on the VPK of the period before. The switches are now as wide
as the bottom-plate switches (4 and 8 um), the sizing record asks for ten time constants of the summing node within
the preamplifier reset at VDDA 3.0 V, and the overdrive bench put the trip points at ss_hot_low 0.475 mV and
0.175 mV above VREF (1 + k). The record's equation gives 27 ns for the old switches where about 60 ns was seen, so it
leaves out the body effect and the hot corner by about a factor of two.

The first 20 samples of ``signoff sim signoff/design.toml offset --schematic --samples 40`` at commit 5ae14ed (the
run was stopped there) gave the upper trip point a sigma of 3.1 mV with one sample at -10.0 mV, and the lower one a
sigma of 1.7 mV, where the capacitors alone give about 0.65 mV. A 10 mV source in series with each preamplifier's
positive input moved both trip points by 3.3 mV at tt. The preamplifier outputs settle with a time constant of some
130 ns, where the record's equation gives 69 ns, and had about 200 ns after the reset, so a third of the amplified
offset was never stored. With the tail current doubled to 4.8 uA and the reset shortened to 70 ns, which the faster
summing nodes allow, 0.25 mV of the 10 mV was left (commit 7d75d37). The record prints the share of the offset that
auto-zero leaves, and its equation is about a factor of two optimistic here too.

On that netlist the sample of seed 9 still put the trip points 3.7 mV and 1.8 mV from nominal. The same draw with
the cross-coupled loads at 0.7 of the diode loads instead of 0.8 gave 0.4 mV and -0.6 mV, and at 0.6 it gave 1.5 mV
and -1.1 mV, where the lower gain lets more of the latch offset through. At 0.8 the amplified offset of that sample
was not stored linearly. The ratio was then 0.7 (commit 4d5906a), and the record's gain 18 against the plan's 20;
it is 0.6 since commit 90cc128 (section Found while probing the preamplifier's offset).
A tail of 6.4 uA would restore 21, but the block then drew 25.8 uA from VDDA at fs_hot_high, 3.6 V and 1 MHz
(22.1 uA with the tail of 4.8 uA and 16.5 uA with 2.4 uA), against the 20 uA of supply_current at 3.3 V and 100 kHz.
The probes in this section (the 10 mV source, the draw of seed 9 with other loads, the supply currents over 10 us)
ran on copies of the run decks that signoff wrote, with the netlist edited in each copy, so no committed command repeats
them.

The summing nodes float through the compare phase, and with ngspice's default relative tolerance of 1e-3 their charge
drifted by about a millivolt over a 5 us phase, which flipped decisions 3 mV from the trip point at 100 kHz. Every
simulation of the block runs with reltol = 1e-4 and gear integration, set once in ``[spice] options``.

ngspice cuts its truncation-error factor trtol from 7 to 1 in any deck that holds XSPICE devices, as the search's
index register does, so every bench so far ran at trtol = 1. A search without XSPICE ran at the default of 7 and
took half the time points, but at ss_hot_low and fs_hot_high a StrongARM latch and the SR latch behind it changed
state within one 1.65 ns time step, 220 ns into a latch phase in which nothing drove them, and the searches did not
close. The options then set trtol = 1 for every bench. Since W6 (last section) the register is analog, the
StrongARM resets only after the SR latch's gates have closed, and every bench runs at trtol 7.

The latch_tail fault of the plan (the StrongARM tail ten times its design length) cannot fail decision_time. The
patched schematic of commit 5b65f2c decided in 8.3 ns at ss_hot_low against the 200 ns limit. On edited copies of the
ss_hot_low run deck of commit 90cc128, the fixed-VPK probe (``tests/cases/fixed_vpk_probe.py``, VPK 5 mV above and
below the trip point) resolved the StrongARM in 4.0 ns with the tail as drawn (two fingers of 2/0.5 um), 8.0 ns with
the patch's length of 5 um, 27.6 ns at 20 um and 33.2 ns with two fingers of 0.42/20 um, the weakest tail the kit
models. No error of a unit or a digit in the tail's size reaches 200 ns, and a tail weak enough to do so would first
meet the latch phase's time-out, which resets the StrongARM after about 94 ns at tt and 152 ns at sf_cold_low by the
record with the simulated reference; the flag then keeps its old value and decision_time gives no value. The patch
stays in tests/faults and the fault stays listed as abelock:fault:latch_tail.

One offset sample of the window schematic takes minutes of CPU, not the 30 s of the plan's budget, so the 40
Monte Carlo samples and the threshold corners do not fit a 60-minute CI on two cores. CI runs the overdrive bench at
every corner, and the thresholds and offset benches run through ``signoff/design.toml`` outside CI until the block
simulates within budget (abelock:study:ci_budget).

Found while planning the comparator layout
------------------------------------------

The plan gives each comparator 90 um by 100 um, of which 45 um by 45 um for the unit array, and the specification
limits comparator_pair to 20,000 um2. The offset rows need the capacitor areas found above, which the sizing record
holds as 6 (upper) and 21 units of 9 um, and the plan's dummy on the negative summing node, equal to C_in plus C_th,
doubles them. The MIM primitive, with one ring of dummy units and rows of nine, draws these arrays (``python -m
abelock.layout.floorplan`` at commit 983a328):

.. list-table::
   :header-rows: 1

   * - dummy on the negative node
     - map
     - array (um)
     - area (um2)
   * - none
     - 3 by 9 units
     - 123.1 by 56.4
     - 6,944
   * - 9 units, a third of C_in + C_th
     - 4 by 9 units
     - 125.2 by 68.5
     - 8,571
   * - 27 units, as the plan has it
     - 6 by 9 units
     - 125.2 by 89.4
     - 11,194

With the plan's dummy two arrays alone exceed the pair's limit, and with a third of it they leave about 3,000 um2
for the transistors, switches, latches and rings of both comparators. The dummy has to leave the unit array. Two
forms keep its purpose, charge injection arriving as common mode. A MIM dummy of a third of C_in + C_th beside the
array, with summing-node switches of a third of the width on the negative node, keeps the injected charge over the
node capacitance and the settling time constant equal, and raises the negative node's sampled noise referred to
VPK from 39 uVrms to 67 uVrms (78 uVrms for both nodes, against 200 uVrms in the input_noise stretch row). A
thick-oxide NMOS capacitor of the full C_in + C_th (about 1,500 um2 of gate) is inverted by VREF only over VSS, so
its bottom plate would be VSS, not VREF. The layout took a third form, given in the next section.

Found while laying out the comparator
-------------------------------------

The negative summing node's dummy is a ninth of C_in + C_th (3 units), drawn as a tenth column of the summing-node
array, and the negative node's switches are one finger against the positive node's nine, so the charge each node
takes from its switches over its capacitance, and its settling time constant, stay equal. A third of C_in + C_th
would have needed a fourth row of nine units, while a ninth fills one column of the three rows that C_in and C_th
take. The negative node's sampled noise referred to VPK rises to 117 uVrms by the record (39 uVrms on the positive
node). The price is a node nine times as sensitive to coupling: a parasitic capacitance C from a line that moves by
dV after SAZ opens moves the negative node by C dV / 0.50 pF, against C dV / 4.5 pF on the positive node, so every
switched line is kept off the negative node's wiring, and the extracted comparator is compared with its schematic
(doc/window.rst, section Layout).

The comparator decides according to what it decided before, by more than the 0.25 mV that the search's ramp
reaches past its bracket, since the summing-node switches were split into nine fingers of 0.45 um and 0.9 um (the
record's 4.05 um and 8.1 um) and the negative node's dummy became a ninth. In the overdrive bench at ss_hot_low
(CI run of commit e3311bd) the first read of the upper comparator, at VREF (1 + k), decided high, and the ramp
up to 0.25 mV above that point never did, so no upper trip point was found. Fingers of 0.9 um and 1.8 um (commit 0532dfc, CI run
of that commit) fixed ss_hot_low, where the upper trip point lay 0.82 mV above VREF (1 + k), but lost the upper
trip point at tt in the same way (a read 1.0 mV above VREF (1 + k) decided high after high decisions, and the ramp
reads up to 1.25 mV above it decided low after low ones), and moved the upper trip points at the 3.6 V corners to
1.57 mV. The
project carries the 0.45 um fingers, and decision_time and its hand rows on the schematic stay in signoff/pending.
The Monte Carlo of the offset bench at commit ee0026c shows the same behaviour in the lower comparator of 3 of 40
samples. The cause was not isolated: the negative node's kickback, now on 0.50 pF instead of 4.5 pF, and the
preamplifier's reset are the first suspects.

A full ring of 9 um dummy units took 32 of the 62 units of that array. The MIM primitive's ``edge`` parameter narrows
the ring's dummies to 2.1 um across, which brings a comparator's array to 123.9 um by 45.8 um. Magic cannot stack
via4 on a MIM contact and reads the dummy pad's via4 in its place, so a dummy whose length falls in one of the bands
1.18 to 2.075 um, 3.28 to 3.675 um, 4.88 to 5.275 um and so on (every 1.6 um) keeps no whole top contact. Such a
dummy fails Magic's drc (MiM cap contact width) or leaves its top plate open in lvs, although the KLayout deck passes
it. The primitive refuses those lengths for every dummy it draws, in the ring and inside the map. The offset
capacitors were 5 um, in the band, and are now 6 um (75 fF by the record), a size whose eighth (2.12 um, the
az_cap_eighth fault) is outside every band as well.

With these choices comparator_pair was 128.4 um by 151.0 um (19,397 um2, and 19,721 um2 since the hold PMOS of W7),
within the specification's limit of 20,000 um2 and above the plan's budget of 18,000 um2. Below each summing-node array, the offset capacitors' own
array (21 um tall) and the two routing channels set the height. The budget stays missed and is named here, not in
signoff/pending, because it is the plan's and not a row of the specification.

Review of the window as built
-----------------------------

A review of the window schematic, the comparator layout and the benches of commit 3002d57 found seven faults of
the design as built (W1 to W7). The table gives the project's answer to each and what is still open.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - The latch phase and the preamplifier reset were timed by the beta multiplier's current, which falls at cold,
       so at 1 MHz the latch phase took 306 ns at sf_cold_low and auto-zero was too short to store the
       preamplifier's offset.
     - high
     - The latch phase ends once both SR latches hold a decision, with a 70 ns time-out for a comparator that does
       not decide. The shortest auto-zero phase is reported by the overdrive bench as ``autozero_ns``.
     - project row autozero at every corner; the crossings of signoff/crossings.toml, run outside CI, kept at
       least 494 ns at every one. A preamplifier offset of 10 mV leaves at most 0.10 mV at VPK at tt, sf_cold_low
       and the cold crossings since the StrongARM's inputs are isolated and the cross-coupled loads narrowed
       (commits 507c165 and 90cc128), and the 40-sample offset Monte Carlo at sf_cold_low, run outside CI, gives
       -2.17 to 2.46 mV and -2.02 to 2.79 mV at three sigma (doc/window.rst)
   * - W2
     - The bias start-up was one pulse of about 7 ns at the end of reset, which a fast corner could miss.
     - high
     - A weak pull-up against a copy of the reference keeps the start-up path on whenever the loop carries no
       current, and BIAS_GOOD holds the wake-up count in reset until the loop runs. The bias probe of
       doc/window.rst started the loop at all five corners on a 20 us ramp.
     - the startup bench (flag_integrity, every corner and both clocks in CI), whose post script fails a run in
       which a flag never rises after the count, as it would with a dead bias; it also ran at ss at -40 C, ff at
       125 C and 3.0 V, and ff and fs at 125 C with R and C low outside CI
   * - W3
     - The power-on detector was an RC of about 0.25 us, so a slow VDDA ramp or a dip released the wake-up count
       and let the flags toggle.
     - high
     - A VDDA level detector with hysteresis and BIAS_GOOD hold the count in reset, and release it for good
       between 2.53 V and 2.72 V over the five corners. At ss_hot_low and fs_hot_high both are also high for a while
       near 1.1 V, before the bias starts, and two changes tried did not remove that (doc/window.rst, Block).
     - the startup bench (flag_integrity) with a 1 us and a 20 us ramp, a dip to 1.2 V for 20 us and a PD
       pulse; still open: abelock:study:low_supply_release, because the 20 us ramp crosses 1.1 V within about one
       period and a slower ramp is not run
   * - W4
     - The MIM-shield check passed a shield joined to its metal-4 ring only through the dummy pads' via4.
     - medium
     - The check requires via4 on the ring itself (commit c24530e), and a case with the ring's via4 removed must
       fail.
     - tests of the MIM-shield check
   * - W5
     - The RC-extracted comparator_pair (10,603 resistors) ran more than 24 times slower than the schematic and
       found no operating point with KLU.
     - medium
     - The comparator cells are extracted with ``parasitics = "c"``. The resistive view built by the project's own
       Magic script and its comparison with the C netlist at tt are not built yet.
     - not built yet: abelock:view:rc_netlist, abelock:study:rc_comparison
   * - W6
     - The benches cost about ten times their budget, the search's XSPICE register forced trtol 1, and at trtol 7
       the end of the latch phase raced the SR latch's gating at ss_hot_low.
     - high
     - The search's register is analog (behavioural sources in the bench). The StrongARM resets four inverters, a
       NOR and an inverter after LATCHB has closed the SR latch's gates, so the benches run at trtol 7 with the
       same figures as at trtol 1 at ss_hot_low and fs_hot_high, for about 0.55 times the CPU. KLU is not used, because with the analog register
       it needed about ten times the Newton iterations of the sparse solver, and with ``pivrel=0.5`` it stopped at
       sf_cold_low (doc/window.rst, section Shorter runs).
     - abelock:study:ci_budget; the short forms of the benches are not built yet
   * - W7
     - The node between the two PMOS of each NOR that gates the SR latch floated at a level the last decision set
       and kicked the StrongARM outputs towards that decision at the next strobe, up to 0.95 mV of hysteresis
       referred to VPK at ss_hot_low.
     - high
     - A PMOS of 0.42 um on SAZB holds each of these nodes on VDDA through auto-zero. The overdrive bench
       approaches each trip point from below and from above, each time after two reads 20 mV on the other side,
       reports the difference as ``hysteresis_mv`` and the centre as the trip point.
     - project row hysteresis at every corner

Review of the window at commit 93294c8
--------------------------------------

A review of the design at commit 93294c8 found three faults by simulation on copies of the built netlists (W8, W9
and W3 again). The table gives the project's answer to each. The figures named "before" are of commit 52a5014, and
"after" of the tree that carries the fix; the commands are in doc/window.rst, sections Block and Support cells.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W8
     - The timers' mirror devices sat on BP with their drains switched off, so each drain swung about 3 V on every
       clock edge and kicked BP. With the extracted bias and clock cells in the window schematic at 1 MHz
       (``tests/cases/tail_probe.py``), each tail's mean over the 20 ns before SAZ falls was 9.5 % above its mean
       over the 20 ns before the strobe at tt, 13.3 % at sf_cold_low and 19.7 % at ff, -40 C, 3.6 V, R and C high.
     - high
     - The timers take their currents from a PMOS diode of their own in the clock cell, fed through an NMOS diode
       TN from one copy of the reference in the bias cell, so BP no longer enters the clock cell and no switched
       drain sits on it. A PMOS capacitor of 4/4 um on that diode keeps the timers' kicks from slowing them. The
       same probe gives +0.07 %, +0.07 % and +0.16 % after the change. A 10 mV source in
       series with each preamplifier's positive input (``tests/cases/preamp_offset_probe.py`` on the offset bench
       with the same extracted cells) moves the trip points by 0.05 mV and 0.05 mV at tt, 0.05 mV and 0 mV at
       sf_cold_low, and 0.15 mV and 0.15 mV at the crossing, against -0.05 mV and -0.10 mV, 0.05 mV and 0 mV, and
       0.20 mV and 0.15 mV before, all within the 0.5 mV asked.
     - the two probes, run outside CI; the offset Monte Carlo on the extracted window (outside CI until issue 25)
   * - W9
     - With VDDA up and VCCD ramped from 0 V in 100 us while PD is tied to it, the PD up-shifter held its
       power-up state, ``vccd_lost`` released before the up-shifter read PD, and RUN was high for 3,684 ns at tt on
       the extracted window of commit 52a5014 (the pdhold bench).
     - high
     - An NMOS on ``vccd_lost`` sets the PD up-shifter's latch to asserted while VCCD is lost, and the latch keeps
       that state until its input reads PD low. The pdhold bench gives 0 ns at tt after the change.
     - the pdhold bench and the project row pd_obeyed at every corner in CI
   * - W3 (again)
     - On a 1 ms VDDA ramp at fs_hot_high and ss_hot_low (support cells with the comparators' latches held, in the
       review), WAKE_RN was released at VDDA 0.39 V to 0.40 V and the count completed at 0.63 V to 0.72 V; only
       the bias starting at 0.69 V to 0.78 V reset it. The bias cell alone on a 200 us ramp up and down
       (``tests/cases/bias_probe.py --fall``) shows VDDA_OK high from 0.61 V to 0.96 V at ss_hot_low and from
       0.62 V to 0.89 V at fs_hot_high, with BIAS_GOOD and RUN, so WAKE_RN is released there.
     - high
     - Not fixed. A read path that sinks only through a copy of the reference, with a weak pull-up on the
       detector's output node, was tried (the third such change; doc/window.rst, Block): VDDA_OK then never rose
       below 2 V at tt, ff_cold_high and sf_cold_low, but still did from 0.73 V to 0.89 V at ss_hot_low and from
       0.45 V to 0.79 V at fs_hot_high, and the levels rose by about 0.1 V, so it was not kept. At the hot
       corners every device of the detector is below threshold there, and a detector that compares copies of the
       reference cannot tell a low supply from a small reference; a level taken against a fixed voltage (a
       divider against a threshold, or a band gap) is the next step. The 1 ms ramps of the whole window and the
       CI case that fails on today's design are not built.
     - open: abelock:study:low_supply_release

Found while probing the preamplifier's offset
---------------------------------------------

A 10 mV source in series with each preamplifier's positive input moved both trip points by -1.00 mV at tt on the
netlists of commit 645a313 (then listed as abelock:study:preamp_residual), where output offset storage should leave almost none of
it. Decks that hold VPK at fixed levels near the upper trip point for six periods at tt, of the kind that
``tests/cases/fixed_vpk_probe.py`` writes, were run on edited copies of that run's deck (netlists of commit 3043d3f).
Without the source the upper comparator decided high at 0.3 mV above VREF (1 + k) and low at 0.5 mV. With it, the
latch inputs LP - LN before the strobe differed from the unprobed ones by less than 1 mV at each level, and the
preamplifier had stored 167.3 mV at its outputs, settled to 0.1 mV, yet the comparator decided low from 0.5 mV down to
-0.5 mV above VREF (1 + k) and high only at -0.7 mV, where LP - LN was 13.6 mV. So the offset entered during
regeneration. The StrongARM's kick pulled LP and LN down by about 0.5 V of common mode, and through the offset
capacitors the preamplifier's outputs, whose two halves stand at currents that differ by the stored offset and
answer the kick unequally.

Four changes were tried on the same decks, each at 0.3 and 0.5 mV without the source and at -0.3, 0.1, 0.3 and
0.5 mV with it:

.. list-table::
   :header-rows: 1

   * - change
     - with the 10 mV source
     - latch resolved
   * - cross-coupled loads at 0.5 and 0.35 of the diode loads (gain about 8 and 6)
     - decided low down to -0.3 mV, so the trip point stayed below it
     - not measured
   * - StrongARM input pair of half or a quarter of its area (W 1 or L 0.5 um)
     - decided low down to -0.3 mV
     - 2.7 to 3.2 ns
   * - NMOS switches on LATCHB between LP, LN and the StrongARM's inputs
     - high at 0.3 mV, low at 0.5 mV, as without the source
     - 29 to 36 ns, because the cut-off inputs followed the tail's source down
   * - the same with a 4 um or 6 um MIM capacitor to VSS on each input
     - high at 0.3 mV, low at 0.5 mV
     - 2.8 to 3.0 ns

The last change fixed the residual, but its NMOS switches widened the NMOS row by 4.3 um and its nets added tracks to
both channels, which grew comparator_pair to 21,027 um2 in a trial layout, past the 20,000 um2 of pair_area. The
project carries PMOS switches (2/0.5 um) whose gate is the window's net ``phase``, the inverse of LATCHB, brought to
each comparator as the port ISOLATE, and PMOS capacitors of 2/2 um on VDDA (commit 507c165). Both fit the PMOS row,
which was shorter than the NMOS row and the two pairs beside it, so comparator_pair keeps its 19,721 um2. The PMOS
switch turns off as ISOLATE rises, two gates before LATCH turns the StrongARM's tail on. With the committed probe on
the netlist of commit 507c165 at tt, the comparator decided high at 0.3 mV and low at 0.5 mV above VREF (1 + k) with
and without the source, and the latch resolved in 3.1 to 3.4 ns. The offset capacitors now couple a little less of
the preamplifier's output to the latch (LP - LN moves 8.8 mV for each mV of VPK, 10.5 mV before), so the latch's
own offset reaches VPK about 20 % larger.

The probe of ``tests/cases/preamp_offset_probe.py`` on the overdrive runs of that commit then left 0.05 to 0.10 mV at
tt, sf_cold_low and ss at -40 C, but 0.50 to 0.55 mV at sf, -40 C, 3.6 V with R and C high and 0.60 mV at ff, -40 C,
3.6 V with R and C high. The fixed-VPK probe at the last of these showed why: with the 10 mV source the preamplifier
stored 223 mV at its outputs, which settled with a time constant of about 200 ns, so 2.2 time constants of auto-zero
after the reset left about a tenth of it unstored. With 10 mV of offset the cross-coupled loads at 0.7 of the diode
loads come close to latching at cold and 3.6 V. At 0.6 of the diode loads the time constant there was 100 ns (86 ns
at sf_cold_low), and at 0.5 it was 42 ns, with a gain of about 9. The project carries 0.6 (cross-coupled loads of
0.72/2 um, commit 90cc128): the gain at tt is 11.6 by simulation and 13.4 by the record, against the plan's 20, and
the latch's offset reaches VPK divided by that. On the overdrive runs of commit 90cc128 the probe left at most
0.10 mV at tt, sf_cold_low and the three cold crossings (doc/window.rst, section Corner crossings and the
preamplifier's offset).

Found by the startup bench
--------------------------

The first CI run with the startup bench (commit 1942a02) gave flag_integrity 4,997.6 ns at ff_cold_high and 100 kHz
and 0 ns in the nine other runs. After the dip to 1.2 V the wake-up count's reset was released at 307.6 us, with
VDDA back near 2.6 V, and DOWN rose at 335.0 us, after three falling CLK edges instead of four. Saving the count's
nets in a copy of that run showed its first flip-flop toggling at the rising CLK edge of 325 us, which is the falling
edge of its own clock. The flip-flop's transmission gates were switched by the clock and one inverted copy of it, so
on the falling edge the master's PMOS opened while the slave's PMOS was still open, and the flip-flop's own
complement ran through both latches. ``hv_dffr`` now opens master and slave with two non-overlapping phases, each of
which waits until the other phase and its complement have switched off (``abelock/sizing/devices.py``). On copies of
the same run folders with that flip-flop, the startup bench gave 0 ns at ff_cold_high (100 kHz) and at tt (100 kHz).
The counter of the integration tile is built from the kit's standard cells, not from ``hv_dffr``.

