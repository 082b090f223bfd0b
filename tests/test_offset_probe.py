import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent / "cases"))
import preamp_offset_probe  # noqa: E402

CELLS = """.subckt comparator_upper VPK VREF
XMPREAMP_A1 ON SUMP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
XMPREAMP_B1 OP SUMN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
XCIN_1 SUMP BIN sky130_fd_pr__cap_mim_m3_1 W=9 L=9
.ends
.subckt other A
XMPREAMP_A1 ON SUMP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
.ends
"""


def test_only_the_positive_inputs_of_a_comparator_move():
    text, moved = preamp_offset_probe.probed(CELLS, "10m")
    lines = text.splitlines()
    assert moved == 1
    assert lines[1] == "VPROBE SUMP_PROBE SUMP 10m"
    assert lines[2].startswith("XMPREAMP_A1 ON SUMP_PROBE TAIL")
    assert lines[3].startswith("XMPREAMP_B1 OP SUMN TAIL")
    assert lines[4].startswith("XCIN_1 SUMP BIN")
    assert lines[7].startswith("XMPREAMP_A1 ON SUMP TAIL")


def test_netlist_without_a_preamplifier_is_refused():
    with pytest.raises(ValueError):
        preamp_offset_probe.probed(".subckt comparator_upper A\nR1 A B 1\n.ends\n", "10m")
