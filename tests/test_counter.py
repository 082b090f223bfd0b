import argparse
import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import tempfile

import pytest

from abelock import digital

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_CELLS = pathlib.Path(PDK) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
NETLIST = ROOT / "build" / "netlist" / "counter.spice"
MAPPED = ROOT / "build" / "counter.json"
STAT = ROOT / "build" / "counter.stat"
PORTS = "CLK RESET_N STEP UP DOWN Q0 Q1 Q2 Q3 Q4 Q5 VCCD VSS".split()

DECK = """* testbench counter in kit cells, stepping between 32 and 31 at 1 MHz
.lib "{pdk}/sky130A/libs.tech/ngspice/sky130.lib.spice" {corner}
.include "{cells}"
.include "{netlist}"
.temp {temp}
* trapezoidal integration flips flops while CLK is high when UP and DOWN switch together, so gear is used
.option method=gear
Vccd vccd 0 {vccd}
Vclk clk 0 pulse(0 {vccd} 0.5u 1n 1n 499n 1u)
Vreset reset_n 0 pwl(0 0 1.2u 0 1.201u {vccd})
Vstep step 0 {vccd}
Vdown down 0 pulse(0 {vccd} 1.6u 1n 1n 999n 2u)
Vup up 0 pulse(0 {vccd} 2.6u 1n 1n 999n 2u)
X1 clk reset_n step up down q0 q1 q2 q3 q4 q5 vccd 0 counter
.control
set num_threads=1
tran 1n 10u
rusage trantime tranpoints
{measures}
.endc
.end
"""

# falling edges at whole microseconds, the first one inside reset; flags change 600 ns after each edge
EDGES = range(2, 10)


def samples():
    """(label, time in us, expected code): after reset, and just before and 300 ns after each later falling edge."""
    points = [("reset", 1.3, 32)]
    code = 32
    for edge in EDGES:
        points.append((f"before{edge}", edge - 0.1, code))
        code = 31 if edge % 2 == 0 else 32
        points.append((f"after{edge}", edge + 0.3, code))
    return points


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def simulate(folder, corner="tt", temp=27, vccd=1.8):
    """Codes at every sample, bit levels that are not clean logic, and the run's times."""
    assert NETLIST.is_file(), f"{NETLIST} is missing (make counter)"
    measures = "\n".join(f"meas tran q{bit}_{label} find v(q{bit}) at={time}u"
                         for label, time, _ in samples() for bit in range(6))
    deck = pathlib.Path(folder) / f"counter_{corner}.sp"
    deck.write_text(DECK.format(pdk=PDK, corner=corner, cells=KIT_CELLS, netlist=NETLIST, temp=temp, vccd=vccd,
                                measures=measures))

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run = subprocess.run([tool("ngspice"), "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                         timeout=900, env=os.environ | {"OMP_NUM_THREADS": "1"})
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]

    values = {name: float(value) for name, value in re.findall(r"^(q\d_\w+)\s*=\s*(\S+)", run.stdout, re.M)}
    transient = re.search(r"^Transient analysis time = (\S+)", run.stdout, re.M)
    points = re.search(r"^Transient timepoints = (\d+)", run.stdout, re.M)
    assert transient and points, run.stdout[-3000:]

    codes, unclean = {}, []
    for label, time, _ in samples():
        code = 0
        for bit in range(6):
            name = f"q{bit}_{label}"
            assert name in values, f"ngspice printed no {name}\n" + run.stdout[-3000:] + run.stderr[-3000:]
            level = values[name] / vccd
            if 0.1 < level < 0.9:
                unclean.append(f"Q{bit} at {time} us is {values[name]:.3f} V")
            code |= (level > 0.5) << bit
        codes[label] = code
    return {"codes": codes, "unclean": unclean, "transient_s": float(transient.group(1)),
            "timepoints": int(points.group(1)), "cpu_s": cpu}


def wrong_codes(codes):
    return [f"{label} ({time} us): {codes[label]}, expected {expected}"
            for label, time, expected in samples() if codes[label] != expected]


def write_json(tmp_path, cells, ports=None):
    ports = ports or {"A": {"direction": "input", "bits": [2]}, "Y": {"direction": "output", "bits": [3]}}
    path = tmp_path / "top.json"
    path.write_text(json.dumps({"modules": {"top": {"ports": ports, "cells": cells}}}))
    return path


def inverter(**connections):
    return {"type": "sky130_fd_sc_hd__inv_1", "port_directions": {"A": "input", "Y": "output"},
            "connections": connections}


def run_testbench(folder, sources, options=()):
    binary = pathlib.Path(folder) / "counter_tb"
    build = subprocess.run([tool("iverilog"), "-g2005", *options, "-o", str(binary), "-s", "counter_tb", *sources,
                            "rtl/counter_tb.v"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert build.returncode == 0 and not build.stderr.strip(), build.stdout + build.stderr
    run = subprocess.run([tool("vvp"), "-n", str(binary)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    verdicts = [line for line in run.stdout.splitlines() if line.startswith(("PASS", "FAIL"))]
    assert run.returncode == 0, run.stdout + run.stderr
    assert len(verdicts) == 1 and verdicts[0].startswith("PASS counter_tb"), run.stdout + run.stderr


def test_testbench_passes(tmp_path):
    run_testbench(tmp_path, ["rtl/counter.v"], ["-Wall"])


def test_mapped_cells_pass_the_testbench(tmp_path):
    # the kit's functional cell models, whose flops expect UNIT_DELAY to be defined
    assert MAPPED.is_file(), f"{MAPPED} is missing (make counter)"
    cells = tmp_path / "counter_cells.v"
    write = subprocess.run([tool("yosys"), "-q", "-p", f"read_json {MAPPED}; write_verilog -noattr {cells}"],
                           capture_output=True, text=True, timeout=300)
    assert write.returncode == 0, write.stdout + write.stderr
    models = pathlib.Path(PDK) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    run_testbench(tmp_path, [str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v"), str(cells)],
                  ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])


def test_netlist_ports_and_cells():
    assert NETLIST.is_file(), f"{NETLIST} is missing (make counter)"
    lines = NETLIST.read_text().splitlines()
    assert lines[0].startswith("* generated by abelock.digital"), lines[0]
    assert lines[1].split()[:2] == [".subckt", "counter"] and lines[1].split()[2:] == PORTS, lines[1]
    assert lines[-1] == ".ends counter", lines[-1]

    kit = digital.kit_cells(KIT_CELLS)
    instances = lines[2:-1]
    for line in instances:
        *nodes, kind = line.split()[1:]
        assert kind in kit, line
        assert len(nodes) == len(kit[kind]), line

    # the same count as the mapping's own statistics
    stat = re.search(r"^\s*(\d+)\s+\S+\s+cells$", STAT.read_text(), re.M)
    assert stat, f"no cell count in {STAT}"
    assert len(instances) == int(stat.group(1))


def test_writer_connects_power_and_signals(tmp_path):
    netlist = json.loads(write_json(tmp_path, {"u1": inverter(A=[2], Y=[3])}).read_text())
    lines = digital.subcircuit(netlist, "top", digital.kit_cells(KIT_CELLS))
    assert lines == [".subckt top A Y VCCD VSS", "X1 A VSS VSS VCCD VCCD Y sky130_fd_sc_hd__inv_1", ".ends top"]


@pytest.mark.parametrize("cells, ports, message", [
    ({"u1": {"type": "sky130_fd_sc_hd__nosuch_1", "connections": {"A": [2], "Y": [3]}}}, None, "nosuch"),
    ({"u1": inverter(A=[2], Y=[3], Z=[4])}, None, "no pin Z"),
    ({"u1": inverter(Y=[3])}, None, "pin A of cell u1"),
    ({"u1": inverter(A=["x"], Y=[3])}, None, "undefined constant x"),
    ({"$_NOT_": {"type": "$_NOT_", "connections": {"A": [2], "Y": [3]}}}, None, "$_NOT_"),
    ({}, {"A": {"direction": "input", "bits": [2]}, "Y": {"direction": "output", "bits": ["0"]}}, "constant"),
])
def test_writer_fails_on_what_it_cannot_map(tmp_path, cells, ports, message):
    source = write_json(tmp_path, cells, ports)
    out = tmp_path / "top.spice"
    with pytest.raises(digital.MappingError, match=re.escape(message)):
        digital.subcircuit(json.loads(source.read_text()), "top", digital.kit_cells(KIT_CELLS))
    assert digital.main([str(source), "--top", "top", "--out", str(out), "--cells", str(KIT_CELLS)]) == 1
    assert not out.exists()


def test_counter_steps_between_32_and_31_at_tt(tmp_path, capsys):
    result = simulate(tmp_path)
    with capsys.disabled():
        print(f"\ncounter at tt, 1.8 V, 27 C: 10 us in {result['transient_s']:.1f} s of transient analysis"
              f" ({result['timepoints']} time points), {result['cpu_s']:.1f} s CPU for the whole ngspice run")
    assert not wrong_codes(result["codes"]), wrong_codes(result["codes"])
    assert not result["unclean"], result["unclean"]


if __name__ == "__main__":
    # a single corner outside CI, for example ss at 1.6 V and -40 C
    parser = argparse.ArgumentParser(prog="python tests/test_counter.py")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vccd", type=float, default=1.8)
    args = parser.parse_args()
    with tempfile.TemporaryDirectory() as folder:
        result = simulate(folder, args.corner, args.temp, args.vccd)
    problems = wrong_codes(result["codes"]) + result["unclean"]
    print(f"counter at {args.corner}, {args.vccd} V, {args.temp:g} C: 10 us in {result['transient_s']:.1f} s of"
          f" transient analysis ({result['timepoints']} time points), {result['cpu_s']:.1f} s CPU for the whole run")
    print("\n".join(problems) if problems else "codes as expected")
    sys.exit(1 if problems else 0)
