# Working on abelock

## Locked specification

signoff/window.limits.toml is an exact copy of the locked specification. Renew it with

    rsync -rl --exclude pending ../shared/lock/ .

and never edit it. `signoff run` compares it with the locked file whenever ../shared is present, so CI does not name
../shared.

## Open items

signoff/pending holds one row for each figure, cell, check, fault or view that is not built or not met yet. Rows of
the specification use signoff's keys (window:spec:ROW). Everything else uses project keys (abelock:KIND:NAME). A row
goes only when its item is built and passes. A failing test case stays in and gets a row. A fault in `signoff`
itself gets a row whose reason starts with 'tool:' and says what was seen.

## Faults

Each fault is a patch in tests/faults whose first lines say that it is a deliberate test bug. signoff/window.toml
lists it as a `[[fault]]`, and `signoff run` plants it in a copy of the project. The copy shares .venv, so the
Makefile never reinstalls into an existing venv. Remove .venv after changing pyproject.toml.

## Adding a primitive or cell

Rule values go in abelock/layout/rules.py beside their rule names. A test cell is added to `TEST_CELLS` in
abelock/layout/cells.py and as a `[[cell]]` in signoff/window.toml. A cell that holds a guard ring is added to
`RING_CELLS` in the Makefile, so that `make check-layout` judges its rings. A common-centroid pair test cell also goes
in `PAIR_CELLS`, so that its dummy fingers are checked, and a cell that holds a unit MIM array goes in `MIM_CELLS`,
so that its shield is judged.

The comparator cells are drawn by ``abelock/layout/comparator.py`` from ``comparator_parts`` and ``capacitor_map`` in
the sizing script, which also writes their schematics. A device added to the record needs a place in ``N_ORDER`` or
``P_ORDER``; the generator refuses a record whose devices and rows differ.

The support cells (bias, clock and flags) are drawn by ``abelock/layout/support.py`` from the subcircuits of the
same names in the sizing script. Every transistor of a subcircuit, through the project's gates, is placed in order,
so a gate added to the schematic is laid out without further work. The matched pair, the tail mirror, the resistor
and the timer capacitors are blocks whose netlist lines come from their primitives, and the layout leaves those lines
out of its rows.

``abelock/layout/window.py`` assembles the window. comparator_pair leads every port on its own metal-3 lane to its
left edge, in the order of ``EXITS`` in ``abelock/layout/comparator.py``. The clock cell stands above those lanes
with its ports down, the flags cell below them turned over, and the bias cell below the flags cell with a channel
of its own. Nets between the cells and the pair run straight along the central channel, and the bias nets and the
inputs take metal-4 tracks in the spine between the support cells' guard ring and the pair. A port added to a
support cell needs a lane in ``TOP_LANES``, ``BOTTOM_LANES`` or ``BIAS_LANES``, and the generator refuses a port
without one. ``python doc/floorplan.py --gds build/gds/window.gds --cell window --out doc/window.svg`` redraws the
floorplan.

## Views

`make views` (part of `make`) runs ``abelock/views/rc.tcl`` in Magic, which flattens build/gds/window.gds and writes
build/views/window_rc.spice with resistance on every net but VDDA, VCCD and VSS. The script exits non-zero on any
error line of Magic's, and the Makefile removes the netlist first because Magic exits 0 on a script it cannot
parse. Note that ``extresist`` turns the coupling capacitance of a resisted net into capacitance to the substrate.

## Benches

A bench is an ngspice deck in benches/ with a post script, listed as a `[[bench]]` in signoff/window.toml. The
threshold file and the counter netlist come in through `[spice] include`, named by the `[vars]` entries `thresholds`
and `counter`, because signoff substitutes `[vars]` there and not in decks. Until build/netlist/counter.spice is
built, run with `-D counter=tests/cases/counter_ideal.spice`. To try a bench on the
stand-in, copy signoff/window.toml outside signoff/ (for example to build/scratch/), list `window` there with
`schematic = "tests/cases/window_ideal.spice"` and `layout = ""`, and call `signoff sim` on that copy with
`--schematic`.

## Window schematic and benches

`python -m abelock.sizing.window` (`make netlists`) writes the window netlist, the threshold ratios the benches read
and the sizing record with its equations, all from `SIZES`. A fault of the window is a patch to `SIZES`, so that the
netlist and the layout follow it. Every simulation of the block runs with `reltol=1e-4` and gear integration
from `[spice] options`, because the summing nodes float through the compare phase, except the startup, pdhold,
supply and powerdown benches, whose own `.options reltol=1e-3` lines override it (doc/benches.rst gives the
comparison).

``tests/cases/window_probe.py`` writes decks of the window with chosen cells taken from ``signoff extract`` (or the
whole extracted window), to find which cell moves a figure.

CI runs the overdrive, startup, pdhold, supply and powerdown benches on the extracted window through
signoff/window.toml. The thresholds and offset benches do not fit the CI budget yet and are run while designing with
`signoff sim signoff/design.toml BENCH` (add `--schematic` for the schematic), which includes the CI configuration,
adds them, and lists the faults that rerun them.
