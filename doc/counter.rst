Testbench counter
=================

The counter is the 6-bit up-down gain register of the AGC loop, written in Verilog (rtl/counter.v) and mapped to
sky130_fd_sc_hd cells on VCCD. It is not part of the block. The benches include its transistor-level netlist, so that
its supply and ground current reaches the comparator as the aggressor, and the loop bench uses its code as the gain
setting. Its end-stop gating follows "A 3 um CMOS analogue-digital integrated circuit for portable radiotelephones",
section 2.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - CLK
     - in
     - clock, the code steps on its falling edge
   * - RESET_N
     - in
     - asynchronous reset, low sets the code to 32
   * - STEP
     - in
     - high enables one step on each falling edge of CLK
   * - UP
     - in
     - count up
   * - DOWN
     - in
     - count down
   * - Q[5:0]
     - out
     - code, Q[0] least significant (Q0 to Q5 in the SPICE subcircuit)
   * - VCCD
     - supply
     - 1.6 to 1.95 V, SPICE subcircuit only
   * - VSS
     - ground
     - SPICE subcircuit only

Behaviour
---------

On each falling edge of CLK with STEP high, the code rises by one when UP is high and falls by one when DOWN is high.
It holds when STEP is low and when neither flag is high. Both flags high also holds the code, although the comparator
never gives that state. The rising edge of CLK never changes the code.

RESET_N low sets the code to 32 at once, without a clock edge, and holds it there while clock edges arrive. Because 32
is 100000 and 31 is 011111, a bench that steps down from reset and then up and down in turn flips all six bits on every
falling edge. The benches use that pattern as the aggressor.

End stops
---------

Counting up stops at 63 and counting down stops at 0, so the code never wraps. The increment is gated off while every
bit is one, and the decrement while every bit is zero. The code stays at an end stop for as long as the flag persists,
and it leaves the stop on the first step in the other direction.

Build
-----

``make counter`` (part of ``make``) runs rtl/counter.tcl in Yosys and then ``abelock.digital``.

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - build/counter.json
     - the counter mapped by ``synth``, ``dfflibmap`` and ``abc`` to the tt_025C_1v80 Liberty of sky130_fd_sc_hd
   * - build/counter.stat
     - cell count and area from Yosys ``stat``
   * - build/netlist/counter.spice
     - subcircuit ``counter`` of kit cells, whose first line names its generator

The lpflow cells are kept out of the mapping because they are isolation and power-gating cells, which abc would
otherwise take for plain gates. The probe cells are kept out as well.

``abelock.digital`` writes the ports in the order CLK, RESET_N, STEP, UP, DOWN, Q0 to Q5, VCCD and VSS. Every cell
takes the pin order of its ``.subckt`` line in the kit's sky130_fd_sc_hd.spice, with VPWR and VPB on VCCD and VGND and
VNB on VSS. An unused cell output gets a net of its own. The writer stops with an error and writes nothing on a cell
that the kit's netlist does not hold, a pin that the kit cell lacks, an unconnected input, an undefined constant, and
a port that is a constant or shares its net with another port.

The netlist contains transistors only, without parasitics. A deck that includes it must also load the kit's models and
cell netlist, and the widths of the kit's cells rely on the ``.option scale=1.0u`` that the model library sets::

    .lib "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice" tt
    .include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    .include "build/netlist/counter.spice"

Cells after mapping
-------------------

The mapping gives 48 cells, 437 transistors and 391.6 um2 of cell area. The kit has no falling-edge flip-flop with an
asynchronous set, so bit 5 uses a rising-edge dfstp_1 behind one of the clkinv_1 cells.

.. list-table::
   :header-rows: 1

   * - cells
     - count
   * - dfrtn_1 (bits 0 to 4)
     - 5
   * - dfstp_1 (bit 5)
     - 1
   * - clkinv_1
     - 3
   * - nand2_1
     - 11
   * - o21ai_0
     - 5
   * - xnor2_1
     - 3
   * - nor2_1, or2_0, xor2_1
     - 2 each
   * - a211oi_1, a21o_1, a22o_1, a22oi_1, a31oi_1, and2_0, nand3_1, nand3b_1, nand4_1, nand4b_1, nor4_1, o211ai_1,
       o21bai_1, o22ai_1
     - 1 each

Verification
------------

The tests are in tests/test_counter.py.

.. list-table::
   :header-rows: 1

   * - test
     - checks
   * - test_testbench_passes
     - rtl/counter.v against rtl/counter_tb.v in Icarus Verilog
   * - test_mapped_cells_pass_the_testbench
     - the mapped netlist, written back to Verilog by Yosys, against the same testbench with the kit's functional
       cell models
   * - test_netlist_ports_and_cells
     - the generated header, the port order, the pin count of every instance, and the cell count against Yosys
   * - test_writer_connects_power_and_signals, test_writer_fails_on_what_it_cannot_map
     - the writer's pin order and each of its errors
   * - test_counter_steps_between_32_and_31_at_tt
     - the transistor-level netlist in ngspice at tt, 1.8 V and 27 C

The testbench prints one PASS or FAIL line and ends with ``$fatal`` on a failure. It checks reset without a clock
edge, the first step on the falling and not the rising edge, every code from 33 up to 63 and from 62 down to 0, six
held periods at each end stop, STEP low with either flag, STEP high with neither and with both flags, reset asserted
while CLK is high and held through clock edges, and eight steps between 31 and 32 in which every bit must flip.

The ngspice deck drives CLK at 1 MHz with 1 ns edges and holds RESET_N low through the first falling edge (1 us)
until 1.2 us. STEP stays high. DOWN is high around the falling edges at 2, 4, 6 and 8 us, UP around those at 3, 5, 7
and 9 us, and each flag changes 100 ns after a rising edge. The code is read 100 ns before and 300 ns after every
falling edge from 2 to 9 us and must go 32, 31, 32, 31 and so on, with every bit within 10 % of a rail.

The deck integrates with gear. With the default trapezoidal method, the solver flipped two flip-flops while CLK was
high at the instant that UP fell and DOWN rose together (32 became 44 at tt with a 1 ns step limit). Gear gave the
right codes with step limits from 1 ns to 100 ns, so a bench that includes the counter should use it too.

Simulation time
---------------

Each run simulates 10 us (ten CLK periods) with a 1 ns step limit on one thread. The times below were taken at commit
3281de4, the tt row with ``.venv/bin/python -m pytest -q tests/test_counter.py -k tt`` and the ss row with
``.venv/bin/python tests/test_counter.py --corner ss --vccd 1.6 --temp -40``. The ss run is not part of CI, because ss
at -40 C is one of the corner crossings that are run outside CI.

.. list-table::
   :header-rows: 1

   * - corner
     - VCCD
     - temperature
     - transient analysis (CPU)
     - time points
     - whole ngspice run (CPU)
   * - tt
     - 1.8 V
     - 27 C
     - 19.8 s
     - 10496
     - 43.2 s
   * - ss
     - 1.6 V
     - -40 C
     - 25.1 s
     - 10435
     - 47.9 s

The whole run includes loading the kit's models and cell netlist and expanding the counter's subcircuits. The
transient cost is about 2 ms of CPU for each accepted time point at tt, so a bench that includes the counter pays for
it in proportion to the time points that its own circuit needs.
