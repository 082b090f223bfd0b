import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from abelock.checks import mim_shield
from abelock.layout import build, rules

sys.path.insert(0, str(pathlib.Path(__file__).parent / "cases"))
import make_mim_cases  # noqa: E402


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    return make_mim_cases.write_cases(tmp_path_factory.mktemp("mim"))


def run(capsys, *paths):
    status = mim_shield.main([str(path) for path in paths])
    return status, capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("name", ["shield_ok", "hole_outside", "left_via4_off", "stray_box"])
def test_whole_shield_passes(cases, capsys, name):
    status, lines = run(capsys, cases[name])
    assert status == 0, lines
    assert lines[0].startswith(f"PASS {cases[name]}: mimarray_")
    assert lines[-1] == "mim shields: 1 passed, 0 failed"


@pytest.mark.parametrize("name, words", [
    ("hole_over_unit", "opening over 1 unit"),
    ("hole_overlap", "opening over 1 unit"),
    ("cut_in_two", "shield is in 2 pieces"),
    ("no_via4", "shield has no via4"),
    ("ring_via4_off", "shield has no via4 down to the metal-4 ring"),
    ("no_ring", "no metal-4 ring around the units"),
    ("cut_from_ring", "shield has no via4 down to the metal-4 ring"),
])
def test_broken_shield_fails(cases, capsys, name, words):
    status, lines = run(capsys, cases[name])
    assert status != 0
    assert lines[0].startswith(f"FAIL {cases[name]}: mimarray_")
    assert words in lines[0]
    assert lines[-1] == "mim shields: 0 passed, 1 failed"


def test_ring_case_keeps_the_pads_via4(cases):
    layout = db.Layout()
    layout.read(str(cases["ring_via4_off"]))
    vias = layout.top_cell().begin_shapes_rec(layout.layer(*rules.VIA4))
    assert not db.Region(vias).is_empty()


def test_one_side_case_lost_only_some_via4(cases):
    counts = {}
    for name in ("shield_ok", "left_via4_off", "ring_via4_off"):
        layout = db.Layout()
        layout.read(str(cases[name]))
        counts[name] = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*rules.VIA4))).count()
    assert counts["ring_via4_off"] < counts["left_via4_off"] < counts["shield_ok"]


def test_frame_cut_from_the_ring_is_not_a_second_piece(cases, capsys):
    _, lines = run(capsys, cases["cut_from_ring"])
    assert "pieces" not in lines[0] and "opening" not in lines[0]


def test_slot_between_rows_opens_no_unit(cases, capsys):
    _, lines = run(capsys, cases["cut_in_two"])
    assert "opening" not in lines[0]


@pytest.mark.parametrize("name, words", [
    ("missing", "file not found"),
    ("garbled", "cannot read"),
    ("truncated", "cannot read"),
    ("no_array", "no unit array"),
])
def test_unusable_file_fails(cases, capsys, tmp_path, name, words):
    path = cases.get(name, tmp_path / "missing.gds")
    status, lines = run(capsys, path)
    assert status != 0
    assert lines[0].startswith(f"FAIL {path}: ") and words in lines[0]
    assert lines[-1] == "mim shields: 0 passed, 1 failed"


def test_one_bad_file_fails_the_run(cases, capsys):
    status, lines = run(capsys, cases["shield_ok"], cases["hole_overlap"])
    assert status != 0
    assert lines[-1] == "mim shields: 1 passed, 1 failed"


def test_built_cells_pass(tmp_path):
    names = ["mim_2x2", "mim_8x8"]
    for name in names:
        build.write(name, tmp_path)
    paths = [str(tmp_path / "gds" / f"{name}.gds") for name in names]
    result = subprocess.run([sys.executable, "-m", "abelock.checks.mim_shield", *paths],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stdout
    assert result.stdout.splitlines()[-1] == "mim shields: 2 passed, 0 failed"
