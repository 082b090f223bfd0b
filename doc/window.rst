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
     - peak-detector output and the 1.65 V reference
   * - CLK, PD
     - VCCD
     - clock and power-down, shifted up to VDDA inside
   * - UP, DOWN
     - VCCD
     - flags, shifted down by two inverters on VCCD
   * - VDDA, VCCD, VSS
     - supplies
     - 3.0 to 3.6 V, 1.6 to 1.95 V, and the one ground

Every device is an nfet_g5v0d10v5 or pfet_g5v0d10v5, a cap_mim_m3_1 or the bias resistor, and no ideal element is
used. The logic gates are the project's own thick-oxide gates (``hv_inv``, ``hv_nand2``, ``hv_nand3``, ``hv_nor2``,
``hv_tg`` and the reset flip-flop ``hv_dffr``) in ``abelock/sizing/devices.py``. The models bin g5v0d10v5 channels up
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
     - first delay of high
     - everything held, the StrongARM regenerates (LATCH)

The positive summing node carries C_in and C_th, the negative one a dummy of a ninth of their units (3) with its
bottom plate on VREF. The negative node's switches are a ninth of the positive node's as well (one finger against
nine), so the charge they inject and the node's settling time constant match the positive node's, and injection
still arrives as common mode. The dummy takes 3 units instead of the 27 of the plan, because the plan's dummy would
have made the two capacitor arrays alone larger than the pair's area limit. At the compare step the positive node moves by C_in (VREF (1 + k) - VPK) / C_sum, so the trip point is
VREF (1 + k) with k = C_th / C_in. The preamplifier is an NMOS pair with diode loads and a cross-coupled PMOS pair of
0.7 times their width, for a gain near 18 by the record. Its outputs reach the latch through the offset capacitors,
whose latch side is held on VREF during auto-zero, so the preamplifier's offset is stored and the latch sees only the
change.

The preamplifier outputs are shorted together for the first part of auto-zero (PRST), about 70 ns by the record,
timed by a copy of the bias current charging a 2 um MIM capacitor. A first version ended the short on a slow copy
of BAZ, which shrank at VDDA 3.6 V. While the bottom plates swing from VREF to VPK and VSS, the positive summing node is pulled back to VREF
through its switch, and without the short that transient drove the preamplifier to its rails. It did not recover
within the 300 ns of auto-zero at 1 MHz, and the cold corners then decided wrongly by several mV.

The SR latch is set and reset through NOR gates that are open only while LATCHB is low, because an output of the
StrongARM dips as the latch resets and would otherwise flip the SR latch at the end of every latch phase.

Block
-----

A beta multiplier (K = 4, 34.3 um of xhigh_po) makes the 0.4 uA reference. A pulse at the end of every reset pulls
its PMOS gates down to start it, and no current flows in the start-up path after the pulse. PD, or VCCD lost, pulls
the bias gates to their rails. The reference feeds a low-voltage cascode mirror of ratio 12 for each preamplifier
tail, with its cascode bias from a long diode-connected NMOS.

The clock generator shifts CLK up, times the latch phase with a 0.4 uA current charging a 4.6 um MIM capacitor
(about 200 ns), and makes the non-overlapping bottom-plate phases with a cross-coupled NOR pair. A ripple counter of
five ``hv_dffr`` counts 16 falling CLK edges after a reset by PD, a lost VCCD or the power-on detector, and enables
the flags. UP is the lower comparator's decision and the upper's complement, DOWN the reverse, so the two are never
high together.

The power-on detector is an RC of VDDA read by an inverter. It resets the count after a fast supply ramp, such as
the benches' 1 us ramp, but it has not been designed for slow ramps, which the startup bench (not built yet) will
drive.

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
     - 4.8 uA tail, input W/L 4/1, loads 1.2/2 with 0.84/2 cross-coupled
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
     - 9,375.1
     - 846.9
   * - comparator_lower
     - 9,375.1
     - 850.6
   * - comparator_pair
     - 19,397
     - 1,698

The figures are signoff's ``CELL.area_um2`` and ``CELL.wiring_fF`` in the run of ``bash .ci/run`` on a clean clone of
commit e3311bd, where all three cells passed drc, lvs (183, 183 and 366 devices) and pex with
``parasitics = "rc"``. Magic's resistance extraction of the pair, with its 144 MIM units, took 3 s to 10 s on this
machine, so it stays in CI. The guard-ring, dummy-finger and MIM-shield checks and the kit deck's front-end rules
pass on all three cells in ``make check-layout``.

The two halves of each pair are routed symmetrically inside the primitive. The channels are not mirror images of
each other: the preamplifier loads and the StrongARM devices are placed in mirrored order in their rows, but their
stubs land on tracks in the order the channel assigns them, so the wiring of the two halves differs in length.

The extracted comparator has not been simulated against its schematic to the end. The window with the extracted RC
comparator_pair did not finish an overdrive run at tt within the time set for it. Runs in which parts of the
extracted wiring capacitance were added as lumped capacitors to the schematic of commit ee0026c (build/xcmp_*, not
committed) moved
both trip points at tt by up to 6.4 mV when the latch nodes' wiring was added, and by 0.25 mV for the summing nodes'
wiring alone. These runs were made while designing and their set-up was not reviewed, so the figures are leads, not
results, and the comparison stays listed as abelock:study:extracted_comparator.

Results on the schematic
------------------------

The overdrive bench runs at every corner on the schematic in CI. The figures below are from the run of
``bash .ci/run`` on a clean clone of commit e3311bd. Its search first finds both trip points, which it reports against
VREF (1 + k) of the drawn units.

.. list-table::
   :header-rows: 1

   * - corner
     - upper (mV)
     - lower (mV)
     - ratio (dB)
     - decision at 5 mV (ns)
     - decision at 50 mV (ns)
   * - tt
     - 0.525
     - 0.275
     - 1.5872
     - 3.21
     - 2.81
   * - ss_hot_low
     - not found
     - not found
     - not found
     - not measured
     - not measured
   * - sf_cold_low
     - 0.225
     - 0.025
     - 1.5872
     - 3.17
     - 2.88
   * - ff_cold_high
     - 0.575
     - 0.375
     - 1.5859
     - 2.36
     - 2.01
   * - fs_hot_high
     - 0.825
     - 0.425
     - 1.5894
     - 3.68
     - 3.26

At ss_hot_low the upper comparator repeated its previous decision over more than the search's ramp, so no trip
point was found there (doc/design_review.rst, window:spec:decision_time/schematic). At commit 4d5906a, before the
negative node's dummy became a ninth, every corner lay between 0.125 mV and 0.975 mV above VREF (1 + k) and decided
within 4.55 ns at 5 mV.

At both corners with VDDA at 3.6 V the search first did not close. Probed at ff_cold_high, the latch repeated its
previous decision against inputs of +0.6 mV and -0.4 mV (about 30 uV and 20 uV at VPK) and followed the input at
20 mV, so a trip point within 30 uV of the bisection's bracket was missed by a ramp that reached only 0.05 mV past
it. The ramp now reaches 0.25 mV past each end.

With the summing-node switches of W 1 and 2 um (commit 1f46d82) both trip points lay 2.4 to 2.5 mV below
VREF (1 + k) at ss_hot_low, because auto-zero left 0.6 to 0.9 mV on the summing nodes there. With the switches of
4 and 8 um, the tail current doubled, the shorter reset and the cross-coupled ratio of 0.7, every corner lies between
0.125 mV and 0.975 mV above it. The design review gives the steps and the runs that led to them.

The thresholds bench, with the testbench counter stepping between codes 31 and 32 on the shared package model, was
run with ``signoff sim signoff/design.toml thresholds --schematic --samples 0`` at commit 5ae14ed and stopped after
two of its ten runs. It gave 0.575 mV, 0.375 mV and 1.586 dB at tt and 1 MHz, the same as the overdrive bench without
the counter on that netlist, and 0.575 mV, 0.275 mV and 1.588 dB at ss_hot_low and 100 kHz. At commit 4d5906a it
was run at tt alone (``--corner tt``) and gave 0.625 mV, 0.375 mV and 1.587 dB at both 100 kHz and 1 MHz, again the
figures of the overdrive bench. The other four corners have not been run on that netlist.

Forty Monte Carlo samples of the offset bench at tt (``signoff sim signoff/design.toml offset --schematic --samples
40``, commit 4d5906a) gave 38 values. In sample 2 the lower comparator's flag was already high at the start of its
ramp, so a decision inside the bracket differed from one 0.25 mV outside it, and in sample 29 ngspice stopped at
57.5 us with a time step too small on the bench's VPK source. signoff therefore reports the three rows as not
measured. The other 38 samples give these figures:

.. list-table::
   :header-rows: 1

   * - figure
     - mean
     - sigma
     - mean - 3 sigma
     - mean + 3 sigma
     - limits
   * - upper trip point (mV)
     - 0.575
     - 0.613
     - -1.263
     - 2.413
     - -3 to 3
   * - lower trip point (mV)
     - 0.281
     - 0.680
     - -1.760
     - 2.321
     - -3 to 3
   * - window ratio (dB)
     - 1.588
     - 0.016
     - 1.539
     - 1.637
     - 1.3 to 1.7

The sigmas are close to the 0.68 mV and 0.61 mV that the capacitor mismatch alone gives by the record.

The drawn ratio is 1.584 dB. The hand figures of the sizing record agree: the trip points lie within 0.7 mV of
VREF (1 + k) at tt, and the decision at 50 mV took 2.80 ns against the estimate of 3.00 ns. The project rows
hand_trip_upper, hand_trip_lower and hand_decision hold these at tt in every sign-off run.

CI budget
---------

The times are the CPU seconds of one run of the schematic, measured under ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - item
     - runs
     - seconds a run
     - seconds
     - in CI
   * - offset_upper_mc, offset_lower_mc, window_ratio_mc (offset bench, 40 samples)
     - 40
     - 274
     - 10,960
     - no
   * - az_cap_eighth (offset bench again)
     - 40
     - 274
     - 10,960
     - no
   * - offset and window_ratio corners (thresholds bench with the counter, 5 corners by 2 clocks)
     - 10
     - about 1,000
     - about 10,000
     - no
   * - ladder_unit (thresholds bench again)
     - 10
     - about 1,000
     - about 10,000
     - no
   * - decision_time and the hand rows (overdrive bench, 5 corners)
     - 5
     - 475
     - 2,375
     - yes
   * - latch_tail (overdrive bench again)
     - 5
     - 475
     - 2,375
     - no, the fault cannot fail its row

The offset figure is ``signoff sim signoff/design.toml offset --schematic --samples 2 -j 1`` at commit 5ae14ed,
547 s of user time for both samples. The overdrive figure is the mean of the five runs of ``signoff sim
signoff/window.toml overdrive --schematic --samples 0 -j 2`` at commit 7d75d37, 456 s to 497 s each. Both ran while
other simulations used the remaining six cores. The thresholds figure is the user time of signoff sim for its two tt
runs at commit 5b65f2c (2,037 s for both), not a pinned run; at commit 5ae14ed a thresholds run took 1,700 s to
1,770 s of wall time on a loaded machine. The plan's budget is 30 s for one offset sample, and a run here takes nine
times that, most of it spent in about 365 transistors at 0.5 ms to 1 ms of CPU per time point. The Monte Carlo rows
and their fault alone would take about 6 hours of CPU. The whole of ``bash .ci/run`` took 2,009 s under
``taskset -c 0,1`` on a clean clone of commit 3ce3349, while other simulations ran. Until the block simulates
faster, the thresholds and offset benches are configured in ``signoff/design.toml``, which includes
``signoff/window.toml`` and adds them, for ``signoff sim signoff/design.toml BENCH`` while designing.

Shorter runs
~~~~~~~~~~~~

Each setting below was tried on the first 30 us of the offset deck at tt (18 periods of wake-up and 12 of search),
on the netlist of commit 1f46d82 with ngspice 45 on one thread, as copies of the run deck that signoff wrote with
the options edited by hand. The first line is the setting that every bench uses.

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
