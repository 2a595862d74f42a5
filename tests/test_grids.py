# ------------------------------------------------------------------
# test_grids.py  bilinear lookup, refinement test and grid file
# ------------------------------------------------------------------
import pytest
import yaml

from prelay import grids
from prelay.grids import GridError
from prelay.logic import Function

SLEWS = [0.01, 0.05, 0.2, 1.0]
LOADS = [0.001, 0.01, 0.1]
# f(s, l) = 1 + 2 s + 30 l + 50 s l: bilinear in each cell, all corners differ
TABLE = [[1 + 2 * s + 30 * l + 50 * s * l for l in LOADS] for s in SLEWS]


def exact(s, l):
    return 1 + 2 * s + 30 * l + 50 * s * l


def test_bilinear_on_grid_points():
    for i, s in enumerate(SLEWS):
        for j, l in enumerate(LOADS):
            assert grids.bilinear(SLEWS, LOADS, TABLE, s, l) == pytest.approx(TABLE[i][j])


@pytest.mark.parametrize("slew, load", [
    (0.03, 0.004),      # off the grid in both axes, first interval
    (0.6, 0.05),        # last interval of both axes
    (0.6, 0.004),       # last slew interval, first load interval
    (0.011, 0.099),     # near the corners of one cell
])
def test_bilinear_off_grid(slew, load):
    assert grids.bilinear(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(exact(slew, load))


def test_bilinear_weights_by_hand():
    # centre of the last cell is the mean of its four differing corners
    corners = [TABLE[2][1], TABLE[2][2], TABLE[3][1], TABLE[3][2]]
    assert len(set(corners)) == 4
    value = grids.bilinear(SLEWS, LOADS, TABLE, 0.6, 0.055)
    assert value == pytest.approx(sum(corners) / 4)


def test_bilinear_outside_the_axes_fails():
    with pytest.raises(grids.GridError):
        grids.bilinear(SLEWS, LOADS, TABLE, 1.0001, 0.01)
    with pytest.raises(grids.GridError):
        grids.bilinear(SLEWS, LOADS, TABLE, 0.05, 0.0009)


def test_miss_needs_both_percent_and_picoseconds():
    assert not grids.misses(0.100, 0.1024)      # 2.4 %, 2.4 ps
    assert grids.misses(0.100, 0.1026)          # 2.6 %, 2.6 ps
    assert not grids.misses(0.020, 0.0209)      # 4.5 %, 0.9 ps
    assert grids.misses(0.020, 0.02101)         # 5.05 %, 1.01 ps
    assert grids.misses(0.100, 0.0974)          # low side too


def test_split_flags_the_axis_that_misses():
    known = {(s, l): {"delay": exact(s, l), "transition": exact(s, l)} for s in SLEWS for l in LOADS}
    tested = grids.candidates(SLEWS, LOADS, range(3), range(2))
    for point in tested:
        known[point] = {"delay": exact(*point), "transition": exact(*point)}
    assert grids.split(SLEWS, LOADS, known, tested) == ([], [])

    bent = (grids.midpoint(0.2, 1.0), 0.01)
    known[bent] = {"delay": exact(*bent) * 1.1, "transition": exact(*bent)}
    assert grids.split(SLEWS, LOADS, known, tested) == ([2], [])


def write(tmp_path, data):
    path = tmp_path / "grids.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


class Cell:
    name = "cell_1"
    inputs = ["A"]
    output = "Y"
    function = Function("!A")
    three_state = None


def entry(**changes):
    data = {"settle_ns": 1.0, "settle_ns_per_pf": 10.0,
            "A": {"rise": {"slew_ns": SLEWS, "load_pf": LOADS},
                  "fall": {"slew_ns": SLEWS, "load_pf": LOADS}}}
    data.update(changes)
    return {"tt_025C_1v80": {"cell_1": data}}


def test_grid_file_is_read(tmp_path):
    grid, settle = grids.cell_grid(grids.load(write(tmp_path, entry())), "tt_025C_1v80", Cell)
    assert grid["A"]["fall"] == (SLEWS, LOADS)
    assert settle == (1.0, 10.0)


@pytest.mark.parametrize("changes", [
    {"settle_ns": 0},
    {"settle_ns_per_pf": None},
    {"A": {"rise": {"slew_ns": SLEWS, "load_pf": LOADS}}},
    {"A": {"rise": {"slew_ns": [0.1, 0.1], "load_pf": LOADS},
           "fall": {"slew_ns": SLEWS, "load_pf": LOADS}}},
])
def test_bad_grid_entries_fail(tmp_path, changes):
    with pytest.raises(grids.GridError):
        grids.cell_grid(grids.load(write(tmp_path, entry(**changes))), "tt_025C_1v80", Cell)


def test_missing_grid_fails(tmp_path):
    with pytest.raises(grids.GridError, match="no grid"):
        grids.cell_grid(grids.load(write(tmp_path, entry())), "ss_100C_1v60", Cell)
    with pytest.raises(grids.GridError):
        grids.load(tmp_path / "absent.yaml")


# ---- start axes of own cells ------------------------------------------

class Named:
    def __init__(self, name):
        self.name = name


def test_geometric_axis_ends_exactly():
    axis = grids.geometric_axis(0.01, 1.5)
    assert axis[0] == 0.01 and axis[-1] == 1.5 and len(axis) == grids.AXIS_POINTS
    assert axis[3] == pytest.approx(0.122474, rel=1e-5)


def test_secant_step_by_hand():
    # transition 0.2 + 5 * load: 1.4625 is reached at 0.2525 pF
    assert grids.next_load([(0.05, 0.45), (0.2, 1.2)], 1.4625) == pytest.approx(0.2525)
    with pytest.raises(GridError, match="does not change"):
        grids.next_load([(0.05, 1.0), (0.2, 1.0)], 1.4625)


def fake_transitions(slopes):
    def largest(engine, cells, corner, header, models, loads):
        return {cell.name: 0.2 + slopes[cell.name] * loads[cell.name] for cell in cells}
    return largest


def test_load_end_for_unequal_cells(monkeypatch):
    slopes = {"weak": 10.0, "strong": 1.0}
    monkeypatch.setattr(grids, "largest_transition", fake_transitions(slopes))
    ends = grids.load_end(None, [Named("weak"), Named("strong")], None, None, None,
                          log=lambda text: None)
    for name, slope in slopes.items():
        share = (0.2 + slope * ends[name]) / grids.SLEW_END
        assert grids.LOAD_END_BAND[0] <= share <= grids.LOAD_END_BAND[1] + 1e-3
    assert ends["weak"] < ends["strong"]


def test_load_end_not_reached_fails(monkeypatch):
    def flat(engine, cells, corner, header, models, loads):
        return {cell.name: 0.3 + 1e-3 * len(str(loads[cell.name])) for cell in cells}
    monkeypatch.setattr(grids, "largest_transition", flat)
    with pytest.raises(GridError, match="load end not found|does not change"):
        grids.load_end(None, [Named("flat")], None, None, None, log=lambda text: None)


@pytest.mark.parametrize("rise, fall", [(0.9, 1.4), (1.4, 0.9)])
def test_largest_transition_in_both_orders(rise, fall):
    found = {("A", "rise"): {(1.5, 0.2): {"transition": rise}},
             ("A", "fall"): {(1.5, 0.2): {"transition": fall}}}
    assert grids.largest_figure(found, "transition") == 1.4


def test_largest_of_nothing_fails():
    with pytest.raises(GridError, match="no transition"):
        grids.largest_figure({}, "transition")
