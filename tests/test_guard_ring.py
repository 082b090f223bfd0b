import pathlib
import subprocess
import sys

import pytest

from abelock.checks import guard_ring
from abelock.layout import build

sys.path.insert(0, str(pathlib.Path(__file__).parent / "cases"))
import make_ring_cases  # noqa: E402


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    return make_ring_cases.write_cases(tmp_path_factory.mktemp("rings"))


def run(capsys, *paths):
    status = guard_ring.main([str(path) for path in paths])
    return status, capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("name", ["ring_ok", "gap_under", "n_ring_ok"])
def test_good_ring_passes(cases, capsys, name):
    status, lines = run(capsys, cases[name])
    assert status == 0
    assert lines[0].startswith(f"PASS {cases[name]}: guardring_")
    assert lines[-1] == "guard rings: 1 passed, 0 failed"


@pytest.mark.parametrize("name, words", [
    ("no_licon_top", "licon: no contact row along the top side"),
    ("no_mcon_left", "mcon: no contact row along the left side"),
    ("tap_open", "tap is not one closed loop"),
    ("li_open", "li1 is not one closed loop"),
    ("gap_over", "0.605 um without a contact along the left side"),
    ("worse_left", "along the left side"),
    ("worse_right", "along the right side"),
    ("psdm_off_left", "psdm does not cover the tap along the left side"),
    ("nsdm_off_top", "nsdm does not cover the tap along the top side"),
    ("nwell_off_right", "nwell does not cover the tap along the right side"),
    ("psdm_off_corner", "psdm does not cover the tap at a corner"),
    ("psdm_none", "psdm does not cover the tap along the bottom, top, left and right sides"),
    ("kind_unnamed", "cell name does not say whether the ring is p+ or n+"),
])
def test_faulty_ring_fails(cases, capsys, name, words):
    status, lines = run(capsys, cases[name])
    assert status != 0
    assert lines[0].startswith(f"FAIL {cases[name]}: guardring_")
    assert words in lines[0]
    assert lines[-1] == "guard rings: 0 passed, 1 failed"


def test_worse_side_is_the_only_one_named(cases, capsys):
    _, left = run(capsys, cases["worse_left"])
    _, right = run(capsys, cases["worse_right"])
    assert "right" not in left[0] and "left" not in right[0]


@pytest.mark.parametrize("name, words", [
    ("missing", "file not found"),
    ("garbled", "cannot read"),
    ("truncated", "cannot read"),
    ("no_ring", "no ring cell"),
])
def test_unusable_file_fails(cases, capsys, tmp_path, name, words):
    path = cases.get(name, tmp_path / "missing.gds")
    status, lines = run(capsys, path)
    assert status != 0
    assert lines[0].startswith(f"FAIL {path}: ") and words in lines[0]
    assert lines[-1] == "guard rings: 0 passed, 1 failed"


def test_one_bad_file_fails_the_run(cases, capsys):
    status, lines = run(capsys, cases["ring_ok"], cases["no_licon_top"])
    assert status != 0
    assert lines[-1] == "guard rings: 1 passed, 1 failed"


def test_built_cells_pass(tmp_path):
    names = ["nfet_pring", "pfet_nring", "nfet_dnwring", "pair_n1", "pair_p4", "mirror_n1to4", "mirror_p1to4"]
    for name in names:
        build.write(name, tmp_path)
    paths = [str(tmp_path / "gds" / f"{name}.gds") for name in names]
    result = subprocess.run([sys.executable, "-m", "abelock.checks.guard_ring", *paths],
                            capture_output=True, text=True, check=False)
    lines = result.stdout.splitlines()
    assert result.returncode == 0, result.stdout
    assert sum(line.startswith(f"PASS {paths[2]}: ") for line in lines) == 2
    assert lines[-1] == "guard rings: 8 passed, 0 failed"
