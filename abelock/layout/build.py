"""Write every test cell as build/gds/CELL.gds and its schematic as build/netlist/CELL.spice."""

import argparse
import pathlib

import gdstk

from .cells import TEST_CELLS


def write(name, folder):
    top, netlist = TEST_CELLS[name](name)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    (folder / "netlist").mkdir(parents=True, exist_ok=True)
    library.write_gds(folder / "gds" / f"{name}.gds")
    (folder / "netlist" / f"{name}.spice").write_text(netlist)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abelock.layout.build")
    parser.add_argument("--out", default="build", type=pathlib.Path)
    parser.add_argument("cells", nargs="*", help="test cells to write (default: all)")
    args = parser.parse_args(argv)
    for name in args.cells or TEST_CELLS:
        if name not in TEST_CELLS:
            parser.error(f"no test cell {name}; there are {', '.join(TEST_CELLS)}")
        write(name, args.out)
        print(f"wrote {args.out}/gds/{name}.gds and {args.out}/netlist/{name}.spice")


if __name__ == "__main__":
    main()
