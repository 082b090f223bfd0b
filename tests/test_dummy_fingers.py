import pathlib
import subprocess
import sys

import pytest

from abelock.checks import dummy_fingers
from abelock.layout import build

sys.path.insert(0, str(pathlib.Path(__file__).parent / "cases"))
import make_dummy_cases  # noqa: E402

ACTIVE = "so the end finger is an active device and the dummy is missing"


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    return make_dummy_cases.write_cases(tmp_path_factory.mktemp("dummies"))


def run(capsys, *paths):
    status = dummy_fingers.main([str(path) for path in paths])
    return status, capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("name, summary", [
    ("one_row_ok", "ccpair_n_w2_l1_f4_ABBA_1: 1 row, 1 dummy finger at every end"),
    ("two_rows_ok", "ccpair_p_w2_l1_f4_ABAB_2: 2 rows, 2 dummy fingers at every end"),
])
def test_full_pair_passes(cases, capsys, name, summary):
    status, lines = run(capsys, cases[name])
    assert status == 0
    assert lines == [f"PASS {cases[name]}: {summary}", "dummy fingers: 1 passed, 0 failed"]


@pytest.mark.parametrize("name, words", [
    ("no_dummy_left", f"row 1 of 1, left end: gate on another net than the rail (it reaches 3 other gates, metal 2), {ACTIVE}"),
    ("no_dummy_right", f"row 1 of 1, right end: gate on another net than the rail (it reaches 3 other gates, metal 2), {ACTIVE}"),
    ("no_dummy_row2", f"row 2 of 2, left end: gate on another net than the rail (it reaches 3 other gates, metal 2), {ACTIVE}"),
    ("tied_to_signal", f"row 1 of 1, left end: gate on another net than the rail (it reaches 4 other gates, metal 2), {ACTIVE}"),
    ("tie_cut", "row 1 of 1, right end: gate floats (its contacts reach no tap"),
    ("no_poly_contact", "row 1 of 1, left end: gate floats (no poly contact)"),
    ("rail_strap_loose", "row 1 of 1, left end: gate on another net than the rail (it reaches 1 source or drain region)"),
    ("fewer_left", "row 1 of 2, left end has 1 dummy finger where row 1 of 2, right end has 2"),
    ("fewer_right", "row 1 of 2, right end has 1 dummy finger where row 1 of 2, left end has 2"),
    ("no_ring", "no guard ring"),
    ("ring_without_tap", "holds no tap, so the rail is unknown"),
    ("ring_split", "the guard ring's tap is on 2 nets"),
])
def test_faulty_pair_fails(cases, capsys, name, words):
    status, lines = run(capsys, cases[name])
    assert status != 0
    assert lines[0].startswith(f"FAIL {cases[name]}: ccpair_")
    assert words in lines[0]
    assert lines[-1] == "dummy fingers: 0 passed, 1 failed"


def test_only_the_faulty_row_and_end_are_named(cases, capsys):
    _, left = run(capsys, cases["no_dummy_left"])
    _, right = run(capsys, cases["no_dummy_right"])
    _, second = run(capsys, cases["no_dummy_row2"])
    assert "right end" not in left[0] and "left end" not in right[0]
    assert "row 1 of 2" not in second[0] and "right end" not in second[0]


def test_both_ends_are_reported(cases, capsys):
    _, lines = run(capsys, cases["no_dummy_both"])
    assert "row 1 of 1, left end: gate on another net" in lines[0]
    assert "row 1 of 1, right end: gate on another net" in lines[0]


@pytest.mark.parametrize("name, words", [
    ("missing", "file not found"),
    ("garbled", "cannot read"),
    ("truncated", "cannot read"),
    ("no_pair", "no pair cell"),
])
def test_unusable_file_fails(cases, capsys, tmp_path, name, words):
    path = cases.get(name, tmp_path / "missing.gds")
    status, lines = run(capsys, path)
    assert status != 0
    assert lines[0].startswith(f"FAIL {path}: ") and words in lines[0]
    assert lines[-1] == "dummy fingers: 0 passed, 1 failed"


def test_one_bad_file_fails_the_run(cases, capsys):
    status, lines = run(capsys, cases["one_row_ok"], cases["no_dummy_left"])
    assert status != 0
    assert lines[-1] == "dummy fingers: 1 passed, 1 failed"


def test_built_cells_pass(tmp_path):
    names = ["pair_n1", "pair_n4", "pair_p4"]
    for name in names:
        build.write(name, tmp_path)
    paths = [str(tmp_path / "gds" / f"{name}.gds") for name in names]
    result = subprocess.run([sys.executable, "-m", "abelock.checks.dummy_fingers", *paths],
                            capture_output=True, text=True, check=False)
    lines = result.stdout.splitlines()
    assert result.returncode == 0, result.stdout
    assert [line.split(": ")[-1] for line in lines[:-1]] == [
        "1 row, 1 dummy finger at every end", "1 row, 1 dummy finger at every end", "2 rows, 2 dummy fingers at every end"]
    assert lines[-1] == "dummy fingers: 3 passed, 0 failed"


def test_built_ratioed_pair_passes(tmp_path):
    build.write("pair_n1to4", tmp_path)
    path = str(tmp_path / "gds" / "pair_n1to4.gds")
    result = subprocess.run([sys.executable, "-m", "abelock.checks.dummy_fingers", path],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stdout
    assert result.stdout.splitlines() == [f"PASS {path}: ccpair_n_w2_l4_1to4_1: 1 row, 1 dummy finger at every end",
                                          "dummy fingers: 1 passed, 0 failed"]
