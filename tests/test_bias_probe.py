import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent / "cases"))
import bias_probe  # noqa: E402

RUN = """* run at tt, 3.3 V, 27 C
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.option seed=1 reltol=1e-4
.param vdd=3.3
.include "/somewhere/build/netlist/window_thresholds.spice"
Vclock clock 0 PULSE(0 1 1u 1n 1n 1u 2u)
"""


def test_header_stops_at_the_project_netlists():
    lines = bias_probe.header(RUN).splitlines()
    assert lines[0].startswith(".include /opt/pdk")
    assert lines[-1] == ".param vdd=3.3"


def test_deck_without_a_supply_is_refused():
    with pytest.raises(ValueError):
        bias_probe.header("* run\n.option seed=1\nVclock clock 0 0\n")
