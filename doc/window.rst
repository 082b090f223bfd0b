Window comparator
=================

``window`` compares VPK with two thresholds above VREF and raises DOWN above the upper one and UP below the lower
one. Its netlist is written by ``python -m abelock.sizing.window`` (``make netlists``) from one record of device
sizes and capacitor unit counts, ``SIZES`` in ``abelock/sizing/window.py``. The same run prints each sizing equation
beside the value it gives and writes it to ``build/netlist/window_sizing.txt``. The threshold ratios go to
``build/netlist/window_thresholds.spice``, which the benches read.

.. list-table::
   :header-rows: 1

   * - pin
     - domain
     - function
   * - VPK, VREF
     - VDDA
     - peak-detector output and the 1.65 V reference. The thresholds and offsets on this page hold for VPK and VREF
       driven from ideal sources, as every bench drives them. VPK charges the bottom plate of C_in as auto-zero
       begins, and VREF takes the bottom plates of C_in and C_th at the compare step, so a source impedance on
       either pin moves both trip points
   * - CLK, PD
     - VCCD
     - clock and power-down, shifted up to VDDA inside. PD forces both flags low at once, so it may rise only while
       CLK is low and clear of the falling CLK edge at which the counter samples the flags; otherwise UP or DOWN can
       fall inside the counter's setup window and the code it holds through power-down is undefined (second review,
       case C2 of doc/design_review.rst)
   * - UP, DOWN
     - VCCD
     - flags, shifted down by two inverters on VCCD
   * - VDDA, VCCD, VSS
     - supplies
     - 3.0 to 3.6 V, 1.6 to 1.95 V, and the one ground

Every device is an nfet_g5v0d10v5 or pfet_g5v0d10v5, a cap_mim_m3_1 or the bias resistor, and no ideal element is
used. The logic gates are the project's own thick-oxide gates (``hv_inv``, ``hv_nand2``, ``hv_nand3``, ``hv_nor2``,
``hv_tg`` and the reset flip-flop ``hv_dffr``, whose master and slave open on two non-overlapping phases) in
``abelock/sizing/devices.py``. The models bin g5v0d10v5 channels up
to 20 um long, so longer devices are drawn as two in series.

Comparator
----------

Each comparator (``comparator_upper``, ``comparator_lower``) is an auto-zeroed preamplifier with output offset
storage, followed by a StrongARM latch and an SR latch.

.. list-table::
   :header-rows: 1

   * - phase
     - CLK
     - switches
   * - auto-zero
     - high, after the latch phase
     - summing nodes and latch inputs on VREF (SAZ), C_in bottom on VPK and C_th bottom on VSS (BAZ)
   * - compare
     - low
     - SAZ opens first, then BAZ, then C_in and C_th bottoms go to VREF (BCM)
   * - latch
     - high, from the edge until both SR latches hold, or a 70 ns time-out
     - everything held; the StrongARM's inputs are cut from the offset capacitors (ISOLATE) two gates before it
       regenerates (LATCH)

The positive summing node carries C_in and C_th, the negative one a dummy of a ninth of their units (3) with its
bottom plate on VREF. The negative node's switches are a ninth of the positive node's as well (one finger against
nine), so the charge they inject and the node's settling time constant match the positive node's, and injection
still arrives as common mode. The dummy takes 3 units instead of the 27 of the plan, because the plan's dummy would
have made the two capacitor arrays alone larger than the pair's area limit. At the compare step the positive node moves by C_in (VREF (1 + k) - VPK) / C_sum, so the trip point is
VREF (1 + k) with k = C_th / C_in. The preamplifier is an NMOS pair with diode loads and a cross-coupled PMOS pair of
0.6 times their width, for a gain of 13.4 by the record and 11.6 simulated at tt. At 0.7 times (gain 16 at tt) the
output that holds a 10 mV input offset settled with a time constant of about 200 ns at ff, -40 C, 3.6 V with R and C
high, too slow for auto-zero at 1 MHz (design review, section Found while probing the preamplifier's offset). Its outputs reach the latch through the offset capacitors,
whose latch side is held on VREF during auto-zero, so the preamplifier's offset is stored and the latch sees only the
change.

The StrongARM's inputs (GP, GN) reach the offset capacitors' latch side (LP, LN) through PMOS switches
(``isolate_p``, ``isolate_n``, 2/0.5 um) that open while ISOLATE is high, through the latch phase. ISOLATE is the
window's net ``phase``, the inverse of LATCHB, which rises two gates before LATCH turns the StrongARM's tail on. A
PMOS capacitor of 2/2 um (``gate_cap_p``, ``gate_cap_n``, source, drain and body on VDDA) holds each input while it
is cut off. Without the switches the StrongARM's kick, about 0.5 V of common mode on LP and LN at tt, reached the
preamplifier's outputs through the offset capacitors. The two halves of the preamplifier then stand at currents
that differ by the offset it stores, so they answered the common kick unequally, and 10 mV of preamplifier offset
moved the trip points by -1.00 mV at tt (design review, section Found while probing the preamplifier's offset).
Without the capacitors the cut-off inputs followed the tail's source down and the latch took about 33 ns to
resolve.

The preamplifier outputs are shorted together for the first part of auto-zero (PRST), about 70 ns by the record,
timed by a copy of the bias current charging a 2 um MIM capacitor. A first version ended the short on a slow copy
of BAZ, which shrank at VDDA 3.6 V. While the bottom plates swing from VREF to VPK and VSS, the positive summing node is pulled back to VREF
through its switch, and without the short that transient drove the preamplifier to its rails. It did not recover
within the 300 ns of auto-zero at 1 MHz, and the cold corners then decided wrongly by several mV.

The SR latch is set and reset through NOR gates that are open only while LATCHB is low, because an output of the
StrongARM dips as the latch resets and would otherwise flip the SR latch at the end of every latch phase. The
StrongARM resets four inverters, a NOR and an inverter (about 1.1 ns by the record) after LATCHB has closed those
gates, so the order holds whatever time step the simulator takes. The node between the two PMOS of each gating NOR
floats while the gate is closed, at a level the last decision left; at the next strobe it pulled the StrongARM
output towards the previous decision. A PMOS of 0.42 um on SAZB (``set_hold``, ``reset_hold``) holds that node on
VDDA through auto-zero, so each decision starts from the same state. The SET and RESET nodes of each comparator
are ports of the cell, because the clock generator ends the latch phase on them.

Block
-----

The bias cell (``bias``) is a beta multiplier (K = 4, 34.3 um of xhigh_po) sized for a 0.4 uA reference, which the
models put at about 0.25 uA at tt. PD, or
VCCD lost, pulls its gates to their rails. The reference feeds a low-voltage cascode mirror of ratio 12 for each
preamplifier tail, with its cascode bias from a long diode-connected NMOS. Its start-up is a weak pull-up (four PMOS
of 0.42/20 in series, 0.44 uA by the record) on a node ``starve`` against a copy of the reference of four times its
current. While the loop carries no current, ``starve`` stays high and pulls the PMOS gates down; once the loop runs,
its own current pulls ``starve`` low and cuts the start-up off, so the start-up acts whenever the loop is off, not
only after a reset. An inverter on ``starve`` gives BIAS_GOOD. A further copy of the reference flows into an NMOS
diode TN, the only bias net that the clock cell receives. The clock cell's timers take their charging currents from
a PMOS diode ``bt`` of their own, fed by a copy of TN: each timer switches its source's drain off between uses, so
that drain swings by about 3 V on every clock edge, and on BP, which the tails follow, such drains moved the tails
by 9.5 % to 19.7 % between the strobe and the end of auto-zero (W8 of the design review; figures below). The kicks
now land on ``bt``, which carries a PMOS capacitor of 4/4 um to VDDA. Without it the extracted clock cell's
preamplifier reset took 179.2 ns at tt against 58.7 ns on the schematic, and with it 121.7 ns, against 119.2 ns with
the timers on BP (``tests/cases/support_figures.py`` at tt). Steering each timer's current to VSS between uses, in
place of switching it off, was tried and not kept: it took the extracted time-out to 227.0 ns and auto-zero down to
271.3 ns, because the switched drain's charge no longer gives the timer capacitor its first step.

A VDDA level detector in the same cell gives VDDA_OK: a PMOS diode and an NMOS gate in series must carry copies of the
reference current, which they can only once VDDA is above the sum of their gate voltages (3.05 V by the record's
square law; the models release it lower, see below), and a second read device switched by VDDA_OK lowers the level
that drops it again, for hysteresis. The wake-up count stays in reset while PD is high, VCCD is lost, BIAS_GOOD is low
or VDDA_OK is low, so it restarts after any of them, at any supply ramp rate. This replaces the RC power-on detector
of the first version, which reset the count only after a fast ramp.

The clock generator shifts CLK and PD up to VDDA. While VCCD is lost (``vccd_lost``, which releases near 0.85 V
at tt), an NMOS sets the PD up-shifter's latch to asserted, and the latch keeps that state until its input reads PD
low. A PD tied high therefore holds the block from the first moment that VCCD rises once VDDA is up (W9 of the design
review; the pdhold bench and the row pd_obeyed). It does not hold the block while VDDA is still rising. With both
supplies ramped together from 0 V in 1 us and PD tied to VCCD, RUN rose for a short time at sf_cold_low and
fs_hot_high, and at sf_cold_low a clock edge passed and UP rose, as it does with PD low (flag_integrity). At every
corner RUN fell once the up-shifter read PD, and from the end of the ramp the block stayed held with both flags low.
This case was run on the extracted window with a deck that is not committed, and no bench of the project repeats it.
The clock is gated with ``run``, so that inside the block it stops low while PD is high or VCCD is lost: SAZ then
stays low, the bottom plates on VREF and the StrongARM in reset, and nothing switches but the up-shifter itself.
Without that gate the block drew 1,727 nA from VDDA and VCCD at tt and 1 MHz with
PD high, nearly all of it on the clock's edges, and with it 136 nA (``signoff sim signoff/window.toml powerdown
--corner tt --schematic``, before and after the gate). The clock generator ends the latch phase once both
comparators' SR latches hold a decision (SET or RESET high in each), about 3.3 ns after the edge at 50 mV by the
record. A copy of the reference charging a 2 um MIM capacitor ends it when a comparator does not decide (107 ns in
the extracted clock cell at tt, see Support cells). Auto-zero takes the rest of CLK high, 391 ns at 1 MHz with the
time-out taken in the same run, against the plan's 300 ns. The first version held the latch phase for a fixed
200 ns, which left 300 ns of auto-zero at 1 MHz less the gate delays. The non-overlapping bottom-plate phases come from a
cross-coupled NOR pair. A ripple counter of three ``hv_dffr`` counts four falling CLK edges after the wake-up reset
ends and enables the flags. Four is the least count that the flags need. The reset can end anywhere in a period, so
the auto-zero phase that ends at the first falling edge after it may have started before the bias was good, and the
strobe after that edge may decide wrongly. The auto-zero that ends at the second edge runs wholly with the bias
good, so the strobe after it is the first that can be trusted. Once the count has ended at its last edge, the flags
show the decision of the strobe before that edge, which is the trusted one from the third edge on; a ripple
counter ends on a power of two, so the count is four (``wake_count`` in the record, which the benches read). UP is the lower comparator's decision and the upper's complement, DOWN the reverse, so
the two are never high together.

``python tests/cases/bias_probe.py RUN SPICEINIT
build/netlist/window.spice OUT`` writes a deck of the bias cell alone at the corner of a signoff run folder, with
VDDA and RUN ramped from 0 V in 20 us and both tails sinking into 1 V. Run on the netlist of commit 11ac6a8 with the
powerdown run folders of each corner (``signoff sim signoff/window.toml powerdown --corner CORNER --schematic``), it
gave the following. The tails of commit 645a313, before the multiplier pair and the tail mirror were drawn in equal
units, are in brackets. The levels and early windows were the same on both.

.. list-table::
   :header-rows: 1

   * - corner
     - tail (uA)
     - VDDA_OK up for good at (V)
     - VDDA_OK and BIAS_GOOD both high early
   * - tt
     - 2.96 (3.64)
     - 2.61
     - no (VDDA_OK alone for 0.05 us at 1.36 V)
   * - ss_hot_low
     - 3.37 (4.46)
     - 2.72
     - from 1.06 V to 1.27 V
   * - ff_cold_high
     - 2.79 (3.05)
     - 2.53
     - no (VDDA_OK alone for 0.01 us at 1.40 V)
   * - sf_cold_low
     - 2.23 (2.23)
     - 2.54
     - no (VDDA_OK alone for 0.01 us at 1.47 V)
   * - fs_hot_high
     - 4.06 (5.54)
     - 2.71
     - from 1.09 V to 1.20 V

The tails lie 54 % to 15 % below the 4.8 uA of the record. Below about 1.3 V nothing in the bias cell carries
current, and at 125 C the leakage of the level detector's read device and the start-up's weak pull-up leave both
VDDA_OK and BIAS_GOOD high for a while, so the wake-up count is released at about 1.1 V until the bias starts and
resets it. On a slow ramp that window lasts long enough for the count to finish, if the logic counts at that
supply. Two changes were tried on a copy and not kept: a weak pull-up on the detector's output node removed the
short pulses at tt, ff_cold_high and sf_cold_low and raised the level to 2.62 V to 2.82 V, but left the hot
corners at 1.04 V to 1.27 V and 0.77 V to 1.15 V; a read path that also needs the reference's gate voltage left them
at 1.12 V to 1.20 V and 0.71 V to 1.11 V and raised the level to 2.87 V at the hot corners, too near the 3.0 V of
the lowest supply. W3 of the design review stays open.

With ``--fall`` the probe ramps VDDA up in the given time, holds it for a tenth of that and ramps it back down in
the same time, and writes WAKE_RN beside VDDA_OK and BIAS_GOOD. Run with a 200 us ramp on the bias cell of the
tree that carries W8 and W9 (``python tests/cases/bias_probe.py RUN build/scratch/empty.spiceinit
build/netlist/window.spice OUT --ramp 200e-6 --fall``, RUN the startup run folder at 1 MHz of each corner from the
CI run of commit 52a5014, and an empty .spiceinit), it gave:

.. list-table::
   :header-rows: 1

   * - corner
     - VDDA_OK up for good at (V)
     - VDDA_OK falls at (V)
     - VDDA_OK high below 2 V
     - WAKE_RN released below 2 V
   * - tt
     - 2.572
     - 2.479
     - 1.059 V to 1.064 V
     - below 0.223 V only
   * - ss_hot_low
     - 2.673
     - 2.549
     - 0.609 V to 0.962 V
     - 0.615 V to 0.934 V
   * - ff_cold_high
     - 2.502
     - 2.428
     - at 1.132 V
     - below 0.474 V only
   * - sf_cold_low
     - 2.505
     - 2.435
     - 1.215 V to 1.217 V
     - below 0.341 V only
   * - fs_hot_high
     - 2.666
     - 2.542
     - 0.615 V to 0.886 V
     - below 0.847 V

Below about 0.5 V the gates' outputs carry no level worth reading, and "released" there only means that WAKE_RN
stood above half of VDDA. A third change was tried on the same probe and not kept: the read devices sank through a
copy of the reference of four times its current, with a weak pull-up of four PMOS of 0.42/20 in series (the
start-up's) on the detector's output node, so that the node reads high wherever the detector carries no current.
VDDA_OK then never rose below 2 V at tt, ff_cold_high and sf_cold_low, but still did from 0.732 V to 0.885 V at
ss_hot_low and from 0.453 V to 0.794 V at fs_hot_high, WAKE_RN was released from 0.711 V to 0.888 V at ss_hot_low,
and the levels rose to 2.640 V to 2.814 V (up) and 2.537 V to 2.656 V (down). At the hot corners every device of
the detector is below threshold there, and a detector that compares copies of the reference cannot tell a low
supply from a small reference. A level taken against a fixed voltage is the next step. The 1 ms ramps of the whole
window that the issue of W3 asks for were not run, because the fix is not built.

Start-up, supply and power-down
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The startup, supply and powerdown benches (doc/benches.rst) run on the schematic at every corner in CI. The figures
below are from the CI run of commit f55d7f2 (``bash .ci/run`` on a clean clone, ``signoff run
signoff/window.toml``):

.. list-table::
   :header-rows: 1

   * - corner
     - bad flag time, 100 kHz (ns)
     - bad flag time, 1 MHz (ns)
     - supply current, 3.3 V and 100 kHz (uA)
     - current with PD high (nA)
   * - tt
     - 0
     - 0
     - 8.37
     - 135.8
   * - ss_hot_low
     - 0
     - 0
     - 9.38
     - 119.0
   * - ff_cold_high
     - 0
     - 0
     - 7.99
     - 198.4
   * - sf_cold_low
     - 0
     - 0
     - 6.76
     - 89.4
   * - fs_hot_high
     - 0
     - 0
     - 10.93
     - 208.5

flag_integrity (0 ns), supply_current (20 uA) and the stretch row powerdown_current (1,000 nA) hold at every corner
on the schematic. In each startup run the post script also found UP and DOWN rising after the wake-up count in every
stretch with the supplies up and PD low, so the bias started after each of the two ramps, the dip and the PD pulse.
The sizing record's static current is 12.44 uA with its 0.4 uA reference and 7.85 uA with the simulated 0.247 uA,
against 8.37 uA from the supply bench at tt, which also carries the clock's edges at 100 kHz. In the CI run of commit
1c07080, before the multiplier pair and the tail mirror were drawn in equal units, the supply currents were 6.75 uA
to 14.06 uA, and the PD currents the same as now.

``signoff sim signoff/crossings.toml startup --schematic --corner ss_cold_low,ff_hot_low,ff_hot_res_low,fs_hot_res_low
--at fclk=1e5 -j 4`` on the netlists of commit 1942a02 (with the clock gate and the old flip-flop) gave
0 ns at all four crossings, with both flags rising after the count in every stretch. It has not been run since.

The first CI run of the startup bench (commit 1942a02) gave 4,997.6 ns at ff_cold_high and 100 kHz: a flip-flop of
the wake-up count toggled on the falling edge of its clock after the dip, and the count ended one edge early. The
flip-flop now opens its latches on non-overlapping phases (design review, section Found by the startup bench). The
CI run of commit 11ac6a8 gave the same 4,997.6 ns with that flip-flop, and that toggle came from the 200 ns time step
of the 100 kHz runs (doc/benches.rst, Fixture), which every bench now holds to 20 ns. The run of commit 1942a02 was
not repeated with the finer step, so whether its toggle was the same is not known.

A VDDA ramp slower than 20 us, on which the early release near 1.1 V at the hot corners (table above) would last
long enough for the count to finish, is not run (abelock:study:low_supply_release).

Sizing
------

The main values of the record, and what they give by the record's equations:

.. list-table::
   :header-rows: 1

   * - item
     - value
     - gives
   * - unit capacitor
     - 9 um by 9 um
     - 167 fF
   * - C_in, C_th upper, C_th lower
     - 21, 6 and 5 units
     - trip points 2.1214 V and 2.0429 V, window ratio 1.584 dB
   * - capacitor mismatch
     - 2.8 % / sqrt(area in um2) per unit
     - trip sigma 0.683 mV (upper) and 0.612 mV (lower)
   * - preamplifier
     - 4.8 uA tail, input W/L 4/1, loads 1.2/2 with 0.72/2 cross-coupled
     - gm 43 uS, gain 18, settling tau 41 ns with 75 fF offset capacitors (6 um), 5.6 tau after the reset
   * - summing-node switches
     - nine fingers of NMOS 0.45/0.5 and PMOS 0.9/0.5 on the positive node, one of each on the negative node
     - tau 4.8 ns at VDDA 3.3 V and 6.7 ns at 3.0 V on both nodes by the record, 10 or more within the 70 ns
       preamplifier reset
   * - negative-node dummy
     - 3 units
     - 0.50 pF, sampled noise 117 uVrms referred to VPK against 39 uVrms on the positive node
   * - latch
     - input W/L 8/1, tail 4/0.5
     - decision at 50 mV about 3.0 ns, most of it in the logic

The unit size is set by the offset rows. The kit's model gives a unit a relative sigma of 2.8 % divided by the
square root of its area, and the trip point moves by VREF k times the relative error of k. Units of 9 um keep the
capacitor part near 0.65 mV sigma, which leaves room for the latch offset divided by the preamplifier gain within
3 mV at three sigma.

Layout
------

``python -m abelock.layout.comparator`` (part of ``make``) draws ``comparator_upper``, ``comparator_lower`` and
``comparator_pair`` into build/gds from the same record that writes their schematics. ``comparator_parts`` in the
sizing script lists every device of a comparator with its nets, finger width, length and finger count, and the two
matched pairs, and ``capacitor_map`` gives the unit map of the summing-node array. The schematic of each comparator
is written finger by finger from that list, with the dummy fingers of its pairs and the dummy units of its arrays as
the primitives draw them, so it is the LVS schematic of the layout and a change of size moves both (the latch_tail
patch gives the tail fingers an L of 5 um in the netlist and in the drawn poly alike).

.. figure:: comparator_pair.svg

   Floorplan of ``comparator_pair``, drawn by ``doc/floorplan.py`` from build/gds/comparator_pair.gds.

Each comparator has its summing-node array on top and its devices below it.

.. list-table::
   :header-rows: 1

   * - block
     - contents
   * - summing-node array
     - 9 um units in 3 rows of 9 holding C_th and C_in point-symmetric about the centre, a tenth column holding
       the negative node's dummy, a ring of 2.1 um dummy units, the metal-5 shield on VSS and the metal-4 side ring.
       Both summing nodes leave on metal-3 buses above the array and come down on metal 4 at its right side.
   * - offset capacitors
     - two 6 um units side by side (COSP, COSN) in their own ring of 2.1 um dummies under their own shield
   * - nfet row
     - the NMOS switches, the StrongARM tail and cross-coupled pair and the SR latch's NMOS, in one p+ ring
   * - pfet row
     - the PMOS switches, the preamplifier loads, the StrongARM's PMOS and reset devices and the SR latch's PMOS,
       in one n+ ring in n-well
   * - preamplifier and latch pairs
     - the common-centroid primitive (ABBA, one dummy finger at each end) in its own p+ ring, W 1 um and 2 um a
       finger

Every single device is drawn by the fet primitive with its gate contact at the top. A via1 pad on its gate, drain
and source takes a metal-2 stub up into the channel above its row, where each net has a metal-3 track, and tracks
of nets that do not overlap share a lane. Nets that reach both channels, the pairs' tracks, the arrays' terminals
and the ports run on metal-4 columns. Every port of a comparator has a column down to the cell's lower edge, where
it is labelled.

In ``comparator_pair`` the lower comparator is mirrored top to bottom, so both comparators' port columns meet in a
0.4 um gap at the pair's centre. The shared ports bridge the gap on metal 4, and Q, QB and TAIL of each comparator
end on either side of it (Q_UPPER, Q_LOWER and so on). A p+ ring on VSS, tied to the ground column by metal 1 along
the gap, encloses both.

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
     - wiring (fF)
   * - comparator_upper
     - 9,534.3
     - 902.3
   * - comparator_lower
     - 9,534.3
     - 906.0
   * - comparator_pair
     - 19,721
     - 1,809

The figures are signoff's ``CELL.area_um2`` and ``CELL.wiring_fF`` in ``signoff run signoff/window.toml --only
drc,lvs,pex`` on the tree of commit 90cc128, where all three cells passed drc, lvs (189, 189 and 378 devices) and
pex with ``parasitics = "c"``. The hold PMOS of the SR latch's gates grew the pair from 19,397 um2 (commit e3311bd);
the isolating switches and the gate capacitors of commit 507c165 fit the PMOS row and left the area as it was. The
comparators are extracted with capacitance alone because the pair's RC netlist (10,603 resistors, 2,321 of them
above 1 MOhm on the tap meshes) ran more than 24 times slower than the schematic (W5 of the design review). The guard-ring, dummy-finger and MIM-shield checks and the kit deck's front-end rules
pass on all three cells in ``make check-layout``.

The two halves of each pair are routed symmetrically inside the primitive. The channels are not mirror images of
each other: the preamplifier loads and the StrongARM devices are placed in mirrored order in their rows, but their
stubs land on tracks in the order the channel assigns them, so the wiring of the two halves differs in length.

The C-extracted comparator_pair was simulated in place of its schematic inside the window at tt, before the
StrongARM's inputs were isolated; it was not run again on the layout of commit 90cc128. The run deck
that ``signoff run signoff/window.toml`` wrote for the overdrive bench at tt on the tree of commit 645a313 was
copied, the schematic comparator_pair in its cells.spice replaced by signoff's extracted netlist of the same run
(615 capacitors, no resistors), and the copy run with ngspice and measured with ``benches/measure.py overdrive``
(723 s of CPU).

.. list-table::
   :header-rows: 1

   * - figure
     - schematic
     - extracted
     - difference
   * - upper trip point (mV)
     - 0.425
     - -1.025
     - -1.45
   * - lower trip point (mV)
     - 0.475
     - -0.875
     - -1.35
   * - window ratio (dB)
     - 1.5810
     - 1.5841
     - +0.003
   * - decision at 5 mV (ns)
     - 3.60
     - 6.35
     - +2.75
   * - decision at 50 mV (ns)
     - 3.18
     - 5.40
     - +2.22
   * - hysteresis (mV)
     - 0
     - 0.05
     - one step of the ramp
   * - shortest auto-zero (ns)
     - 496.0
     - 492.6
     - -3.4

Two more copies kept only some of the extracted capacitors: those with a terminal on a summing node (70 of 615),
and those with a terminal on a StrongARM node (ZP, ZN, XP, XN, XT) or an SR-latch output or input (323 of 615).

.. list-table::
   :header-rows: 1

   * - capacitors kept
     - upper (mV)
     - lower (mV)
     - decision at 5 mV (ns)
   * - none (schematic)
     - 0.425
     - 0.475
     - 3.60
   * - summing nodes
     - 1.375
     - 1.375
     - 3.58
   * - latch nodes
     - -2.075
     - -1.875
     - 6.75
   * - all
     - -1.025
     - -0.875
     - 6.35

The summing nodes' wiring moves both trip points up by about 0.9 mV and leaves the decision time alone, while the
latch wiring moves them down by about 2.4 mV and adds 3.2 ns, so the two partly cancel. The latch nodes' wiring
is not the same in the two halves (the channels assign tracks in their own order). An offset of the StrongARM
reaches VPK divided only by the preamplifier's gain, because output offset storage does not cancel it, which is the
likely path, though no run has separated it from the flag path's delay. With
the Monte Carlo sigma of the schematic (0.66 mV), the extracted upper trip point would reach -3.0 mV at three sigma,
on the offset_upper_mc limit, so the extracted comparator may miss the offset rows. Matching the latch halves'
wiring is the next layout change (abelock:study:extracted_comparator in signoff/pending). The resistive view is not
built (W5 of the design review).

Support cells
~~~~~~~~~~~~~

``python -m abelock.layout.support`` (part of ``make``) draws the rest of the window as three cells, each from the
subcircuit of the same name that the sizing script writes into the window netlist, so the schematic of each cell is
its LVS schematic. The window's schematic is those three cells and ``comparator_pair``, wired at the top level.

.. list-table::
   :header-rows: 1

   * - cell
     - contents
     - size (um)
     - area (um2)
     - devices
   * - bias
     - beta multiplier with its resistor and start-up, cascode bias, tail mirror, the copy into TN for the timers,
       VDDA level detector, bias-good, and the wake-up count's reset (WAKE_RN)
     - 101.0 by 79.8
     - 8,062.6
     - 164
   * - clock
     - up-shifters of CLK and PD with the PD hold while VCCD is lost, the loss-of-VCCD detector, the clock gate,
       the timers' own mirror, the latch phase with its time-out, the strobe's delay chain, the auto-zero and
       bottom-plate phases, and the preamplifier reset
     - 83.8 by 73.0
     - 6,114.0
     - 140
   * - flags
     - the wake-up count (three ``hv_dffr``), the flag gating and the down-shifters to VCCD
     - 92.6 by 43.5
     - 4,030.3
     - 150

The device counts are those of the extracted netlists, dummies included. The areas are signoff's
``CELL.area_um2`` in ``signoff run signoff/window.toml --only drc,lvs,pex``, on the tree of commit 11ac6a8 for
flags and on the tree that carries W8 and W9 for bias and clock, where all three passed drc (Magic's full rules and the KLayout deck), lvs and pex with ``parasitics = "c"``. ``make
check-layout`` passes on them: their guard rings, the dummy fingers of the multiplier pair, the timer capacitors'
shield and the kit deck's front-end rules.

Every transistor of a cell's subcircuit, through the project's gates, is drawn by the fet primitive in the order of
the netlist, with devices wider than 2 um split into fingers. The devices are cut into tiers of whole gates of about
equal length. A tier is an NMOS row in a p+ ring, a channel of metal-3 lanes above it, and the PMOS row in an n+ ring,
mirrored so that its stubs come down into the same channel. PMOS whose body is VCCD (the first inverter of each
up-shifter and the down-shifters) sit in a row of their own, in a separate n-well 3 um further along. A stub from
below and one from above that pass each other within 0.45 um force their nets' lanes into order (the lower stub's
net below), and a device whose stubs would close a loop of such orders is moved along its row until they do not.
Lanes are then given left edge first, each net above every net it must pass. Nets that reach more than one channel,
and every port, take a metal-4 column. Every port ends at the cell's lower edge and is labelled there on metal 4.

Blocks from the primitives sit below the first tier or above the last. Their metal-2 pins are led aside to metal-4
columns, and a block's ring is tied at its upper right corner.

.. list-table::
   :header-rows: 1

   * - block
     - cell
     - drawn as
   * - multiplier pair
     - bias
     - the ratioed pair, K = 4: the diode (2/4 um) and four fingers of 2/4 um with their source on the resistor, in
       one row B B A B B with dummies
   * - tail mirror
     - bias
     - the cascoded mirror over three pairs of rows, 1:12:12 in units of two 1/4 um fingers under 1/1 um cascodes,
       common-centroid in x and y
   * - resistor
     - bias
     - one straight xhigh_po of 0.35 by 34.28 um in its own p+ ring, turned to lie along the cell
   * - timer capacitors
     - clock
     - two 2 um MIM units (time-out and preamplifier reset) side by side under a metal-5 shield on VSS, with no
       dummy ring, because a 2 um dummy leaves Magic no whole top contact beside its via4

The timers' gates open the clock cell's top tier, right under their capacitors, to keep their nodes short.

Drawing the multiplier pair and the mirror as matched units changed the bias. The earlier schematic had one 8/4 um
device against the 2/4 um diode and one 24/4 um output against a 2/4 um reference, whose narrow-width effects made
the ratios differ from 4 and 12. With equal units the tails carry 2.96 uA at tt (``tests/cases/support_figures.py``
below) against 3.64 uA before (``tests/cases/bias_probe.py`` on commit 645a313).

The figure each cell sets was measured at tt on its schematic and on its C-extracted netlist, each cell alone
(``PYTHONPATH=. .venv/bin/python tests/cases/support_figures.py RUN SPICEINIT`` with the tt run folder of
``signoff sim signoff/window.toml powerdown --corner tt --schematic`` and the netlists of ``signoff extract`` on the
tree of commit dc270db; 13 s of wall time, 27 s of CPU for six runs):

.. list-table::
   :header-rows: 1

   * - figure
     - hand
     - schematic
     - extracted
     - difference
   * - tail current, each (uA)
     - 4.8
     - 2.9635
     - 2.9636
     - +0.00 %
   * - VDDA_OK rise (V)
     - 3.05
     - 2.5685
     - 2.5819
     - +0.52 %
   * - VDDA_OK fall (V)
     - 2.97
     - 2.4787
     - 2.4689
     - -0.40 %
   * - latch-phase time-out (ns)
     - 114
     - 62.48
     - 107.16
     - +71.5 %
   * - preamplifier reset (ns)
     - 114
     - 59.95
     - 119.21
     - +98.8 %
   * - auto-zero with the time-out taken (ns)
     - 386
     - 436.98
     - 391.25
     - -10.5 %
   * - UP delay from Q_UPPER, 10 fF load (ns)
     - none
     - 0.50
     - 1.33
     - +163 %

The tails' hand figure is the record's 12 times 0.4 uA. The timers' is the record's (C + 8 fF) (VDDA / 2) / I with
the simulated reference of 0.247 uA, which also drives the clock cell's bench, since W8 into an NMOS diode of the
multiplier's size on TN (before, through a PMOS diode of the timers' size on BP). With the timers on their own
mirror and the capacitor on ``bt``, the same script (the tt header of an overdrive run folder, the tree that
carries W8 and W9) gave a time-out of 62.91 ns and 112.69 ns, a preamplifier reset of 59.68 ns and 121.69 ns and
auto-zero of 436.55 ns and 385.66 ns, schematic and extracted, with the tails and levels as above within 0.4 %. The timers and the flag path differ by more than 5 %, all from wiring. In an earlier run of the same benches
with a 0.30 uA reference, removing the extracted netlist's wiring capacitors brought the time-out from 89.5 ns to
49.5 ns (51.2 ns on the schematic) and the UP delay from 1.33 ns to 0.62 ns. The time-out node carries 14.0 fF of
wiring (5.39 fF to VSS, most of it the capacitor's top-plate strap under the shield, 1.79 fF to the reset timer's
node, 1.53 fF to VDDA and 1.52 fF to ck_b) beside its 9.09 fF capacitor, and the reset node 16.0 fF. The record
allows 8 fF for gates and wiring, so the extracted time-out lies within 7 % of its hand figure, while the schematic,
with about 1 fF, runs short. Auto-zero with the time-out taken stays above 300 ns at tt. BP, the mirror gate that
the timers share with the bias cell, carries 20.6 fF of wiring in the clock cell, 2.58 fF of it to ck_b, so each
clock edge kicks the reference; the window's layout is to keep BP off the clock lines. The flag path's four nets
carry 8 fF to 12 fF each, which adds 0.8 ns to a path whose budget is the decision time's.

The VDDA_OK thresholds are below the plan's release near 2.7 V, and are listed under W3 in signoff/pending.

Timer currents and the tails
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The tails follow BP. Until the timers took their own mirror, both timers' sources were PMOS on BP whose drains a
series switch cut off between uses, so each drain swung by about 3 V on every clock edge and kicked BP through its
gate-drain capacitance and the clock cell's wiring. ``tests/cases/tail_probe.py`` measures the effect. It runs the
window schematic with the extracted bias and clock cells (``signoff extract signoff/window.toml bias clock``) for
eight periods at 1 MHz, with a 0 V source in each tail net, and gives each tail's mean over the 20 ns before the last
strobe and over the 20 ns before SAZ falls after it::

    python tests/cases/tail_probe.py deck RUN OUT --extracted bias clock
    (cd OUT && ngspice -b run.sp)
    python tests/cases/tail_probe.py measure OUT

RUN is an overdrive run folder of the corner (``signoff sim signoff/window.toml overdrive --corner tt`` or
``sf_cold_low``, and ``signoff sim signoff/crossings.toml overdrive --corner ff_cold_high_res_high``, each stopped
once it had written the folder). The residual of a preamplifier offset came from offset run folders of the same
corners (``signoff sim signoff/design.toml offset --schematic --samples 0 --corner CORNER``, and for the crossing a
copy of signoff/crossings.toml with the offset bench added, each stopped once written), whose cells.spice was
replaced by ``python tests/cases/window_probe.py netlist OUT/cells.spice --extracted bias clock``. Each folder and a
copy from ``python tests/cases/preamp_offset_probe.py RUN SPICEINIT OUT`` (10 mV in series with each preamplifier's
positive input, an empty .spiceinit) ran with ngspice alone, and ``benches/measure.py offset`` read both. Before is
commit 52a5014 and after is the tree that carries W8 and W9 with the capacitor on ``bt``.

.. list-table::
   :header-rows: 1

   * - corner
     - upper tail at the strobe, before SAZ falls (uA), before
     - the same, after
     - trip shift by 10 mV of preamplifier offset, upper and lower (mV), before
     - the same, after
   * - tt
     - 2.677, 2.932 (+9.53 %)
     - 2.959, 2.961 (+0.07 %)
     - -0.05, -0.10
     - +0.05, +0.05
   * - sf_cold_low
     - 1.964, 2.225 (+13.29 %)
     - 2.228, 2.230 (+0.07 %)
     - +0.05, 0
     - +0.05, 0
   * - ff, -40 C, 3.6 V, R and C high
     - 1.734, 2.076 (+19.68 %)
     - 1.992, 1.995 (+0.16 %)
     - +0.20, +0.15
     - +0.15, +0.15

The lower tail agreed with the upper within 0.15 % in every run. The offset runs move in 0.05 mV steps, the
search's ramp. The trip points without the source were 0.225 mV and 0.275 mV above VREF (1 + k) at tt before and
0.375 mV and 0.425 mV after. Without the capacitor on ``bt`` the residual at the crossing was 0.35 mV for both
comparators, because the longer preamplifier reset left less of auto-zero for storage, and the tails moved by
+0.08 %, +0.07 % and +0.18 %. Each offset run took 520 s to 590 s of CPU, six to twelve at once on eight cores.

Window layout
~~~~~~~~~~~~~

.. figure:: window.svg

   The window, drawn by ``doc/floorplan.py`` from build/gds/window.gds, which ``python -m abelock.layout.window``
   (part of ``make``) writes from the same record as its cells.

``comparator_pair`` leads each of its ports on a metal-3 lane of its own to its left edge. The lanes lie 0.63 um
apart across the 15.6 um between the two comparators' channels, where the StrongARM and switch rows' guard rings and
the gap between the comparators leave metal 3 free. The five nets whose columns lie right of the nmos rows (TAIL of
each comparator, ISOLATE, SAZB and PRSTB) take the gap itself, because the pairs' leads fill metal 3 above and below
it there. The ground leaves on a 2 um metal-1 bar along the gap, which also ties the pair's outer ring. No lane
passes over the summing-node switches except VDDA's, and the lowest track of each comparator's first channel, VSS,
lies between the lanes and that channel's SUMN and SUMP tracks. The lanes leave the pair's area as it was
(19,721 um2).

The support cells stand left of the pair in one column inside a p+ ring on VSS, which lies between their digital
swings and the pair:

.. list-table::
   :header-rows: 1

   * - cell
     - place
     - ports face
   * - clock
     - above the pair's lanes
     - down, onto the central channel
   * - flags
     - below the pair's lanes, turned over
     - up, onto the central channel
   * - bias
     - below flags, turned over
     - up, onto a channel of its own

Each net between the clock cell, the flags cell and the pair runs straight along the central channel on the pair's
own lane, so the phases, the SR latches' set and reset and the decisions need no turn. The clock and flags cells'
own nets (CLK, PD, VCCD, CK, WAKE_RN, UP, DOWN, the bias nets) take lanes above and below the pair's. The flags cell
is moved left until no two of their metal-4 drops would meet, which at the present sizes is 3.9 um. Between the ring
and the pair a spine of metal-4 tracks carries the bias nets up to the central channel, and the inputs and VDDA up
to the top edge. The mirror gate BP runs between a ground track and the 1.5 um VDDA track, and no clock line runs in
the spine.

.. list-table::
   :header-rows: 1

   * - port
     - edge
     - metal
   * - CLK, PD, UP, DOWN, VCCD, VSS
     - left, facing the counter
     - metal 3
   * - VPK, VREF, VDDA
     - top, beside the pair
     - metal 4

The window spans 242.9 by 229.7 um (55,796 um2 of bounding box, signoff's ``window.area_um2``), of which the four
cells take 37,928 um2, on the tree that carries W8 and W9 (242.9 by 231.9 um and 56,328 um2 at commit d21109e). The column of support cells is 229.7 um tall against the pair's 153.5 um, so the space below the pair is
empty. The guard-ring, dummy-finger and MIM-shield checks and the kit deck's front-end rules pass on the window in
``make check-layout``, and ``signoff run`` passes it in drc, lvs (9 ports; signoff's flat extracted netlist holds
832 device lines, seven more than at commit d21109e) and pex.

Nesting the latch tracks, tried
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The channels stack the tracks of each differential pair on neighbouring lanes, one pair above the other, so the
upper track of one pair lies next to the lower track of the next only. In the extracted pair of commit 93294c8
(``signoff extract``) LP had 3.74 fF to XN where LN had 0.10 fF to XP, and LP carried 3.44 fF more than LN. Commit
06f919d nested ON and OP, XP and XN, LP and LN wherever their tracks ran side by side along at least a quarter of
the shorter one (ON, XP, LP, LN, XN, OP), at the same lane counts and area. That brought the figures to 1.54 fF
against 0.10 fF and 1.23 fF, but ``signoff sim signoff/design.toml offset --corner tt --samples 0`` on the extracted
window moved the trip points from 3.975 mV and 4.125 mV (stacked) to 4.675 mV and 4.825 mV (nested), so the change
was taken out again. The StrongARM's remaining imbalance lies in the rows' stubs and columns, which no lane order
reaches (see Results on the extracted window).

Results on the extracted window
-------------------------------

From commit 06f919d on, the benches take the window's netlist as signoff extracts it from build/gds/window.gds
with capacitance alone (4,654 fF of wiring), so every row is judged on the laid-out block.

The CI run of commit d21109e (``bash .ci/run`` on a clean clone with an empty HOME, ``signoff run
signoff/window.toml``) gave these figures of the overdrive bench:

.. list-table::
   :header-rows: 1

   * - corner
     - upper (mV)
     - lower (mV)
     - ratio (dB)
     - decision at 5 mV (ns)
     - decision at 50 mV (ns)
     - hysteresis (mV)
     - shortest auto-zero (ns)
   * - tt
     - 3.975
     - 4.125
     - 1.5658
     - 14.80
     - 13.69
     - 0
     - 485.6
   * - ss_hot_low
     - 3.025
     - 3.225
     - 1.5682
     - 21.71
     - 20.79
     - 0
     - 478.7
   * - sf_cold_low
     - 4.150
     - 4.225
     - 1.5668
     - 15.17
     - 14.26
     - 0.05
     - 489.1
   * - ff_cold_high
     - 4.200
     - 4.375
     - 1.5645
     - 10.68
     - 9.65
     - 0.05
     - 489.8
   * - fs_hot_high
     - 2.825
     - 3.075
     - 1.5678
     - 16.41
     - 15.39
     - 0
     - 483.3

decision_time, hysteresis, autozero and both hand trip rows are met at every corner they hold. hand_decision misses
(below). The same run gave these figures of the other benches:

.. list-table::
   :header-rows: 1

   * - corner
     - supply_current at 100 kHz and 3.3 V (uA)
     - powerdown_current (nA)
     - flag_integrity at 100 kHz (ns)
     - flag_integrity at 1 MHz (ns)
   * - tt
     - 9.28
     - 434.4
     - 4,342.5
     - 3,612.1
   * - ss_hot_low
     - 10.24
     - 398.5
     - 10.7
     - 985.6
   * - sf_cold_low
     - 7.69
     - 369.1
     - 3,962.2
     - 3,737.9
   * - ff_cold_high
     - 8.99
     - 524.7
     - 13,918.6
     - 2,780.7
   * - fs_hot_high
     - 11.84
     - 542.2
     - 3,796.0
     - 2,232.1

supply_current is met at every corner, 0.5 uA to 2.5 uA above the schematic's, which is the wiring's charge at
100 kHz. The stretch row powerdown_current is met, but at 369.1 nA to 542.2 nA against 89.4 nA to 208.5 nA on the
schematic, and the cause has not been looked for (abelock:study:powerdown_extracted in signoff/pending).

flag_integrity misses at every corner and both clocks. In every run a flag rises while VDDA lies below 3.0 V. On
the 20 us ramp at tt and 1 MHz, WAKE_RN follows VDDA from about 1 V until the bias starts and resets it at VDDA
1.88 V, and DOWN and then UP rise from VDDA 1.14 V on. Through the dip to 1.2 V at ff_cold_high and 100 kHz,
WAKE_RN stays released and DOWN rises and holds for 11 us. This is W3 of the design review again: the wake-up count
runs at supplies where nothing else can be trusted. The schematic's comparators could not decide there and hid it,
and the extracted ones can. The level detector's reset at any low supply is issue 24's.

Offset
~~~~~~

``signoff sim signoff/design.toml offset --corner tt --samples 0`` on the tree of commit e15aa6e put the upper trip
point 3.975 mV and the lower 4.125 mV above VREF (1 + k), with a window ratio of 1.5658 dB. The schematic gives
0.425 mV and 0.475 mV, so both offset rows miss their 3 mV before any mismatch, and offset_upper_corners and
offset_lower_corners miss at tt.

Fourteen of the forty Monte Carlo samples of ``signoff sim signoff/design.toml offset --corner tt -j 7`` ran on the
same tree before the run was stopped to free the machine for CI:

.. list-table::
   :header-rows: 1

   * - figure
     - mean
     - sigma
     - mean - 3 sigma
     - mean + 3 sigma
     - limits
   * - upper trip point (mV)
     - 3.096
     - 1.240
     - -0.623
     - 6.815
     - -3 to 3
   * - lower trip point (mV)
     - 3.793
     - 1.212
     - 0.157
     - 7.429
     - -3 to 3
   * - window ratio (dB)
     - 1.557
     - 0.029
     - 1.471
     - 1.643
     - 1.3 to 1.7

The sigmas are the samples' standard deviation. They are nearly twice the schematic's (0.663 mV and 0.738 mV),
because the latch nodes' wiring passes less of the preamplifier's output to the StrongARM, whose own mismatch then
counts for more. The window ratio stays inside its row.

The thresholds bench, with the counter toggling, ran at tt at both clocks and at the other corners at 1 MHz
(``signoff sim`` of the thresholds bench with ``--corner tt`` and with ``--corner
ss_hot_low,ff_cold_high,sf_cold_low,fs_hot_high --at fclk=1e6``, the bench allowed 90 minutes a run as
signoff/design.toml now allows it, 2,000 s to 2,100 s of CPU a run with six at once, against 786 s on the schematic
of commit 1c07080):

.. list-table::
   :header-rows: 1

   * - corner
     - clock
     - upper (mV)
     - lower (mV)
     - ratio (dB)
   * - tt
     - 100 kHz
     - 3.675
     - 3.875
     - 1.5658
   * - tt
     - 1 MHz
     - 3.975
     - 4.125
     - 1.5658
   * - ss_hot_low
     - 1 MHz
     - 3.025
     - 3.225
     - 1.5682
   * - ff_cold_high
     - 1 MHz
     - 4.225
     - 4.375
     - 1.5649
   * - sf_cold_low
     - 1 MHz
     - 4.175
     - 4.225
     - 1.5673
   * - fs_hot_high
     - 1 MHz
     - 2.825
     - 3.075
     - 1.5678

The counter's coupling moved no trip point at tt and 1 MHz from the offset bench's. The four other corners at
100 kHz were not run.

The offset is the StrongARM's. ``tests/cases/window_probe.py`` builds the schematic window with chosen cells taken
from ``signoff extract``, steps VPK across the upper trip point on alternate periods and reads the comparator's
nodes just before each strobe. With VPK at VREF (1 + k) plus and minus 2 mV, SUMP - SUMN came out within 0.4 mV of
the schematic's in every variant, so the summing nodes store the input as drawn. With only ``comparator_pair``
extracted (as built before commit 06f919d), the upper comparator decided that VPK lay below its trip point with VPK
2 mV above it, although its latch inputs held -8.1 mV (LP - LN) where the schematic's decided correctly from
-9.6 mV. With the nested tracks of commit 06f919d it did the same with VPK 1, 2 and 4 mV above. The two halves of the
StrongARM are wired unequally:

.. list-table::
   :header-rows: 1

   * - node
     - positive half (fF)
     - negative half (fF)
   * - LP and LN, in all
     - 37.29
     - 33.85
   * - LP to XN, and LN to XP
     - 3.74
     - 0.10
   * - ZP and ZN to VREF
     - 3.65
     - 0.34
   * - GP and GN to VREF
     - 1.83
     - 0.12
   * - XP and XN to the tail node XT
     - 5.94
     - 2.45

The figures are the upper comparator's in ``signoff extract signoff/window.toml comparator_pair`` on the tree of
commit 93294c8, and the window's lanes left them as they were. The latch nodes' wiring also leaves 0.45 of the
preamplifier's output on the latch inputs, against 0.72 on the schematic, so the StrongARM's offset reaches VPK
divided by about five. Output offset storage does not cancel it. A mirror-symmetric StrongARM, with its devices
placed about one axis and its tracks in mirrored order, is the next layout change (abelock:study:extracted_comparator
in signoff/pending).

Decision time
~~~~~~~~~~~~~

The decision at 50 mV takes 13.69 ns (CI run of commit d21109e) at tt against 2.98 ns on the schematic, so hand_decision misses. The same
probe with 50 mV steps timed the strobe's path. With only the clock cell extracted, CK follows the CLK edge after
4.14 ns (0.98 ns on the schematic) and LATCH after 5.94 ns (1.89 ns), and with only the flags cell extracted the
flag follows Q_UPPER after 1.59 ns (0.42 ns on the schematic) and the CLK edge after 4.40 ns (2.98 ns). The rest comes from the pair and the window's own wiring,
which adds 7 fF to 16 fF to each line between the cells (Q_UPPER 44 fF, LATCH 67 fF, UP 25 fF in all). The sizing
script's estimate of 3.32 ns holds no wiring, and no driver was resized.

Charge-balance model on the extracted window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python -m abelock.azmodel build/extracted/window.spice`` (after ``signoff extract signoff/window.toml window``, tree
of commit e15aa6e) gives the same figures as on the extracted pair alone, because no wire of the window's own
couples to a summing node:

.. list-table::
   :header-rows: 1

   * - comparator
     - model (mV)
     - parasitic (mV)
     - switching nets (mV)
     - summing nodes in the probe (mV)
     - offset bench (mV)
   * - upper
     - 0.017
     - -0.246
     - 0.262
     - 0.16
     - 3.975
   * - lower
     - 0.020
     - -0.267
     - 0.287
     - not run
     - 4.125

The probe column is where SUMP - SUMN before the strobe crosses zero, interpolated from VPK 2 mV above and below the
trip point on the whole extracted window as built before commit 06f919d, which differs from commit e15aa6e only in
the length of the top pins' tracks and the left pins' lanes. On the schematic
the same gives 0.43 mV against the overdrive bench's 0.425 mV, which the model puts at 0.000 mV, so about 0.4 mV is
charge injection that the model leaves out. The offset bench holds the StrongARM's offset as well.
``tests/test_azmodel.py`` holds the model within 5 mV of the offset bench on the extracted window, which the
nearest wrong answer (upper and lower exchanged, 79 mV) fails by far.

RC view
~~~~~~~

``make views`` (part of ``make``) runs ``abelock/views/rc.tcl`` in Magic on build/gds/window.gds: it flattens the
window, extracts it with resistance on every net but VDDA, VCCD and VSS (``extresist``, tolerance 10) and writes
build/views/window_rc.spice with the schematic's port order, in 6 s to 8 s. The netlist holds 5,466 resistors, none
above 1.37 kOhm, against the 10,603 of the pair's earlier RC netlist with its supply meshes, and passes signoff's lvs
and pex as the window's extracted netlist (``extracted = "build/views/window_rc.spice"`` in a scratch
configuration). Magic's ``extresist`` turns the coupling capacitance of every resisted net into capacitance to the
substrate, so the view holds 527 fF between nets where the C netlist holds 1,959 fF.

One overdrive run at tt compares the views (``signoff sim`` of that scratch configuration with ``minutes = 240``,
against ``signoff sim signoff/window.toml overdrive --corner tt``, both on the window as built before commit
06f919d, which differs from commit e15aa6e only in the length of the top pins' tracks and the left pins' lanes):

.. list-table::
   :header-rows: 1

   * - figure
     - C netlist
     - RC view
   * - upper trip point (mV)
     - 3.975
     - 3.525
   * - lower trip point (mV)
     - 4.125
     - 3.425
   * - window ratio (dB)
     - 1.5658
     - 1.5729
   * - decision at 5 mV (ns)
     - 14.80
     - 17.33
   * - decision at 50 mV (ns)
     - 13.69
     - 16.34
   * - hysteresis (mV)
     - 0
     - 0
   * - shortest auto-zero (ns)
     - 485.6
     - 484.2
   * - CPU (s)
     - not timed
     - 2,746

The wires' resistance slows the decision by 2.5 ns and moves the trip points by 0.45 mV and 0.70 mV, but these
differences also hold the coupling that the RC view has turned into capacitance to the substrate, so they bound the
resistance's effect rather than measure it (abelock:study:rc_coupling).


Results on the schematic
------------------------

Until the window was laid out (commit 06f919d), the overdrive bench ran at every corner on the schematic in CI.
The figures below are from the CI run of commit f55d7f2 (``bash .ci/run`` on a clean clone, ``signoff run signoff/window.toml``, trtol 7). Its search approaches each
trip point from below and from above, each time after two reads 20 mV on the other side, and reports the centre
against VREF (1 + k) of the drawn units and the difference as the hysteresis.

.. list-table::
   :header-rows: 1

   * - corner
     - upper (mV)
     - lower (mV)
     - ratio (dB)
     - decision at 5 mV (ns)
     - decision at 50 mV (ns)
     - hysteresis (mV)
     - shortest auto-zero (ns)
   * - tt
     - 0.425
     - 0.475
     - 1.5810
     - 3.38
     - 2.98
     - 0
     - 496.3
   * - ss_hot_low
     - 0.425
     - 0.475
     - 1.5810
     - 4.83
     - 4.51
     - 0
     - 494.8
   * - sf_cold_low
     - 0.275
     - 0.275
     - 1.5826
     - 3.34
     - 3.08
     - 0
     - 497.1
   * - ff_cold_high
     - 0.475
     - 0.525
     - 1.5808
     - 2.49
     - 2.16
     - 0
     - 497.2
   * - fs_hot_high
     - 0.625
     - 0.675
     - 1.5802
     - 3.87
     - 3.49
     - 0
     - 495.5

The CI run of commit 1c07080, before the multiplier pair and the tail mirror were drawn in equal units, gave the same
decision times and hysteresis, and upper trip points 0.05 mV higher at tt, ff_cold_high and fs_hot_high. ``signoff
sim signoff/window.toml overdrive --schematic --corner tt,sf_cold_low,ss_hot_low,ff_cold_high,fs_hot_high -j 5`` on
the netlists of commit 90cc128 gave trip points within 0.05 mV of these and decisions at 5 mV 0.17 ns to 0.44 ns
slower.

Before the StrongARM's inputs were isolated and the cross-coupled loads narrowed (commit 645a313), the trip points
lay up to 0.05 mV lower and the decisions were up to 0.25 ns faster.

On the netlists of commit 90cc128, ``signoff sim signoff/window.toml overdrive --corner ss_hot_low,fs_hot_high
--schematic -D trtol=1 -j 2`` gave at fs_hot_high the same trip points, ratio and hysteresis as trtol 7 and decision
times within 0.004 ns, but at ss_hot_low ngspice stopped at 42.0015 us, 1.5 ns after a falling CLK edge, with a time
step too small on the source of PD, so the comparison at ss_hot_low is open on those netlists
(abelock:study:wakeup_step). On the netlists of commit 645a313,
``signoff sim signoff/window.toml overdrive --corner ss_hot_low --schematic -D trtol=1`` gave the same trip points,
ratio and hysteresis as trtol 7, and decision times within 0.01 ns, at 839 s of CPU against 483 s. The same at
fs_hot_high gave the same figures with decision times within 0.005 ns, at 901 s against 458 s. Before the hold
PMOS of the SR latch's gates and the self-timed latch phase (commit e3311bd, trtol 1) the search found no upper trip
point at ss_hot_low, because the comparator repeated its previous decision by more than 0.25 mV, and at trtol 7 the
flags flipped within one time step at ss_hot_low and fs_hot_high.

With the summing-node switches of W 1 and 2 um (commit 1f46d82) both trip points lay 2.4 to 2.5 mV below
VREF (1 + k) at ss_hot_low, because auto-zero left 0.6 to 0.9 mV on the summing nodes there. The design review
gives the steps and the runs that led to the present sizes.

The thresholds bench, with the testbench counter stepping between codes 31 and 32 on the shared package model, runs
outside CI. ``signoff sim signoff/design.toml thresholds --schematic -j 4`` on the netlists of commit 645a313 gave
the figures below; it has not been run since the StrongARM's inputs were isolated (commits 507c165 and 90cc128):

.. list-table::
   :header-rows: 1

   * - corner
     - clock
     - upper (mV)
     - lower (mV)
     - ratio (dB)
   * - tt
     - 100 kHz
     - 0.375
     - 0.425
     - 1.5811
   * - tt
     - 1 MHz
     - 0.425
     - 0.475
     - 1.5810
   * - ss_hot_low
     - 100 kHz
     - 0.375
     - 0.375
     - 1.5822
   * - ss_hot_low
     - 1 MHz
     - 0.375
     - 0.425
     - 1.5811
   * - sf_cold_low
     - 100 kHz
     - 0.225
     - 0.225
     - 1.5828
   * - sf_cold_low
     - 1 MHz
     - 0.225
     - 0.275
     - 1.5817
   * - ff_cold_high
     - 100 kHz
     - 0.475
     - 0.475
     - 1.5819
   * - ff_cold_high
     - 1 MHz
     - 0.475
     - 0.525
     - 1.5808
   * - fs_hot_high
     - 100 kHz
     - 0.575
     - 0.625
     - 1.5804
   * - fs_hot_high
     - 1 MHz
     - 0.625
     - 0.675
     - 1.5802

Every figure meets offset_upper_corners, offset_lower_corners (within 3 mV) and window_ratio (1.3 dB to 1.7 dB) on
the schematic, and at 1 MHz each is the overdrive bench's figure without the counter, so the counter's coupling
through the package model moved no trip point by a step of the search (0.05 mV).

Forty Monte Carlo samples of the offset bench at tt (``signoff sim signoff/design.toml offset --corner tt
--schematic``, netlists of commit 645a313, trtol 7) gave 39 values; they have not been run since the StrongARM's
inputs were isolated. In sample 13 ngspice stopped at 2.50 us, about
2 ns after a rising CLK edge of the wake-up, with a time step too small at the bench's VPK source, so signoff reports
the three rows as not measured. The deck of sample 13, rerun with ngspice outside signoff at trtol 1, finished and gave -0.375 mV,
0.575 mV and 1.564 dB (415 s of CPU), so the stop comes with the looser time-step control of trtol 7. The other 39
samples give these figures:

.. list-table::
   :header-rows: 1

   * - figure
     - mean
     - sigma
     - mean - 3 sigma
     - mean + 3 sigma
     - limits
   * - upper trip point (mV)
     - 0.449
     - 0.663
     - -1.541
     - 2.439
     - -3 to 3
   * - lower trip point (mV)
     - 0.501
     - 0.738
     - -1.713
     - 2.715
     - -3 to 3
   * - window ratio (dB)
     - 1.581
     - 0.020
     - 1.520
     - 1.642
     - 1.3 to 1.7

The sigmas are close to the 0.68 mV and 0.61 mV that the capacitor mismatch alone gives by the record. No sample
started a ramp with its flag already high, which 3 of 40 samples did before the hold PMOS.

Charge-balance model
~~~~~~~~~~~~~~~~~~~~

``python -m abelock.azmodel NETLIST`` predicts each comparator's trip point from the capacitors on its summing
nodes. It reads the schematic (flattened through the comparator subcircuits) or the flat extracted netlist, takes
every MIM unit by the kit's area and perimeter terms and every wiring capacitor with a terminal on SUMP or SUMN, and
solves the charge balance of all summing nodes together, with every other net at its level when SAZ falls and in the
compare phase before the strobe. A net without a level in the model's table stops it. The offset against
VREF (1 + k), with k the ratio of drawn unit counts, is split into a drawn part (the MIM values of C_th and C_in), a
parasitic part (the rest of the capacitance to the bottom plates and to fixed nets) and the share of each switching
net. Transistor capacitance, charge injection and the preamplifier's residual after auto-zero are outside the model
and are left to the offset bench.

The figures below are from the netlists of commit e521efb (``make layouts netlists``, then ``signoff extract
signoff/window.toml comparator_pair`` for build/extracted/comparator_pair.spice). The bench column is the overdrive
bench at tt in the CI run of commit f55d7f2.

.. list-table::
   :header-rows: 1

   * - netlist
     - comparator
     - offset (mV)
     - drawn (mV)
     - parasitic (mV)
     - switching nets (mV)
     - bench (mV)
   * - schematic
     - upper
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.425
   * - schematic
     - lower
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.475
   * - extracted
     - upper
     - 0.026
     - 0.000
     - -0.246
     - 0.272
     - not run
   * - extracted
     - lower
     - 0.005
     - 0.000
     - -0.267
     - 0.272
     - not run

On the schematic the summing nodes carry only MIM units of one size, so the model puts both trip points exactly
on VREF (1 + k). The 0.4 mV to 0.5 mV that the bench finds at tt therefore comes from the switches and the
preamplifier. tests/test_azmodel.py holds the model's schematic offsets within 2 mV of the bench's.

In the extracted pair the wiring from SUMP to BIN (24.5 fF) and to BTH (7.0 fF upper, 5.8 fF lower) adds about
0.7 % to C_in and C_th alike, and leaves the ratio within 0.02 mV. The parasitic part comes from the 0.27 fF and
0.13 fF that SUMN has to BIN and BTH. Because SUMN carries a ninth of SUMP's capacitance, a femtofarad of coupling
moves it about nine times as far as it moves SUMP. SAZ and SAZB each move the trip points by about 2.5 mV in
opposite directions (upper +2.566 mV and -2.294 mV, lower +2.452 mV and -2.180 mV), and cancel to 0.27 mV only
because their coupling to SUMN is nearly equal (0.38 fF and 0.39 fF). Note that the model swings both lines rail to
rail, so these two shares are bounds. Coupling added from one of them to SUMN alone shifts the trip point by about
8 mV per femtofarad.

The extracted comparator of commit 645a313, simulated inside the window (Layout, above), moved both trip points up
by about 0.9 mV with only its summing nodes' capacitors kept. The model gives 0.03 mV on the layout of commit e521efb. On the extracted window the
summing nodes hold within 0.4 mV of the schematic's and the offset comes from the StrongARM (Results on the extracted
window).

Corner crossings and the preamplifier's offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff/crossings.toml adds the crossings that CI leaves out. ``signoff sim signoff/crossings.toml overdrive
--schematic --corner ss_cold_low,sf_cold_high_res_high,ff_cold_high_res_high -j 3`` on the netlists of commit
90cc128 gave:

.. list-table::
   :header-rows: 1

   * - crossing
     - upper (mV)
     - lower (mV)
     - decision at 5 mV (ns)
     - hysteresis (mV)
     - shortest auto-zero (ns)
   * - ss, -40 C, 3.0 V
     - 0.275
     - 0.275
     - 4.17
     - 0
     - 495.8
   * - sf, -40 C, 3.6 V, R and C high
     - 0.225
     - 0.225
     - 2.87
     - 0
     - 496.9
   * - ff, -40 C, 3.6 V, R and C high
     - 0.375
     - 0.375
     - 2.67
     - 0
     - 497.0

The hot crossings of the plan, ``signoff sim signoff/crossings.toml overdrive --schematic --corner
ff_hot_low,ff_hot_res_low,fs_hot_res_low,ss_hot_res_low -j 4`` on the same netlists, gave:

.. list-table::
   :header-rows: 1

   * - crossing
     - upper (mV)
     - lower (mV)
     - decision at 5 mV (ns)
     - hysteresis (mV)
     - shortest auto-zero (ns)
   * - ff, 125 C, 3.0 V
     - 0.625
     - 0.675
     - 4.14
     - 0
     - 495.3
   * - ff, 125 C, 3.3 V, R and C low
     - 0.775
     - 0.825
     - 3.80
     - 0
     - 495.4
   * - fs, 125 C, 3.3 V, R and C low
     - 0.725
     - 0.775
     - 4.44
     - 0
     - 494.8
   * - ss, 125 C, 3.0 V, R and C low
     - 0.625
     - 0.675
     - 5.26
     - 0
     - 494.1

Every crossing keeps the trip points within 0.9 mV of VREF (1 + k), no hysteresis and at least 494 ns of auto-zero.
The supply-current crossings of the first review (R5) wait for the supply bench.

The share of a preamplifier offset that auto-zero leaves was probed with ``python tests/cases/preamp_offset_probe.py
RUN SPICEINIT OUT``, which copies an overdrive run folder of signoff with a 10 mV source in series with each
comparator's positive preamplifier input. Each copy of the runs above (commit 90cc128) was run with ngspice (730 s
to 760 s of CPU each, with other runs beside them) and measured with ``benches/measure.py overdrive``, and the
figures below are the trip points minus those of the same deck without the source. The last two columns are the same
on the netlists of commit 645a313, before the StrongARM's inputs were isolated and the cross-coupled loads narrowed.

.. list-table::
   :header-rows: 1

   * - corner
     - upper (mV)
     - lower (mV)
     - upper, 645a313 (mV)
     - lower, 645a313 (mV)
   * - tt
     - +0.05
     - +0.05
     - -1.00
     - -1.00
   * - sf_cold_low
     - 0
     - +0.05
     - -0.75
     - -0.75
   * - ss, -40 C, 3.0 V
     - +0.05
     - +0.10
     - -1.10
     - -1.05
   * - sf, -40 C, 3.6 V, R and C high
     - +0.10
     - +0.10
     - -0.25
     - -0.25
   * - ff, -40 C, 3.6 V, R and C high
     - +0.10
     - +0.10
     - -0.10
     - -0.10

Every residual is at most 0.10 mV, two steps of the search, against 0.5 mV asked. On the netlists of commit 507c165,
with the inputs isolated but the loads at 0.7 of the diode loads, the same probe left 0.05 to 0.10 mV at tt,
sf_cold_low and ss at -40 C, but +0.50 to +0.55 mV at sf, -40 C, 3.6 V with R and C high and +0.60 mV at ff, -40 C,
3.6 V with R and C high, where the preamplifier's output settled with a time constant of about 200 ns (design review,
section Found while probing the preamplifier's offset).

Forty Monte Carlo samples at sf_cold_low (``signoff sim signoff/design.toml offset --corner sf_cold_low --schematic
-j 4`` on the netlists of commit 90cc128, 11,837 s of CPU beside other runs) all finished:

.. list-table::
   :header-rows: 1

   * - figure
     - samples from
     - samples to
     - sigma
     - mean - 3 sigma
     - mean + 3 sigma
     - limits at tt
   * - upper trip point (mV)
     - -1.475
     - 2.175
     - 0.771
     - -2.170
     - 2.455
     - -3 to 3
   * - lower trip point (mV)
     - -1.575
     - 1.725
     - 0.801
     - -2.020
     - 2.785
     - -3 to 3
   * - window ratio (dB)
     - 1.5415
     - 1.6231
     - 0.0207
     - 1.516
     - 1.640
     - 1.3 to 1.7

On the netlists of commit 645a313, before the StrongARM's inputs were isolated, the same run gave the lower trip point
a sigma of 0.937 mV and -2.568 mV to 3.053 mV at three sigma, 0.05 mV past the 3 mV of the offset rows, with one
sample at -3.27 mV. The offset rows are judged at tt, and the cold corner now holds them as well, with 0.2 mV to spare.

The self-timed latch phase removed the collapse at cold that the first review found (3.1 to 3.3 mV at sf_cold_low).
The 1.1 mV that 10 mV at the preamplifier still left on the netlists of commit 645a313 came from the StrongARM's kick
through the offset capacitors, and the isolated inputs with the narrower cross-coupled loads leave at most 0.10 mV
(table above).

The drawn ratio is 1.584 dB. The hand figures of the sizing record agree: the trip points lie within 0.7 mV of
VREF (1 + k) at every corner, and the decision at 50 mV took 3.26 ns at tt against the estimate of 3.32 ns. The
project rows hand_trip_upper, hand_trip_lower and hand_decision hold these at tt, and hysteresis and autozero hold
the comparator's memory and the auto-zero time at every corner, in every sign-off run.

CI budget
---------

Each bench's seconds are the user CPU that ``/usr/bin/time`` gave for one ``signoff sim`` of that bench at tt on the
tree of commit 01e7230 (trtol 7, steps of at most 20 ns), five of them at once on the eight cores of this machine:
``signoff sim signoff/window.toml overdrive --corner tt --schematic``, the same for startup (``--at fclk=1e6`` and
``--at fclk=1e5``), supply (``--at vdd=3.3 --at fclk=1e5``) and powerdown. The offset and thresholds figures are
those of commit 1c07080 (``signoff sim signoff/design.toml offset --corner tt --schematic --samples 2 -j 2``, 517 s
for both samples, and ``signoff sim signoff/design.toml thresholds --corner tt --schematic --at fclk=1e6``), which
have not been timed since. A run at another corner was not timed alone, so the totals scale the tt figure.

.. list-table::
   :header-rows: 1

   * - item
     - runs
     - seconds a run
     - seconds
     - in CI
   * - decision_time, the hand rows, hysteresis and autozero (overdrive bench, 5 corners)
     - 5
     - 760
     - 3,800
     - yes
   * - flag_integrity (startup bench, 5 corners by 2 clocks)
     - 10
     - 706 at 1 MHz, 627 at 100 kHz
     - 6,665
     - yes
   * - supply_current (supply bench, 5 corners)
     - 5
     - 118
     - 590
     - yes
   * - powerdown_current, stretch (powerdown bench, 5 corners)
     - 5
     - 64
     - 320
     - yes
   * - offset_upper_mc, offset_lower_mc, window_ratio_mc (offset bench, 40 samples)
     - 40
     - 258 (commit 1c07080)
     - 10,320
     - no
   * - az_cap_eighth (offset bench again)
     - 40
     - 258 (commit 1c07080)
     - 10,320
     - no
   * - offset and window_ratio corners (thresholds bench with the counter, 5 corners by 2 clocks)
     - 10
     - 786 at 1 MHz (commit 1c07080)
     - about 7,900
     - no
   * - ladder_unit (thresholds bench again)
     - 10
     - 786 at 1 MHz (commit 1c07080)
     - about 7,900
     - no
   * - latch_tail (overdrive bench again)
     - 5
     - 760
     - 3,800
     - no, the fault cannot fail its row

The same runs on the tree of commit 1c07080 took 433 s (overdrive), 386 s and 279 s (startup), 64 s (supply) and
51 s (powerdown). The window's schematic has since taken the support cells' netlists, whose tail mirror and
multiplier pair are written finger by finger with their dummies (about 120 more transistors), and the 100 kHz runs
step at most 20 ns. On the first 15 us of the overdrive deck at tt, the schematic of commit 11ac6a8 took 128.6 s
against 107.3 s for that of commit 9810e49 (ngspice alone on copies of the run deck, side by side while a CI run
shared the machine).

The whole CI of commit f55d7f2 (``bash .ci/run`` on a clean clone with an empty HOME) took 32 min 57 s and 11,244 s
of user CPU (70 s of system), of which ``signoff run`` spent 1,452 s of wall time in spec, 161 s in the faults and
126 s to 130 s in each of drc, lvs and pex, and pytest 150 s. The benches of the table that run in CI add up to
11,375 s by the tt figures, more than the whole CI, so the tt runs above, five at once, took longer than the average
run in CI; the CI total is the figure to budget against. The CI of commit 1c07080 took 23 min 11 s and 8,121 s.

CI has 14,000 s of CPU. The offset Monte Carlo alone would add 10,320 s to the 11,244 s of CI as it is, before the
thresholds bench and the two faults that repeat these benches, so neither fits. The plan's budget of 30 s for an
offset sample is missed by a factor of 8.6. The short forms of issue 17 (a longer bisection in place of most of the
ramp, reads of the comparators' own latches in place of the wake-up count, the overdrive levels of the rows alone)
are not built; by the period counts of the search they would bring an offset sample from about 46 periods to about
36, some 200 s, which still leaves 40 samples at 8,000 s beside the 11,244 s. The thresholds and offset benches are
configured in ``signoff/design.toml``, which includes ``signoff/window.toml`` and adds them, for ``signoff sim
signoff/design.toml BENCH`` while designing.

Extracted window
~~~~~~~~~~~~~~~~

The CI run of commit d21109e, the first on the extracted window, took 49 min 21 s and 18,301 s of user CPU, of which
``signoff run`` spent 2,469 s in spec, 164 s in the faults and 8 s to 22 s in each of drc, lvs and pex, and pytest
124 s. signoff ran eight simulations at once on the eight cores, and each took about as long as its CPU: overdrive
1,192 s to 1,480 s, startup 843 s to 1,079 s, supply 193 s to 234 s and powerdown 104 s to 122 s. Against the tt
figures of the schematic above, the extracted window costs about 1.9 times as much in the overdrive bench and 1.5
times in startup. The same ratio, 1.56, came out of two 12-period decks of ``tests/cases/window_probe.py`` run side
by side (84 s on the schematic, 131 s on the extracted window). The offset bench without mismatch took 951 s at tt
and a thresholds run 2,000 s to 2,100 s, both while several runs shared the machine. 40 offset samples and the
thresholds bench at five corners and two clocks would add about 60,000 s of CPU at these figures, so they stay
outside CI until their short forms are built (issue 25). The overdrive and startup benches may run 60 minutes in CI,
because with more runs than cores a run of the extracted window could pass the default 30.

On the CI machine the same commit took 3,695 s, of which 3,100 s in spec, over the 60 minutes. The startup bench, ten
of the 25 runs and about half of the CPU, now runs at reltol 1e-3 (doc/benches.rst, section Supply benches), which
halves its CPU and gives the same flags in every period in which the block is powered. The CI run of commit 34e52f3
on a clean clone with an empty HOME, alone on the development machine, took 2,899 s and 18,111 s of user CPU, of
which 2,275 s in spec: overdrive 1,589 s to 1,748 s a run, startup 518 s to 818 s, supply 280 s to 337 s,
powerdown 107 s to 138 s and the pdhold bench 162 s to 195 s, eight at once. Every run took longer than the same
bench in the run of commit d21109e, by a quarter to a half, and the cause was not found. At the CI machine's ratio
of d21109e (1.25) that run would take about 60 minutes, so the pdhold, supply and powerdown benches run at reltol
1e-3 too, which cuts their runs to about a third (doc/benches.rst).

Shorter runs
~~~~~~~~~~~~

Each setting below was tried on the first 30 us of the offset deck at tt (18 periods of wake-up and 12 of search),
on the netlist of commit 1f46d82 with ngspice 45 on one thread, as copies of the run deck that signoff wrote with
the options edited in each copy. The first line is the setting the benches used until the search's register became
analog and the end of the latch phase race-free (W6 of the design review). They now run with reltol 1e-4, gear
and trtol 7.

.. list-table::
   :header-rows: 1

   * - setting
     - accepted time points
     - CPU (s)
     - outcome
   * - reltol 1e-4, gear, trtol 1 (which the search's XSPICE register forces)
     - 28,923
     - 135
     - reference
   * - the same with the KLU solver
     - 2,297
     - 49
     - stopped at 1.5 us with a time step too small on VDDA
   * - the same with device bypass
     - 30,183
     - 149
     - stopped at 29.75 us with a time step too small
   * - trtol 7, from a search without XSPICE
     - 15,567
     - 91
     - a StrongARM and its SR latch changed state within one time step at ss_hot_low and fs_hot_high
   * - trtol 7 and trapezoidal integration
     - 11,569
     - 73
     - the same at ss_hot_low
   * - trtol 7 and reltol 1e-3
     - 6,612
     - 42
     - the search did not close at 100 kHz, as with the drift described in the design review

trtol 3, and trtol 7 with a 5 ns largest step, also failed at ss_hot_low in the full overdrive run. With trtol 7,
reltol 1e-3 and chgtol 1e-16 or 1e-17, the trip points at tt came out as with reltol 1e-4 at both clock rates, but a
full offset run took 217 s to 285 s against 210 s with reltol 1e-4, and the latches still changed state at
ss_hot_low. No setting that keeps the figures right ran
faster than the reference, so the runs of the offset and thresholds benches stay about ten times the plan's budget.

The KLU solver was tried again on the overdrive deck of commit 645a313 at ss_hot_low, with the analog search
register, as hand-edited copies of the run deck (3 or 12 periods, one thread each). It found the operating point in
the same 182 iterations as the default sparse solver, but from the supply ramp on it took about ten times as many
Newton iterations per time point, and a run of 3 periods did not finish in 900 s where the sparse solver took 15 s.
The slowdown appeared when the bench's VPK source read a node that a controlled current source charges (the held
offsets of the search), with linear G and E sources in place of the behavioural ones as well, and not with VPK held
fixed. With ``pivrel=0.5`` KLU ran the 12 periods in 45.8 s against 51.2 s with the sparse solver, and the
waveforms agreed except for flag and SAZ edges (3.2 mV and 14 mV at single points).

A full run with ``klu pivrel=0.5`` added to the options (``signoff sim signoff/window.toml overdrive --schematic``
on a copy of commit 645a313) gave the same figures as the sparse solver at four corners, to 0.0002 ns, and at
sf_cold_low stopped at 3.0015 us with a time step too small on VDDA, about 2 ns after a rising CLK edge of the
wake-up. The offset sample that stopped at trtol 7 (section Results on the schematic) did so 2 ns after a rising
edge as well. The benches keep the sparse solver.
