"""Write generated layout cases as GDS files, with a garbled and a truncated file beside them."""

import argparse
import pathlib
import random

import gdstk


def write_cases(cases, folder, whole, seed):
    """Write every case as folder/NAME.gds, plus garbled.gds and truncated.gds (half of case whole); return the paths."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, make in cases.items():
        child = make()
        top = gdstk.Cell(f"case_{name}")
        top.add(gdstk.Reference(child))
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(top, *top.dependencies(True))
        paths[name] = folder / f"{name}.gds"
        library.write_gds(paths[name])

    paths["garbled"] = folder / "garbled.gds"
    paths["garbled"].write_bytes(random.Random(seed).randbytes(2048))
    content = paths[whole].read_bytes()
    paths["truncated"] = folder / "truncated.gds"
    paths["truncated"].write_bytes(content[: len(content) // 2])
    return paths


def main(argv, description, default_folder, write):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", nargs="?", default=default_folder, type=pathlib.Path)
    args = parser.parse_args(argv)
    for path in write(args.folder).values():
        print(f"wrote {path}")
