import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent

DECK = """* output over input current of the extracted mirror_n1to4 at tt
.lib "{pdk}/sky130A/libs.tech/ngspice/sky130.lib.spice" tt
.include "{netlist}"
Vdd vdd 0 3.3
Iref vdd in 0.4u
Vc vc 0 1.2
Vout out 0 1.65
X1 in vc out 0 mirror_n1to4
.control
op
let ratio = -i(vout) / 0.4e-6
let spread = v(x1.midr) - v(x1.mido1)
print ratio spread v(in)
.endc
.end
"""


def simulate(tmp_path):
    subprocess.run(["signoff", "extract", "signoff/window.toml", "mirror_n1to4"], cwd=ROOT, check=True,
                   capture_output=True, timeout=300)
    netlist = ROOT / "build" / "extracted" / "mirror_n1to4.spice"
    deck = tmp_path / "mirror.sp"
    deck.write_text(DECK.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk"), netlist=netlist))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                         env=os.environ | {"OMP_NUM_THREADS": "1"})
    figures = dict(re.findall(r"^(ratio|spread|v\(in\)) = (\S+)$", run.stdout, re.M))
    assert set(figures) == {"ratio", "spread", "v(in)"}, run.stdout + run.stderr
    return {name: float(value) for name, value in figures.items()}


def test_extracted_mirror_gives_four_times_its_input(tmp_path, capsys):
    # four output units against one reference unit; the cascodes hold both drains within a few mV
    figures = simulate(tmp_path)
    with capsys.disabled():
        print(f"\nmirror_n1to4: ratio {figures['ratio']:.4f} (4 drawn), cascode sources {figures['spread'] * 1e3:.2f} mV"
              f" apart, IN at {figures['v(in)']:.4f} V")
    assert abs(figures["ratio"] - 4.0) < 0.04, figures
    assert abs(figures["spread"]) < 0.01, figures
    assert 0.6 < figures["v(in)"] < 1.2, figures
