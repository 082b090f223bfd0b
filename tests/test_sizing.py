import math
import re

import pytest

from abelock.sizing import devices
from abelock.sizing import window
from abelock.sizing.window import SIZES, netlists, record, thresholds

KIT = {devices.NFET, devices.PFET, devices.MIM, devices.RES}


@pytest.fixture(scope="module")
def cells():
    built, _ = netlists(SIZES)
    return {cell.name: cell for cell in built}


def test_nominal_window_ratio_is_within_a_tenth_of_a_decibel_of_one_and_a_half():
    k_upper, k_lower = thresholds(SIZES)
    assert abs(20 * math.log10(k_upper / k_lower) - 1.5) <= 0.1


def test_record_gives_each_equation_beside_its_value():
    lines, resistance, _ = record(SIZES)
    text = "\n".join(lines)
    for words in ("trip = VREF (1 + k)", "sigma(trip)", "sqrt(kT / C_sum)", "gain = gm / (gm_d - gm_x)",
                  "tau = (C_os + 20 fF)", "W L Cox Vov / 2", "R = n Vt ln K / I", "(C + 8 fF of gates) (VDDA / 2) / I"):
        assert words in text
    assert 150e3 < resistance < 250e3


def test_every_instance_is_a_kit_device_or_a_cell_of_the_netlist(cells):
    for cell in cells.values():
        for line in cell.lines:
            if line.startswith("*"):
                continue
            assert line.startswith("X"), f"{cell.name}: {line}"
            assert not re.search(r"\bm\s*=", line, re.I), f"{cell.name}: {line}"
            model = [word for word in line.split() if "=" not in word][-1]
            assert model in KIT or model in cells, f"{cell.name}: {line}"


def test_ladders_hold_the_drawn_unit_counts(cells):
    for side, count in (("upper", SIZES["c_th_upper"]), ("lower", SIZES["c_th_lower"])):
        lines = [line.split() for line in cells[f"comparator_{side}"].lines if devices.MIM in line]
        by_plates = {}
        for words in lines:
            by_plates[(words[1], words[2])] = by_plates.get((words[1], words[2]), 0) + 1
        assert by_plates[("SUMP", "BIN")] == SIZES["c_in"]
        assert by_plates[("SUMP", "BTH")] == count
        assert by_plates[("SUMN", "VREF")] * window.DUMMY_SHARE == SIZES["c_in"] + SIZES["c_th_upper"]


def test_negative_node_switches_scale_with_its_dummy(cells):
    for side in ("upper", "lower"):
        width = {}
        for line in cells[f"comparator_{side}"].lines:
            words = line.split()
            if words[0].startswith(("XMSUMP_", "XMSUMN_")):
                key = (words[1], words[-3])
                width[key] = width.get(key, 0) + float(words[-2].split("=")[1])
        for model in (devices.NFET, devices.PFET):
            assert width[("SUMP", model)] == pytest.approx(window.DUMMY_SHARE * width[("SUMN", model)])


def test_window_has_the_pins_of_the_block(cells):
    assert cells["window"].ports == "VPK VREF CLK PD UP DOWN VDDA VCCD VSS".split()


@pytest.mark.parametrize("count, flops", [(2, 2), (4, 3), (8, 4)])
def test_wake_up_count_takes_one_flop_per_doubling(count, flops):
    built, _ = netlists(SIZES | {"wake_count": count})
    flags = next(cell for cell in built if cell.name == "flags")
    assert sum(" hv_dffr" in line for line in flags.lines) == flops


@pytest.mark.parametrize("count", [3, 5, 6])
def test_wake_up_count_that_is_no_power_of_two_is_refused(count):
    with pytest.raises(ValueError):
        netlists(SIZES | {"wake_count": count})


def test_hand_rows_of_the_configuration_follow_the_estimate():
    import pathlib
    import tomllib

    from abelock.sizing.window import hand_decision_ns
    config = tomllib.loads((pathlib.Path(__file__).parent.parent / "signoff" / "window.toml").read_text())
    row = next(spec for spec in config["spec"] if spec["name"] == "hand_decision")
    estimate = hand_decision_ns(SIZES)
    assert abs(row["min"] - estimate / 2) < 0.05 and abs(row["max"] - estimate * 2) < 0.05


def patched_sizes(tmp_path, name):
    import ast
    import pathlib
    import shutil
    import subprocess

    root = pathlib.Path(__file__).parent.parent
    copy = tmp_path / "copy"
    shutil.copytree(root / "abelock", copy / "abelock", ignore=shutil.ignore_patterns("__pycache__"))
    patch = (root / "tests" / "faults" / f"{name}.patch").read_text()
    assert patch.splitlines()[0].startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "--quiet"], input=patch, text=True, cwd=copy, check=True)
    tree = ast.parse((copy / "abelock" / "sizing" / "window.py").read_text())
    node = next(node.value for node in tree.body if isinstance(node, ast.Assign) and node.targets[0].id == "SIZES")
    return ast.literal_eval(node)


def test_sizing_faults_change_what_they_say(tmp_path):
    cut = patched_sizes(tmp_path / "cap", "az_cap_eighth")
    assert abs((cut["offset_cap"] / SIZES["offset_cap"]) ** 2 - 1 / 8) < 0.005
    tail = patched_sizes(tmp_path / "tail", "latch_tail")
    assert tail["latch_tail_l"] == 10 * SIZES["latch_tail_l"]
    ladder = patched_sizes(tmp_path / "ladder", "ladder_unit")
    assert ladder["c_th_upper"] == SIZES["c_th_upper"] - 1
    for sizes in (cut, tail, ladder):
        assert {key for key in sizes if sizes[key] != SIZES[key]} <= {"offset_cap", "latch_tail_l", "c_th_upper"}
