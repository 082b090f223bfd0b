import pytest

from abelock.layout import floorplan
from abelock.layout.mim import pitch


def test_map_holds_the_record_counts():
    rows = floorplan.array_map(21, 6, 9, 9)
    text = "".join(rows)
    assert (text.count("I"), text.count("T"), text.count("D")) == (21, 6, 9)
    assert rows[-1] == "D" * 9 and len(rows) == 4


@pytest.mark.parametrize("c_in, c_th, columns, dummy", [(21, 6, 8, 0), (21, 6, 9, 10)])
def test_ragged_rows_fail(c_in, c_th, columns, dummy):
    with pytest.raises(ValueError):
        floorplan.array_map(c_in, c_th, columns, dummy)


def test_each_row_and_column_takes_at_least_one_pitch():
    step_x, step_y = pitch(9.0, 9.0)
    width, height = floorplan.array_size(9.0, floorplan.array_map(21, 6, 9))
    larger_width, larger_height = floorplan.array_size(9.0, floorplan.array_map(21, 6, 9, 27))
    # a ring of dummy units on each side, so 11 columns and 5 rows at least
    assert 11 * step_x <= width <= 11 * step_x + 30
    assert 5 * step_y <= height <= 5 * step_y + 10
    assert larger_width == pytest.approx(width, abs=5) and larger_height >= height + 3 * step_y
