import collections
import math
import os
import pathlib
import re
import subprocess

import pytest

from abelock.layout import build
from abelock.layout.mim import MODEL, TEST_CELLS

ROOT = pathlib.Path(__file__).resolve().parent.parent
NGSPICE = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/ngspice"
CELLS = ["mim_2x2", "mim_8x8"]

# typical MIM parameters of the kit (r+c/res_typical__cap_typical__lin.spice), fF/um2 and fF/um
CAMIMC = 2.0
CPMIMC = 0.19

# The kit's model narrows each side by 0.025 um (m3_dw), about -1.6 % on a 3 um unit, and the extracted wiring adds
# about 0.4 fF a unit between the plates, about +2 %. A capacitor of twice or half its units is far outside.
TOLERANCE = 0.03
RATIO_TOLERANCE = 0.005
FREQUENCY = 1e6


def hand(units, w, l):
    """Capacitance in fF of units in parallel, from the area and perimeter terms."""
    return units * (CAMIMC * w * l + CPMIMC * 2 * (w + l))


def read_netlist(text):
    """(ports, {(top, bottom, w, l): units}) of the one subcircuit in a SPICE netlist."""
    text = re.sub(r"\n\+", " ", text)
    header = re.search(r"^\.subckt\s+\S+\s+(.*)$", text, re.M | re.I)
    if not header or not re.search(r"^\.ends\b", text, re.M | re.I):
        raise ValueError("no complete subcircuit")
    devices = collections.Counter()
    for line in text.splitlines():
        words = line.split()
        if MODEL not in words:
            continue
        if words.index(MODEL) != 3 or words[0][0] not in "Xx":
            raise ValueError(f"cannot read the device line '{line}'")
        values = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
        try:
            w, l, count = float(values["w"]), float(values["l"]), int(values.get("m", "1"))
        except (KeyError, ValueError):
            raise ValueError(f"no w and l in '{line}'") from None
        devices[words[1], words[2], round(w, 3), round(l, 3)] += count
    if not devices:
        raise ValueError(f"no {MODEL} device")
    return header.group(1).split(), devices


def read_extracted(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no extracted netlist at {path}")
    return read_netlist(path.read_text(errors="replace"))


def simulate(cell, extracted, ports, capacitors, w, l, folder):
    """{(top, bottom): fF} between the nets of each capacitor, and one lone unit of the kit's model in fF.

    Each bottom net in turn carries 1 V AC and every other port is held at AC ground, so the current in the top
    net's source is the capacitance between the two nets alone.
    """
    omega = 2 * math.pi * FREQUENCY
    sources = [f"V{port} {port} 0 dc 0 ac 0" for port in ports]
    runs = []
    for n, (top, bottom) in enumerate(capacitors):
        runs += [f"alter v{port} acmag=0" for port in ports]
        runs += [f"alter v{bottom} acmag=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                 f"let c{n} = imag(i(v{top})) / {omega!r} * 1e15", f"print c{n}"]
    deck = [f"* {cell}: capacitance of the extracted netlist at tt",
            ".param mc_mm_switch=0 mc_pr_switch=0",
            f".include {NGSPICE}/r+c/res_typical__cap_typical.spice",
            f".include {NGSPICE}/r+c/res_typical__cap_typical__lin.spice",
            f".include {NGSPICE}/capacitors/sky130_fd_pr__model__cap_mim.model.spice",
            f".include {extracted}",
            f"X1 {' '.join(ports)} {cell}", *sources,
            f"XUNIT unit 0 {MODEL} W={w:g} L={l:g}", "VUNIT unit 0 dc 0 ac 1",
            ".control", "set num_threads=1", *runs,
            f"let unit = -imag(i(vunit)) / {omega!r} * 1e15", "print unit", ".endc", ".end", ""]
    path = folder / f"{cell}.spice"
    path.write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300, cwd=folder,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    values = dict(re.findall(r"^(c\d+|unit) = (\S+)$", done.stdout, re.M))
    missing = [name for name in [f"c{n}" for n in range(len(capacitors))] + ["unit"] if name not in values]
    assert not missing, f"ngspice gave no {', '.join(missing)} (exit {done.returncode}):\n{done.stdout[-2000:]}{done.stderr[-2000:]}"
    return {pair: float(values[f"c{n}"]) for n, pair in enumerate(capacitors)}, float(values["unit"])


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    logs = tmp_path_factory.mktemp("extract")
    for name in CELLS:
        build.write(name, ROOT / "build")
    done = subprocess.run(["signoff", "extract", "signoff/window.toml", *CELLS, "--out", str(logs)],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: ROOT / "build" / "extracted" / f"{name}.spice" for name in CELLS}


@pytest.mark.parametrize("cell", CELLS)
def test_extracted_capacitance_meets_the_hand_figure(cell, extracted, tmp_path, capsys):
    _, schematic = TEST_CELLS[cell](cell)
    ports, drawn = read_netlist(schematic)
    extracted_ports, found = read_extracted(extracted[cell])

    # units, sizes and the top plate as drawn
    assert extracted_ports == ports
    assert found == drawn, f"extracted {dict(found)}, drawn {dict(drawn)}"

    shield = ports[-1]
    capacitors = {(top, bottom): units for (top, bottom, _, _), units in drawn.items() if top != shield}
    (w, l), = {(w, l) for _, _, w, l in drawn}
    measured, unit = simulate(cell, extracted[cell], ports, capacitors, w, l, tmp_path)

    rows = [f"{cell}: one unit of the model {unit:.3f} fF, hand {hand(1, w, l):.3f} fF"]
    for (top, bottom), units in capacitors.items():
        figure = measured[top, bottom]
        rows.append(f"{cell}: {top}-{bottom} {units} units {figure:.2f} fF ({figure / units:.3f} fF a unit),"
                    f" hand {hand(units, w, l):.2f} fF, {100 * (figure / hand(units, w, l) - 1):+.2f} %")
    (small, few), (large, many) = sorted(capacitors.items(), key=lambda item: item[1])
    ratio = measured[small] / measured[large]
    rows.append(f"{cell}: ratio {ratio:.5f} extracted, {few / many:.5f} drawn, {100 * (ratio * many / few - 1):+.3f} %")
    with capsys.disabled():
        print("\n" + "\n".join(rows))

    assert unit == pytest.approx(hand(1, w, l), rel=TOLERANCE)
    for pair, units in capacitors.items():
        assert measured[pair] == pytest.approx(hand(units, w, l), rel=TOLERANCE), rows
    assert ratio == pytest.approx(few / many, rel=RATIO_TOLERANCE)


def test_netlist_reader():
    ports, devices = read_netlist(".subckt a T B S\nX1 T B sky130_fd_pr__cap_mim_m3_1 l=3 w=2.5 m=2\n"
                                  "X2 S S sky130_fd_pr__cap_mim_m3_1\n+ W=3 L=3\nCw0 T B 1e-15\n.ends a\n")
    assert ports == ["T", "B", "S"]
    assert devices == {("T", "B", 2.5, 3.0): 2, ("S", "S", 3.0, 3.0): 1}


@pytest.mark.parametrize("text", [
    "",
    "X1 T B sky130_fd_pr__cap_mim_m3_1 w=3 l=3\n",
    ".subckt a T B\nX1 T B sky130_fd_pr__cap_mim_m3_1 w=3 l=3\n",
    ".subckt a T B\nCw0 T B 1e-15\n.ends a\n",
    ".subckt a T B\nX1 T B sky130_fd_pr__cap_mim_m3_1 w=3\n.ends a\n",
    ".subckt a T B\nX1 T B sky130_fd_pr__cap_mim_m3_1 w=3 l=three\n.ends a\n",
    ".subckt a T B\nX1 T sky130_fd_pr__cap_mim_m3_1 w=3 l=3\n.ends a\n",
    bytes(range(32, 127)).decode() * 4,
])
def test_netlist_reader_refuses_a_garbled_netlist(text):
    with pytest.raises(ValueError):
        read_netlist(text)


def test_missing_or_garbled_extracted_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_extracted(tmp_path / "missing.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(ValueError):
        read_extracted(garbled)
