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

The positive summing node carries C_in and C_th, the negative one a dummy of C_in + C_th units with its bottom plate
on VREF. At the compare step the positive node moves by C_in (VREF (1 + k) - VPK) / C_sum, so the trip point is
VREF (1 + k) with k = C_th / C_in. The preamplifier is an NMOS pair with diode loads and a cross-coupled PMOS pair of
0.8 times their width, for a gain near 20. Its outputs reach the latch through the offset capacitors, whose latch
side is held on VREF during auto-zero, so the preamplifier's offset is stored and the latch sees only the change.

The preamplifier outputs are shorted together for the first part of auto-zero (PRST), about 95 ns by the record,
timed by a copy of the bias current charging a 2.6 um MIM capacitor. A first version ended the short on a slow copy
of BAZ, which shrank at VDDA 3.6 V. While the bottom plates swing from VREF to VPK and VSS, the positive summing node is pulled back to VREF
through its switch, and without the short that transient drove the preamplifier to its rails. It did not recover
within the 300 ns of auto-zero at 1 MHz, and the cold corners then decided wrongly by several mV.

The SR latch is set and reset through NOR gates that are open only while LATCHB is low, because an output of the
StrongARM dips as the latch resets and would otherwise flip the SR latch at the end of every latch phase.

Block
-----

A beta multiplier (K = 4, 34.3 um of xhigh_po) makes the 0.4 uA reference. A pulse at the end of every reset pulls
its PMOS gates down to start it, and no current flows in the start-up path after the pulse. PD, or VCCD lost, pulls
the bias gates to their rails. The reference feeds a low-voltage cascode mirror of ratio 6 for each preamplifier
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
     - 2.4 uA tail, input W/L 4/1, loads 1.2/2 with 0.96/2 cross-coupled
     - gm 21 uS, gain 20, settling tau 69 ns with 53 fF offset capacitors
   * - summing-node switches
     - NMOS 4/0.5 and PMOS 8/0.5 on each summing node
     - tau 4.8 ns at VDDA 3.3 V and 6.8 ns at 3.0 V, 14 or more within the 95 ns preamplifier reset
   * - latch
     - input W/L 8/1, tail 4/0.5
     - decision at 50 mV about 3.0 ns, most of it in the logic

The unit size is set by the offset rows. The kit's model gives a unit a relative sigma of 2.8 % divided by the
square root of its area, and the trip point moves by VREF k times the relative error of k. Units of 9 um keep the
capacitor part near 0.65 mV sigma, which leaves room for the latch offset divided by the preamplifier gain within
3 mV at three sigma.

Results on the schematic
------------------------

The overdrive bench was run at every corner on the schematic with
``signoff sim signoff/window.toml overdrive --schematic --samples 0``, from the netlist that the sizing script of
commit 5b65f2c writes, with the benches of commit b0311b8. Its search first finds both trip points, which it
reports against VREF (1 + k) of the drawn units.

.. list-table::
   :header-rows: 1

   * - corner
     - upper (mV)
     - lower (mV)
     - ratio (dB)
     - decision at 5 mV (ns)
     - decision at 50 mV (ns)
   * - tt
     - -0.175
     - -0.275
     - 1.5865
     - 3.17
     - 2.80
   * - ss_hot_low
     - -2.525
     - -2.375
     - 1.5896
     - 4.52
     - 4.13
   * - sf_cold_low
     - -0.275
     - -0.275
     - 1.5846
     - 3.11
     - 2.87
   * - ff_cold_high
     - 0.075
     - -0.025
     - 1.5856
     - 2.31
     - 2.01
   * - fs_hot_high
     - 0.075
     - -0.275
     - 1.5911
     - 3.66
     - 3.21

At both corners with VDDA at 3.6 V the search first did not close. Probed at ff_cold_high, the latch repeated its
previous decision against inputs of +0.6 mV and -0.4 mV (about 30 uV and 20 uV at VPK) and followed the input at
20 mV, so a trip point within 30 uV of the bisection's bracket was missed by a ramp that reached only 0.05 mV past
it. The ramp now reaches 0.25 mV past each end. The run at ff_cold_high then stopped once with a time step too small
on the bench's CLK source, which drives its pin through 100 Ohm since, and every corner closes.

At ss_hot_low both trip points lie 2.4 to 2.5 mV below VREF (1 + k) without mismatch, close to the 3 mV limit of
the corner rows, and the cause is not known yet.

The thresholds bench, with the testbench counter stepping between codes 31 and 32 on the shared package model, was
run at tt with ``signoff sim signoff/design.toml thresholds --schematic --corner tt --samples 0`` at commit 5b65f2c,
whose ramp reached only 0.05 mV past the bracket. At 1 MHz it gave -0.175 mV and -0.275 mV and 1.5865 dB, the same
as without the counter, and at 100 kHz its search did not close in the way described above. Six Monte Carlo samples of the offset bench at tt
(``signoff sim signoff/design.toml offset --schematic --corner tt --samples 6``, commit 5b65f2c) gave
upper offsets of -0.92, 0.52, -0.02 and -0.72 mV and lower offsets of 0.13, 0.23, 0.43 and -1.02 mV, and two samples
gave no value because their searches did not close. Four samples are too few for a sigma, and their spread is of the
order of the 0.65 mV that the capacitor mismatch alone gives.

The drawn ratio is 1.584 dB. The hand figures of the sizing record agree: the trip points lie within 0.3 mV of
VREF (1 + k) at tt, and the decision at 50 mV took 2.80 ns against the estimate of 3.00 ns. The project rows
hand_trip_upper, hand_trip_lower and hand_decision hold these at tt in every sign-off run.

CI budget
---------

The times are the CPU seconds of one ngspice run of the schematic at tt, measured with ``taskset -c 0,1`` on the
run decks that signoff wrote.

.. list-table::
   :header-rows: 1

   * - item
     - runs
     - seconds a run
     - seconds
     - in CI
   * - offset_upper_mc, offset_lower_mc, window_ratio_mc (offset bench, 40 samples)
     - 40
     - 318
     - 12,720
     - no
   * - az_cap_eighth (offset bench again)
     - 40
     - 318
     - 12,720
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
     - 395
     - 1,975
     - yes
   * - latch_tail (overdrive bench again)
     - 5
     - 395
     - 1,975
     - no, the fault cannot fail its row

The offset run was measured on the netlist of commit 9ff0e9f, with the preamplifier reset timed by BAZ, the overdrive
run on that of commit 5b65f2c, both while other simulations ran on the machine. The thresholds figure is the user
time of signoff sim for its two tt runs at commit 5b65f2c (2,037 s for both), not a pinned run. The plan's budget is 30 s for one offset sample, and a run here takes ten times that,
most of it spent in about 365 transistors at 0.5 ms to 1 ms of CPU per time point. The Monte Carlo rows and their
fault alone would take about 7 hours of CPU. Until the block simulates faster, the thresholds and offset benches are
configured in ``signoff/design.toml``, which includes ``signoff/window.toml`` and adds them, for
``signoff sim signoff/design.toml BENCH`` while designing.
