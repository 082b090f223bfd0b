# abelock

abelock is a library of layout primitives for the 5 V thick-oxide devices of the SkyWater 130 nm process
(sky130A), drawn with gdstk, and the window comparator of an audio AGC loop built from them. The primitives are
nfet_g5v0d10v5 and pfet_g5v0d10v5 fingers, p+ and n+ guard rings, a deep n-well ring, a common-centroid pair with
dummy fingers, a cascoded current mirror, and an array of unit MIM capacitors under a metal-5 shield. Each returns
its cell, its port positions and its netlist lines, and each is signed off through a set of test cells.

The window block is written as a schematic by the sizing script ``abelock.sizing.window`` (doc/window.rst) and
laid out by ``abelock.layout.window`` from comparator_pair and the support cells bias, clock and flags, which are
drawn from the same size record. The benches (doc/benches.rst) run on the window's extracted netlist. CI runs the
overdrive, startup, pdhold, supply and powerdown benches, and the thresholds and offset benches run through
signoff/design.toml while designing, because they do not fit the CI budget yet. signoff/crossings.toml adds the
corner crossings that CI leaves out, for `signoff sim signoff/crossings.toml BENCH --corner NAME` while designing.
signoff/pending lists everything that is still open.

## Set-up

    make          # creates .venv, installs abelock, builds every layout, netlist and view
    make test     # runs the tests, prints signoff/pending and runs the sign-off

`make check-layout` runs the project's own layout checks on the built GDS. CI runs `.ci/run`, which does all three
on a fresh build.

## Tools

The project needs these tools on PATH: `signoff`, Magic, Netgen, KLayout, ngspice, Yosys and Icarus Verilog (iverilog,
vvp), with the sky130A PDK in `$PDK_ROOT`. Python packages (gdstk, numpy, scipy, klayout, pytest) come from PyPI into
`.venv`.

`signoff` is the project's sign-off. `make test` ends with `signoff run signoff/window.toml`, whose last line is the
verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, which is not a sign-off.

## Built files

| path | contents |
|---|---|
| build/gds/CELL.gds | layout of each test cell, with its primitives as subcells, of comparator_upper, comparator_lower and comparator_pair, of the support cells bias, clock and flags, and of window |
| build/netlist/CELL.spice | schematic netlist of each test cell, written by the same generator, and of each comparator and support cell, written by the sizing script |
| build/netlist/window.spice | schematic of the window block with its gates and comparators |
| build/counter.json | testbench counter mapped to sky130_fd_sc_hd by rtl/counter.tcl, with its cell count in build/counter.stat |
| build/netlist/counter.spice | the same counter as a subcircuit of kit cells, written by abelock.digital |
| build/extracted/CELL.spice | netlist that `signoff extract` writes for the MIM capacitance and mirror tests |
| build/views/window_rc.spice | the window's RC netlist, written by Magic from build/gds/window.gds with abelock/views/rc.tcl (`make views`, part of `make`), with no resistance on VDDA, VCCD and VSS |
| build/signoff/window/ | sign-off reports (report.json), extracted netlists and each tool's log |

GDS, extraction output and waveforms are never committed.
