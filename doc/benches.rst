Benches
=======

The window benches are ngspice decks in ``benches/`` that signoff runs on the cell ``window`` at every corner and
sample. Each deck feeds the block through a package model, holds VPK at values chosen by a search that runs inside
the simulation, and writes its waveforms to ``BENCH.raw`` in its run folder. The post script
``benches/measure.py`` reads that file and prints the figures as ``name = value``.

.. list-table::
   :header-rows: 1

   * - bench
     - drives
     - figures
   * - thresholds
     - the search on both comparators, with the counter toggling between codes 31 and 32
     - ``upper_mv``, ``lower_mv``, ``ratio_db``
   * - offset
     - the same search without the counter, for the Monte Carlo rows
     - ``upper_mv``, ``lower_mv``, ``ratio_db``
   * - overdrive
     - the search from both sides of each trip point, then 1, 2, 5, 10 and 50 mV beyond it in both directions
     - ``upper_mv``, ``lower_mv``, ``ratio_db``, ``decision_1mv_ns`` to ``decision_50mv_ns``, ``hysteresis_mv``,
       ``autozero_ns``
   * - startup
     - a 1 us and a 20 us VDDA ramp, a dip to 1.2 V and a PD pulse, with VPK stepping through the window
     - ``bad_flag_ns``
   * - supply
     - the supplies up and VPK stepping through the window
     - ``mean_ua``
   * - powerdown
     - PD high from the sixth period after the wake-up count
     - ``current_na``

Fixture
-------

Every deck places 0.5 Ohm in series with VDDA, VCCD and VSS. Both supplies ramp from 0 V over the first 1 us, so the
block powers up as it does on the chip. VPK, VREF, CLK and PD are driven from sources referred to the die's VSS node,
and the logic inputs swing to the board-side VCCD. PD is held low, VREF is 1.65 V, and UP and DOWN each carry 5 fF
to VSS for the counter's inputs.

The simulator's time step is at most 2 % of a period and never more than 20 ns, so runs at 100 kHz step as finely
as runs at 1 MHz. With 200 ns steps at 100 kHz, the CI run of commit 11ac6a8 gave 4,997.6 ns of ``bad_flag_ns`` in
the startup bench at ff_cold_high: the first flip-flop of the wake-up count toggled within the one step in which the
next CLK edge began, 1 ns before the clock reached it, and DOWN rose one edge early. Copies of that run deck (350 us,
trtol 7) with the step held to 20 ns (341 s of CPU) or with trtol 1 and 200 ns steps (513 s) counted all four edges,
so the toggle came from the time step and not from the flip-flop.

CLK is low for the first half of each period and rises at half a period, with 1 ns edges. The rising edge at
(k + 0.5) / fclk is strobe k, and it decides on the VPK sampled at the falling edge before it. Every deck also writes
the window's inner net SAZ and the die's VDDA, both referred to VSS, for the auto-zero figure.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - source
   * - ``vdd``, ``vccd``, ``fclk``
     - corner values
     - signoff
   * - ``k_upper``, ``k_lower``
     - drawn ratios of C_th to C_in
     - ``build/netlist/window_thresholds.spice``, written by the sizing script
   * - ``vref``
     - 1.65 V
     - deck
   * - ``tramp``
     - 1 us
     - deck
   * - ``cflag``
     - 5 fF
     - deck

The startup, supply and powerdown benches read ``wake_count`` from the same threshold file, which the sizing script
writes from its record. Their post script is ``benches/supplies.py``.

The threshold file and the counter netlist reach the decks through ``[spice] include`` in ``signoff/window.toml``,
whose ``[vars]`` entries ``thresholds`` and ``counter`` name them, so that ``-D counter=tests/cases/counter_ideal.spice``
puts the stand-in counter in place without editing a deck. signoff substitutes ``[vars]`` in that list but not in
decks. A missing ``[spice]`` include fails only the runs that read it, whereas a deck's own ``.include`` of a missing
file stops ``signoff sim`` altogether.

Search
------

The search lives in ``benches/search.spice``. It starts VPK at the nominal trip point VREF (1 + k_upper) and works
through the upper comparator first, then the lower one from VREF (1 + k_lower). Each comparator is searched near its
own threshold, so no ramp crosses the 80 mV between them.

Nothing is read during the first 8 periods, which cover the wake-up count of 4 periods, the supply ramp and bias
start-up. From strobe 8 on, the bench reads the flags 250 ns after every strobe and then moves VPK at once, so VPK
is held for at least 230 ns of auto-zero before the next sample at 1 MHz. Each read decides one sample.

.. list-table::
   :header-rows: 1

   * - phase
     - reads
     - VPK after each read
   * - bisection
     - 4
     - halving steps from 4 mV to 1 mV towards the trip point, then the start of the ramp, once the fourth read has
       closed a 1 mV bracket inside a 16 mV span
   * - away, below
     - 2
     - held 20 mV short of the ramp's start, then the start of the ramp (overdrive bench only)
   * - ramp
     - 2 to 31
     - from 0.25 mV short of the bracket to 0.25 mV past it in steps of 0.05 mV, until the flag rises
   * - away, above
     - 2
     - held 20 mV past the first high ramp sample, then one step inside that sample (overdrive bench only)
   * - return
     - 1 to 10
     - from one step inside the first high ramp sample inward in steps of 0.05 mV, until the flag falls (overdrive
       bench only)
   * - overdrive
     - 15
     - each level below, above and below the trip point (overdrive bench only)

The bisection covers trip points within 8 mV of nominal and the ramp 0.25 mV more, which is enough for the hand
rows at 5 mV. A trip point further out is missed, and the run fails with no figure for that comparator.

The ramp reaches past the bracket because a latch can hold its last decision against a small input. Before the hold
PMOS of the SR latch's gates (W7 of the design review), on the window schematic at ff_cold_high the latch repeated
its previous decision against inputs of +0.6 mV and -0.4 mV, about
30 uV and 20 uV at VPK, and followed the input at 20 mV. With a ramp of only 0.05 mV past the bracket, a trip point by
the bracket's edge was missed. A memory larger than the 0.25 mV reach can also turn the last bisection read, so that
the ramp misses the trip point. On the stand-in, 0.46 mV of hysteresis did so for a trip point 1.32 mV above nominal.

The ramp moves outward, up for the upper comparator and down for the lower one, so the flag of the comparator
(DOWN or UP) rises at its trip point. A read on which the flag has risen ends the ramp. In the overdrive bench each
trip point is approached from both sides, and each approach comes after two decisions 20 mV on the other side, so
that a comparator that remembers its last decision shows it: two reads 20 mV short of the ramp's start come before
the ramp, and two reads 20 mV past its first high sample come after it. The return ramp then starts one step inside
the first high sample and ends on the read where the flag falls or after its tenth read. The next read starts the
next phase, and the run stops after the lower comparator's last read. The overdrive levels are taken from the centre
of the outward and return trip points.

The thresholds and offset benches take the outward ramp alone, without the reads 20 mV away and the return ramp, so
their trip points are the outward ones. The project row ``hysteresis`` holds the outward and return trip points within
0.05 mV of each other at every corner on the overdrive bench, so the outward trip point lies within 0.025 mV of the
centre there; under mismatch the difference is not measured.

VPK is the nominal trip point plus the voltage of an ideal 1 nF capacitor, which takes one packet of charge from a
behavioural current in each read window. The window has 10 ps edges whose corners are kept as breakpoints, so each
step is exact to far below a microvolt.

The read index is held on a master-slave pair of ideal 1 nF capacitors with 1e15 Ohm leaks, one volt a read. In a
count window that starts 1.5 window widths after the read window, a behavioural current drives the master towards
the next index with a time constant of a twentieth of the window. In a copy window at three window widths, the slave
follows the master in the same way. Both windows have 1 ns edges whose corners are kept as breakpoints. Every use of
the index rounds the slave to the nearest integer, so the index changes only in the copy window and never while VPK
moves. On the stand-in at 1 MHz and 100 kHz, with the default and the sign-off integration settings, the slave
changed by less than 2 nV between copy windows and settled within 2.1 mV of an integer. Because ngspice reduces
trtol to 1 in any deck that holds an XSPICE device, the register is analog, and the trtol of the sign-off options
applies to the benches as set.

The marker written by the search is high in each read window with a code for the comparator and phase.

.. list-table::
   :header-rows: 1

   * - phase
     - upper
     - lower
   * - bisection
     - 1
     - 4
   * - ramp
     - 2
     - 5
   * - overdrive
     - 3
     - 6
   * - return
     - 7
     - 8
   * - away
     - 9
     - 10

Measurement
-----------

A read is recorded where the search's marker is high. Its sample is VPK at the last falling CLK edge before its
strobe, and its flags are their levels against half of VCCD at the read. The trip point is the middle of the last
ramp sample with the flag low and the first with the flag high. Because both samples lie on a 0.05 mV grid that
starts at the nominal trip point, ``upper_mv`` and ``lower_mv`` are odd multiples of 0.025 mV, and each lies within
0.025 mV of the true offset.

The return trip point is the middle of the last high and the first low sample of the return ramp, where the first
high ramp sample counts as the last high one if the flag falls on the first return read. Both trip points lie on
the ramp's 0.05 mV grid, so the hysteresis is a multiple of 0.05 mV, which the script rounds to 1 uV. Without memory
both come from the same pair of samples, and the hysteresis is 0. In the overdrive bench ``upper_mv``, ``lower_mv``
and ``ratio_db`` are taken from the centre of the two trip points, which lies on the grid of odd multiples of
0.025 mV where the hysteresis is an even multiple of 0.05 mV and halfway between where it is odd.

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - definition
   * - ``upper_mv``
     - mV
     - upper trip point minus VREF (1 + k_upper); in the overdrive bench the trip point is the centre of the outward
       and return ones
   * - ``lower_mv``
     - mV
     - lower trip point minus VREF (1 + k_lower)
   * - ``ratio_db``
     - dB
     - 20 log10 of the upper over the lower trip point's amplitude above VREF
   * - ``decision_5mv_ns``
     - ns
     - strobe at half of VCCD to the flag's last crossing of half of VCCD before the read, at 5 mV beyond the trip
       point, the slowest of both comparators and both directions
   * - ``decision_1mv_ns``, ``decision_2mv_ns``, ``decision_10mv_ns``, ``decision_50mv_ns``
     - ns
     - the same at the other levels
   * - ``hysteresis_mv``
     - mV
     - outward minus return trip point, positive in the comparator's outward direction (up for the upper, down for
       the lower), the value of larger magnitude of both comparators with its sign
   * - ``autozero_ns``
     - ns
     - the shortest SAZ high time, between crossings of half of VDDA, over every complete SAZ pulse that rises after
       the first read's strobe, so that the wake-up is left out

Overdrive levels are taken from the centre of the trip points, and a decision time is counted only where the sample
before had the same level on the other side. Each level's figure needs all four decisions. The overdrive reads of a
comparator are therefore 1 mV below, above and below, then the same at 2, 5, 10 and 50 mV.

The script never prints a figure that the search did not settle. In every case below it prints no figure at all
and names the reason, and signoff reports the run as giving no value, with that message.

.. list-table::
   :header-rows: 1

   * - case
     - exit status
   * - a ramp starts with its flag high, ends without it rising, or sees it rise across more than 0.1 mV
     - 1
   * - a return ramp is missing, ends with its flag still high, or sees it fall across more than 0.1 mV (overdrive
       only)
     - 1
   * - a read 20 mV beyond a trip point finds the flag high before the ramp or low after it (overdrive only)
     - 1
   * - a trip point lies at or below VREF
     - 1
   * - a level lacks one of its four decisions
     - 1
   * - the raw file is missing, garbled or truncated, lacks a vector, or holds no read
     - 2
   * - an overdrive lies more than 0.01 mV from its level
     - 2
   * - no complete SAZ pulse rises after the first read's strobe (overdrive only)
     - 2
   * - the counter holds a code or leaves codes 31 and 32 (thresholds only)
     - 2

Counter
-------

The thresholds bench instantiates ``counter`` on the package's VCCD and VSS nodes, so that its supply current
flows through the same 0.5 Ohm as the block's. RESET_N holds it at code 32 until 1.25 periods, after the supplies
are up. STEP is high, and a bench pattern drives its DOWN input before even falling edges and its UP input before odd
ones, changing 100 ns after the strobe as a flag would. The code is then 31 after every even falling edge and 32
after every odd one, so all six bits toggle on every falling edge, which is also the sampling instant. The window's
flags do not reach the counter.

Run length
----------

A run simulates 8 periods of wake-up and then one period per read. The table gives the periods to the end of a run
on the stand-in, which depend on where each trip point lies in its ramp and on the comparators' memory, and the CPU
time of one run on the stand-in, ngspice and post script together, on one thread. The typical figure is the median
of 20 runs with offsets drawn uniformly within 3 mV (seed 20240611), and the longest is a run with both trip points
at the far end of their ramps (offsets of +0.999 mV and -0.999 mV). The stand-in has no memory, so each return ramp
takes one read.

.. list-table::
   :header-rows: 1

   * - bench
     - periods, typical
     - periods, longest
     - CPU on the stand-in
   * - thresholds
     - 50
     - 68
     - 0.7 s
   * - offset
     - 50
     - 68
     - 0.4 s
   * - overdrive
     - 90
     - 108
     - 0.9 s

The schedule allows at most 79 periods for the thresholds and offset benches and 137 for the overdrive bench, where
each ramp takes all of its 31 reads and each return ramp all of its 10. The overdrive row was measured again after
the reads 20 mV away were added, with ``.venv/bin/python tests/cases/standin_run_length.py overdrive`` on the tree of
the commit that adds that script (89.8 and 107.8 periods, 0.87 s of CPU with a CI run beside it); the thresholds and
offset rows are from before, as those benches did not change.

On the window schematic a period takes 4 s to 6 s of CPU, so a run takes minutes (doc/window.rst gives the measured
times).

Supply benches
--------------

The startup, supply and powerdown benches share the fixture above, but step VPK through four levels, one each
period: midway between the thresholds, 20 mV above the upper one, 20 mV below the lower one and 20 mV above the
upper one again. Each level starts a quarter period before a falling CLK edge. So DOWN rises from no flag, UP takes
over from DOWN, DOWN takes over from UP and both fall, once in every four periods.

The startup bench runs at the clock of each row (100 kHz and 1 MHz for flag_integrity). Its events fall on
period boundaries, counted from the start:

.. list-table::
   :header-rows: 1

   * - event
     - when
   * - VDDA and VCCD ramp from 0 V in 1 us
     - at 0
   * - VDDA falls to 0 V in 1 us, and 2 us later ramps back in 20 us
     - 0.6 periods into the first midway period at least ``wake_count`` + 6 periods after the first ramp
   * - VDDA dips to 1.2 V in 1 us, stays 20 us and comes back in 1 us
     - 0.6 periods into the first midway period at least ``wake_count`` + 6 periods after the 20 us ramp
   * - PD is high for 5 periods
     - from a quarter period into the period after the first midway period at least ``wake_count`` + 6 periods
       after the dip, while CLK is low and clear of its falling edge
   * - end
     - ``wake_count`` + 6 periods after PD falls

Each supply event starts after the decision on the midway level has dropped both flags, because no block can drop a
flag before it sees its supply fall. A flag that is high as VDDA starts to fall stays high until the level detector
resets the count, and this bench does not time that.

``bad_flag_ns`` adds up, without counting any instant twice, the time in which

* UP and DOWN are both high,
* either flag is high while VDDA at the supply source is below 3.0 V or VCCD there below 1.6 V, with 1 uV allowed
  for the rounding of the sources' plateaus, so that a corner at 3.0 V is not below 3.0 V,
* either flag is high while the window's wake-up count has not ended: from the start until the falling CLK edge
  number ``wake_count`` after its reset (the window's net ``wake_rn``) was last released, and whenever that reset
  holds.

A flag is high above half of VCCD on the die and never below 0.1 V. A block whose flags never rise would pass that
sum, so each stretch with both supplies up and PD low that outlasts the wake-up count by four periods must see UP
and DOWN each rise after the count has ended; otherwise the script prints no figure and fails.

The startup bench runs at reltol 1e-3, the simulator's default, by an ``.options`` line of its own that
overrides the 1e-4 of ``[spice] options``. The tighter tolerance holds the charge of the floating summing nodes to a
fraction of a millivolt, which the trip-point benches need: at 1e-3 the charge drifted by about a millivolt over a 5
us phase and flipped decisions 3 mV from the trip point at 100 kHz (the design review, section Found while bringing up
the window schematic). Here VPK stays 20 mV or more from each threshold, and the bench judges flags. Both tolerances
were run on the extracted window of commit d21109e with ``signoff sim`` on copies of the configuration (six runs at
once):

.. list-table::
   :header-rows: 1

   * - corner and clock
     - ``bad_flag_ns`` at 1e-4
     - ``bad_flag_ns`` at 1e-3
     - CPU at 1e-4 (s)
     - CPU at 1e-3 (s)
     - periods whose flags differ at their end
   * - tt, 1 MHz
     - 3,612.1
     - 4,648.5
     - 1,114
     - 516
     - 2 of 100, on the 20 us ramp with VDDA at 1.48 V and 1.64 V
   * - tt, 100 kHz
     - 4,342.4
     - 4,478.4
     - 975
     - 542
     - 0 of 60
   * - ff_cold_high, 100 kHz
     - 13,918.6
     - 14,019
     - 1,022
     - 587
     - 0 of 60

The time points fell from 58,108 to 23,958 in the run at tt and 1 MHz, from about 650 to about 270 a period. Every
period with the block powered gave the same flags. The two that differ lie where the extracted comparators decide
at a supply the block must not work at (W3 again, ``abelock:study:low_supply_release``), and there the figure
differs by one period of a flag at 1 MHz. Both figures miss the row. The flags were compared at 0.95 of each period
by a script run from the session (not committed), on the raw files that ``signoff sim`` left.

The pdhold, supply and powerdown benches run at reltol 1e-3 in the same way, because they time logic levels with
the block held or take mean currents over whole periods. Against the CI run of commit 34e52f3 at 1e-4, ``signoff
sim`` on a copy of the configuration at 1e-3 gave:

.. list-table::
   :header-rows: 1

   * - bench and corner
     - at 1e-4
     - at 1e-3
     - wall time at 1e-4 and 1e-3, eight runs at once (s)
   * - supply, tt
     - 9.7747 uA
     - 9.8021 uA
     - 330, 114
   * - supply, fs_hot_high
     - 12.5052 uA
     - 12.5147 uA
     - 280, 93
   * - powerdown, tt, ss_hot_low, ff_cold_high, sf_cold_low, fs_hot_high
     - 436.4, 401.1, 526.3, 370.9, 545.1 nA
     - 436.1, 404.1, 525.5, 365.7, 543.9 nA
     - 107 to 138, 50 to 62
   * - pdhold, ff_cold_high
     - 0 ns
     - 0 ns
     - 195, 116

The currents agree within 1.4 %, against a margin of 37 % to the supply row and 45 % to the powerdown stretch row.

The supply bench runs at 3.3 V and 100 kHz (the row's ``at``). After the 1 us ramp, the wake-up count and two more
periods, ``mean_ua`` is the mean of the currents that the VDDA and VCCD sources deliver, together, over the next four
periods, one turn of VPK's levels, by the trapezoid rule.

The powerdown bench holds VPK 20 mV above the upper threshold, so that DOWN is high, and raises PD a quarter period
into the period ``wake_count`` + 2 after the ramp. ``current_na`` is the mean current of both sources over the sixth
period with PD high; the run fails if PD is not high or DOWN is high during that period.

The pdhold bench is the case of W9 in the design review. VDDA ramps up in 1 us, and one period later VCCD ramps from
0 V to the corner's level in 100 us and stands for five periods. PD is tied to the board's VCCD, so it is asserted
from the first moment that VCCD has any level, and CLK runs from the start, swinging to the same VCCD. VPK stands
20 mV above the upper threshold. ``run_ns`` is the time, from the moment VDDA on the die reaches 90 % of its level,
in which the window's net ``run`` or its inner clock ``ck`` is above half of VDDA. ``ck_edges`` counts the rising
edges of ``ck`` in that time. The project's row pd_obeyed holds ``run_ns`` at 0 at every corner.

.. list-table::
   :header-rows: 1

   * - case
     - exit status
   * - the raw file is missing, garbled or truncated, or lacks a vector
     - 2
   * - ``count_edges`` is not one whole number of at least 1 (startup)
     - 2
   * - the averaging window lies outside the run (supply, powerdown)
     - 2
   * - a flag never rises after the count in a stretch that outlasts it (startup)
     - 1
   * - PD is not high or DOWN is high in the averaging window (powerdown)
     - 1
   * - VCCD never rises, VDDA is not up while it rises, VCCD ends below 90 % of its level, or PD falls below half
       of VCCD (pdhold)
     - 2

The stand-in tests of ``tests/test_supplies.py``:

.. list-table::
   :header-rows: 1

   * - test
     - checks
   * - clean block
     - with the flags 20 ns apart at each swap, ``bad_flag_ns`` is 0 at 1 MHz and at 100 kHz
   * - overlapping flags
     - DOWN falling 0.01 ns after UP rises, and UP falling 0.01 ns after DOWN rises, each give more than 0 ns
   * - early flags
     - flags that ignore the count give more than 100 ns
   * - low supply
     - a count that runs from VDDA 1.0 V gives more than 1,000 ns over the slow ramp and the dip
   * - dead block
     - flags that never rise give no figure and fail
   * - supply and powerdown
     - 10 uA drawn while running gives 10.00 uA, and 200 nA drawn with PD high gives 200 nA
   * - made-up waveforms
     - a flag 0.5 us before the fourth falling edge after the release gives 500 ns and one after it 0; 1 us of both
       flags high gives 1,000 ns with either rising first; a flag high through 1 us of VDDA at 2.9 V that overlaps
       the other flag for 1 us gives 1,500 ns, each instant once; a flag that never rises, a count of 0 or 2.5
       edges, PD low in the powerdown window and a window outside the run are refused
   * - PD hold
     - on the stand-in, PD obeyed gives 0 ns and 0 edges, and the stand-in's run and ck let through while VCCD is
       between 0.846 V and 0.903 V (W9 at tt) give 3,167 ns within 25 ns; on made-up waveforms, RUN up for 1 ns
       gives 1 ns, RUN and CK up over overlapping intervals give their union in either order, and a run in which
       VCCD never rises, VDDA comes up late or PD is released is refused
   * - input
     - missing and garbled raw files fail for every bench

Stand-ins
---------

``tests/cases/window_ideal.spice`` is a kit-free subcircuit ``window`` with the block's pins, built from B-sources
and XSPICE digital models. It compares VPK with VREF (1 + k) plus an offset, samples the result at the falling CLK
edge, decides at the rising edge and holds the flag for a period. While a comparator's last decision is high, its
threshold moves inward by its hysteresis, which keeps that decision. Each flag is gated by the other's complement and
by a 4-stage wake-up register, clocked by falling CLK edges, that PD, VDDA below 2.5 V or VCCD below 1.2 V resets;
the register's reset is also the inner net ``wake_rn``, which rises to VDDA on release. A B-source draws
``run_current`` from VDDA while the register is out of reset and ``stop_current`` while it is held. Its inner net SAZ rises to VDDA
one latch phase after each rising CLK edge and falls at the falling edge. Because of the XSPICE models, ngspice runs
the stand-in tests at trtol 1.

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - meaning
   * - ``offset_upper``, ``offset_lower``
     - 0
     - added to each comparator's trip point, in V
   * - ``hysteresis_upper``, ``hysteresis_lower``
     - 0
     - inward move of each comparator's threshold while its last decision is high, in V
   * - ``delay_upper_rise``, ``delay_upper_fall``, ``delay_lower_rise``, ``delay_lower_fall``
     - 50 ns
     - strobe to flag, for each flag and direction
   * - ``latch_phase``
     - 20 ns
     - rising CLK edge to the rise of SAZ
   * - ``frozen``
     - 0
     - 1 keeps both flags low
   * - ``run_current``, ``stop_current``
     - 0
     - VDDA current while the wake-up register runs and while it is held, in A
   * - ``ungated``
     - 0
     - 1 lets the flags through before the wake-up register has counted four edges
   * - ``blind_low``, ``blind_high``
     - 0
     - VCCD range, in V, in which the inner nets ``run`` and ``ck`` run whatever PD reads; elsewhere both stop while
       the register's reset holds, and ``ck`` follows CLK otherwise
   * - ``reset_below``
     - 2.5
     - VDDA, in V, below which the wake-up register is held

``tests/cases/counter_ideal.spice`` is a behavioural 6-bit up-down counter with the interface of the netlist in
``build/netlist/counter.spice`` and draws no supply current. ``tests/cases/window_thresholds.spice`` holds the ratios
6/21 and 5/21 and a wake-up count of 4 in the form that the sizing script writes.

Tests
-----

``tests/test_benches.py`` runs each deck with ngspice on the stand-ins, with signoff's settings, and then the post
script. The whole file takes 17 s to 24 s of CPU, depending on the load of the machine.

.. list-table::
   :header-rows: 1

   * - test
     - holds the bench to
   * - known offsets
     - +1.30 mV on the upper and -0.70 mV on the lower comparator, and the reverse, at 100 kHz and 1 MHz: both
       figures within 0.05 mV and ``ratio_db`` within the hand figure 20 log10((0.4714 + 0.0013) / (0.3929 -
       0.0007)) = 1.6230 dB (1.5420 dB for the reverse) to the slack that 0.05 mV allows
   * - low supplies
     - offsets of 2.9 mV at VDDA 3.0 V and VCCD 1.6 V
   * - drawn counts
     - ``ratio_db`` within 0.0025 dB of 20 log10(6/5) = 1.5836 dB without offsets
   * - beyond the bisection
     - an upper offset of 8.22 mV is found, while 8.28 mV on the upper and -12 mV on the lower comparator leave
       their figures unprinted
   * - frozen flags
     - every bench prints no figure and fails
   * - held counter
     - a counter that holds code 32 fails the thresholds run
   * - schedule
     - one read a period from strobe 8, 4 bisection, 4 away and 15 overdrive reads for each comparator, phases in
       order, the away reads 20 mV beyond the ramp's first and first high sample, one return read a step inside
       the first high sample, ``hysteresis_mv`` 0, and the run ends after its last read
   * - no XSPICE
     - no deck in ``benches/`` holds an XSPICE device
   * - slowest decision
     - delays of 40 and 60 ns (upper) against 90 and 120 ns (lower), 140 and 60 ns against 90 and 20 ns, and 30 and
       75 ns against 30 ns: every level reports the slowest within 2 ns, with ``autozero_ns`` within 2 ns of 480 ns
   * - wider hysteresis
     - 0.3 mV on the upper and 0.1 mV on the lower comparator, and the reverse, at offsets of +-1.82 mV:
       ``hysteresis_mv`` within 0.05 mV of 0.3 mV, and each trip point within 0.025 mV of the centre, half its
       hysteresis inside the offset
   * - return ramp limit
     - on either comparator, 0.46 mV of hysteresis gives 0.45 mV, and 0.48 mV fails with nothing printed
   * - auto-zero phase
     - latch phases of 150 ns and 320 ns at 1 MHz give 500 ns less the latch phase within 2 ns
   * - ramp limits
     - a trip at the last ramp sample is found and one at the first is not, and a bracket of 0.0999 mV passes where
       0.1001 mV fails
   * - return limits
     - the flag falling on the first, second and tenth return read gives 0, 0.05 and 0.45 mV on either comparator,
       a return ramp without a fall or without reads is undecided, and a last step of 0.0999 mV passes where
       0.1001 mV and an outward step fail
   * - centre
     - with the flag falling on the first and the fourth return read, the centre lies half the hysteresis inside
       the outward trip point on either comparator
   * - away reads
     - a high flag on either read before the ramp, or a low one on either read after it, fails on either comparator
       and names it, and reads that hold their sides pass
   * - widest hysteresis
     - 0.3 against 0.1 mV and -0.2 against 0.15 mV in both orders give the value of larger magnitude with its sign,
       and one comparator alone gives no figure
   * - overdrive limits
     - overdrives 0.0099 mV from a level pass and 0.0101 mV fail
   * - slowest of four
     - the slowest decision is picked whichever comparator and direction holds it, and a missing direction leaves
       its level unprinted
   * - shortest auto-zero
     - a short SAZ pulse is found in any of three periods, 479 ns against 480 ns in both orders, a pulse that rises
       1 ns before the first strobe is left out where one 1 ns after it counts, and no complete pulse after that
       strobe fails
   * - input
     - missing, garbled and truncated raw files, a raw file without the marker, an overdrive raw file without SAZ
       and one without reads fail with nothing printed
