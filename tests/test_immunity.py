# ------------------------------------------------------------------
# test_immunity.py  glitch deck, bisection, immunity axes and playback
# ------------------------------------------------------------------
import dataclasses
import math
import re
from pathlib import Path

import pytest

from prelay import cells, grids, kit, liberty, measure, netlist, spice
from prelay.noise import glitch, immunity, immunity_check, immunity_grid

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v20"
VDD = 1.2


@pytest.fixture(scope="module")
def listing():
    return cells.read(ROOT / "cells" / "ci.yaml")


@pytest.fixture(scope="module")
def inverter(listing):
    return next(cell for cell in listing.cells if cell.name == "prelay_inv_hvt_1")


# ---- search in the glitch deck ----------------------------------------

COMPARATOR = """* comparator standing in for prelay_inv_hvt_1
.subckt prelay_inv_hvt_1 A VGND VNB VPB VPWR Y
b1 Y VGND v = v(VPWR) * 0.5 * (1 - tanh((v(A) - {threshold}) / 1e-5))
.ends
"""


@pytest.fixture(scope="module")
def comparator(tmp_path_factory, listing, inverter):
    """The inverter's record on a comparator that flips where its input
    crosses a threshold, and an empty model section, to run the deck's
    search on a flip height known exactly."""
    folder = tmp_path_factory.mktemp("comparator")
    (folder / "models.lib").write_text(".lib tt\n.endl tt\n")
    corner = next(corner for corner in listing.corners if corner.name == CORNER)
    engine = spice.Engine(folder / "build", jobs=2)

    def run(threshold, searches, level="low"):
        netlist_path = folder / f"comparator_{threshold:g}.sp"
        netlist_path.write_text(COMPARATOR.format(threshold=threshold))
        cell = dataclasses.replace(inverter, netlist=netlist_path)
        arc = glitch.arcs(cell, "A", level)[0]
        part = glitch.part(arc, corner, folder / "models.lib", (1.0, 60.0),
                           {"time": 1e-9, "capacitance": 1e-12}, searches)
        (session,) = spice.sessions([part], 1)
        output = engine.run(session.deck)
        tried = [[float(value) for value in re.findall(r"^try = (\S+)", block, re.M)]
                 for block in re.split(r"^point = \d+$", output.text, flags=re.M)[1:]]
        return [glitch.found(arc, search, values, VDD, "comparator")
                for search, values in zip(searches, output.values)], tried

    return run


@pytest.mark.parametrize("threshold", [0.0011, 0.5437, 0.7371, 1.1990])
def test_search_converges_within_the_step_and_tries_the_top_first(comparator, threshold):
    (found,), (tried,) = comparator(threshold, [glitch.Search(0.2, 0.002, VDD)])
    assert tried[0] == VDD
    assert found.runs == len(tried) == glitch.STEPS + 1
    assert not found.bound
    assert threshold - 1e-6 <= found.height <= threshold + VDD / 2 ** glitch.STEPS + 1e-6


def test_search_returns_a_bound_where_the_top_does_not_flip(comparator):
    (found,), (tried,) = comparator(VDD + 0.001, [glitch.Search(0.2, 0.002, VDD)])
    assert tried == [VDD]
    assert found == glitch.Found(VDD, True, 1)


def test_search_from_a_known_bracket_and_a_single_run(comparator):
    searches = [glitch.Search(0.2, 0.002, 0.815, 0.785, 5, known=True),
                glitch.Search(0.2, 0.002, 0.79, steps=0),
                glitch.Search(0.2, 0.002, 0.81, steps=0)]
    found, tried = comparator(0.8, searches)
    assert tried[0][0] == pytest.approx(0.8) and len(tried[0]) == 5
    assert 0.8 - 1e-6 <= found[0].height <= 0.8 + 0.030 / 32 + 1e-6
    assert found[1].bound and not found[2].bound
    assert tried[1:] == [[0.79], [0.81]]


def test_search_down_from_the_supply(comparator):
    (found,), _ = comparator(0.5, [glitch.Search(0.2, 0.002, VDD)], level="high")
    assert VDD - 0.5 - 1e-6 <= found.height <= VDD - 0.5 + VDD / 2 ** glitch.STEPS


@pytest.mark.parametrize("heights, expected", [
    ([(0.61, False), (0.58, False)], (0.58, False)),
    ([(0.58, False), (0.61, False)], (0.58, False)),
    ([(1.2, True), (0.70, False)], (0.70, False)),
    ([(0.70, False), (1.2, True)], (0.70, False)),
    ([(1.2, True), (1.2, True)], (1.2, True))])
def test_worst_side_state_is_the_least_flip_height_in_either_order(heights, expected):
    found = [glitch.Found(height, bound, 11) for height, bound in heights]
    assert immunity.worst(found) == expected


# ---- glitch deck and its output --------------------------------------

def test_glitch_part_places_the_apex_toward_the_other_rail(listing, inverter):
    corner = next(corner for corner in listing.corners if corner.name == CORNER)
    scale = {"time": 1e-9, "capacitance": 1e-12}
    for level, rest, toward, up in (("low", 0.0, 1.0, "0"), ("high", VDD, -1.0, "1")):
        arc = glitch.arcs(inverter, "A", level)[0]
        part = glitch.part(arc, corner, "models.lib", (1.0, 60.0), scale,
                           [glitch.Search(0.2, 0.002, VDD)])
        assert float(part.columns["rests"][0]) == pytest.approx(rest)
        assert float(part.columns["towards"][0]) == toward
        assert part.columns["ups"] == [up]
        assert float(part.columns["levels"][0]) == pytest.approx(0.6)
        assert float(part.columns["widths"][0]) == pytest.approx(0.2e-9)
        assert float(part.columns["loads"][0]) == pytest.approx(2e-15)
        step, stop = float(part.columns["steps"][0]), float(part.columns["stops"][0])
        assert step == pytest.approx(0.2e-9 / glitch.STEPS_PER_WIDTH)
        assert stop == pytest.approx(glitch.T0 + 0.4e-9 + (1.0 + 60.0 * 0.002) * 1e-9 + step / 2)
        assert part.weight == glitch.STEPS + 1
    with pytest.raises(glitch.GlitchError, match="outside 0 to 1.2 V"):
        glitch.part(arc, corner, "models.lib", (1.0, 60.0), scale,
                    [glitch.Search(0.2, 0.002, 1.3)])
    with pytest.raises(glitch.GlitchError, match="known must bisect"):
        glitch.part(arc, corner, "models.lib", (1.0, 60.0), scale,
                    [glitch.Search(0.2, 0.002, 1.0, 0.9, 0, known=True)])


def test_search_output_off_its_rail_or_unfinished_fails(inverter):
    low = glitch.arcs(inverter, "A", "low")[0]
    search = glitch.Search(0.2, 0.002, VDD)
    good = {"quiet": 1.2, "height": 0.74, "bound": 0, "runs": 11}
    assert glitch.found(low, search, good, VDD, "test") == glitch.Found(0.74, False, 11)
    with pytest.raises(glitch.GlitchError, match="rests at 1.0000 V"):
        glitch.found(low, search, dict(good, quiet=1.0), VDD, "test")
    with pytest.raises(glitch.GlitchError, match="10 runs and bound 0"):
        glitch.found(low, search, dict(good, runs=10), VDD, "test")
    with pytest.raises(glitch.GlitchError, match="outside its bracket"):
        glitch.found(low, search, dict(good, height=1.3), VDD, "test")


def test_garbled_glitch_output_fails():
    deck = spice.Deck("glitch", "", [{"width": 0.1}], glitch.MEASURES,
                      [cells.Corner(CORNER, "tt", VDD, 25)])
    good = ("point = 0\nheight_0 = 0.74\nbound_0 = 0\nruns_0 = 11\nquiet_0 = 1.2\n"
            "celsius_0 = 25\nsupply_0 = 1.2\nprelay points done\n")
    assert measure.parse(good, deck)[0]["height"] == 0.74
    with pytest.raises(measure.MeasureError, match="garbled"):
        measure.parse(good.replace("height_0 = 0.74", "height_0 = 0.74x"), deck)
    with pytest.raises(measure.MeasureError, match="height"):
        spice.measured(good.replace("height_0 = 0.74\n", ""), deck)


# ---- axis rule --------------------------------------------------------

class Synthetic:
    """Flip heights from a function of width and load, as Heights gives them."""

    def __init__(self, function):
        self.function = function
        self.asked = set()

    def fill(self, wanted, label):
        found = {}
        for table, width, load in wanted:
            self.asked.add((width, load))
            height = self.function(width, load)
            found[(table, width, load)] = (min(height, VDD), height >= VDD)
        return found


def table_of(inverter):
    return immunity_grid.Table(inverter, (1.0, 60.0), "A", "low")


def test_flip_height_of_width_alone_adds_no_load_point(inverter):
    table = table_of(inverter)
    heights = Synthetic(lambda width, load: 0.55 + 0.6 * math.exp(-width / 0.3))
    axes = {table: ([0.1, 0.2, 0.4, 0.8, 1.6], [0.001, 0.01, 0.1])}
    passes = immunity_grid.refine(heights, axes, VDD, lambda text: None)
    widths, loads = axes[table]
    assert loads == [0.001, 0.01, 0.1]
    assert len(widths) > 5 and passes[table] > 1


def test_a_load_midpoint_that_misses_adds_exactly_that_load(inverter):
    table = table_of(inverter)

    def bump(load):
        return max(0.0, 0.05 - abs(load - 2.5) * 0.1)

    heights = Synthetic(lambda width, load: 0.5 + 0.01 * width + bump(load))
    axes = {table: ([1.0, 2.0, 3.0], [1.0, 2.0, 3.0, 4.0])}
    immunity_grid.refine(heights, axes, VDD, lambda text: None)
    assert axes[table] == ([1.0, 2.0, 3.0], [1.0, 2.0, 2.5, 3.0, 4.0])


def test_a_centre_that_misses_alone_splits_the_width_axis(inverter):
    table = table_of(inverter)

    def saddle(width, load):
        inside = 1.0 <= width <= 2.0 and 1.0 <= load <= 2.0
        return 0.6 + (0.04 * math.sin(math.pi * (width - 1)) * math.sin(math.pi * (load - 1))
                      if inside else 0.0)

    splits = immunity_grid.refine_pass(Synthetic(saddle), {table: ([1.0, 2.0, 3.0],
                                                                   [1.0, 2.0, 3.0])}, VDD, "t")
    assert splits[table] == ([0], [])


@pytest.mark.parametrize("error, bound, missed", [
    (0.0137, False, False), (0.0139, False, True), (-0.0139, False, True),
    (-0.05, True, False), (0.0139, True, True)])
def test_midpoint_criterion_is_the_limit_less_the_bisection_step(error, bound, missed):
    assert immunity_grid.criterion(VDD) == pytest.approx(0.015 - VDD / 1024)
    corners = [(0.8, bound), (0.8, False)]
    assert immunity_grid.misses(0.8 - error, False, corners, VDD) is missed


# ---- playback ---------------------------------------------------------

def table_with(values, widths=(0.1, 0.2, 0.4, 0.8), loads=(0.001, 0.002, 0.004, 0.008)):
    return immunity_check.Table("prelay", CORNER, "prelay_inv_hvt_1", "A", "Y",
                                "noise_immunity_low", list(widths), list(loads), values)


def test_noise_table_interpolation_off_the_grid_and_in_the_last_interval():
    values = [[0.50 + 0.10 * i + 0.013 * j + 0.002 * i * j for j in range(4)] for i in range(4)]
    table = table_with(values)
    u, v = 0.25, 0.5
    expected = ((1 - u) * (1 - v) * values[1][2] + u * (1 - v) * values[2][2]
                + (1 - u) * v * values[1][3] + u * v * values[2][3])
    assert grids.bilinear(table.widths, table.loads, values, 0.25, 0.006) == \
        pytest.approx(expected)
    last = grids.bilinear(table.widths, table.loads, values, 0.6, 0.006)
    assert last == pytest.approx(sum(values[i][j] for i in (2, 3) for j in (2, 3)) / 4)
    assert len({value for row in values for value in row}) == 16


def test_playback_points_are_a_grid_point_off_grid_in_each_axis_and_the_last_intervals():
    table = table_with([[0.6] * 4 for _ in range(4)])
    assert immunity_check.spots(table) == [
        ("grid", 0.2, 0.002), ("width", 0.3, 0.002), ("load", 0.2, 0.003),
        ("last width", 0.6, 0.002), ("last load", 0.2, 0.006)]
    with pytest.raises(immunity_check.ImmunityCheckError, match="too small"):
        immunity_check.spots(table_with([[0.6] * 2] * 2, widths=(0.1, 0.2), loads=(1, 2)))


@pytest.mark.parametrize("moved, status", [(0.020, "fail"), (-0.020, "fail"),
                                           (0.010, "pass"), (-0.010, "pass")])
def test_playback_fails_on_a_table_value_moved_by_20_mv_either_way(moved, status):
    flip = 0.7371
    value = flip + moved
    runs = immunity_check.heights(value, VDD, False)
    assert runs == pytest.approx([value - 0.015, value + 0.015])
    assert immunity_check.verdict(value, runs[0] >= flip, runs[1] >= flip, False) == status


def test_bound_points_are_played_back_one_sided():
    assert immunity_check.heights(VDD, VDD, True) == [VDD]
    assert immunity_check.heights(1.1, VDD, True) == pytest.approx([1.085])
    assert immunity_check.verdict(VDD, False, None, True) == "pass"
    assert immunity_check.verdict(VDD, True, None, True) == "fail"
    table = table_with([[0.6, 0.7, 0.9, VDD]] * 4)
    assert immunity_check.one_sided(table, 0.3, 0.006, VDD)
    assert not immunity_check.one_sided(table, 0.3, 0.003, VDD)


def test_missing_run_output_fails_the_playback(monkeypatch, tmp_path):
    def broken(self, parts):
        raise measure.MeasureError("glitch: measure lowest missing at point 0")

    monkeypatch.setattr(spice.Engine, "run_parts", broken)
    from prelay import playback
    with pytest.raises(immunity_check.ImmunityCheckError, match="lowest missing"):
        playback.run_parts([], tmp_path, 1, immunity_check.ImmunityCheckError,
                           lambda text: None, "immunity playback")


def test_missing_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(immunity_check.ImmunityCheckError, match="does not exist"):
        immunity_check.read_tables(tmp_path / "absent.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (prelay__tt_025C_1v20) { cell (")
    with pytest.raises(immunity_check.ImmunityCheckError, match="cannot parse"):
        immunity_check.read_tables(garbled)


# ---- hand check -------------------------------------------------------

def test_flip_height_against_a_hand_placed_pair_of_direct_runs(listing, inverter, tmp_path):
    netlist.write_all(listing, tmp_path, lambda text: None)
    corner = next(corner for corner in listing.corners if corner.name == CORNER)
    header = kit.kit_header(listing.kit)
    models = kit.models(listing.kit)
    arc = glitch.arcs(inverter, "A", "low")[0]
    settle = (1.0, 60.0)
    engine = spice.Engine(tmp_path / "build", jobs=1)
    requests = [immunity.Request(arc, corner, models, settle, header.scale, search)
                for search in [glitch.Search(0.2, 0.002, VDD)]]
    (found,) = immunity.search_all(engine, requests, lambda text: None)
    assert not found.bound and 0.6 < found.height < 1.2

    pair = [immunity.Request(arc, corner, models, settle, header.scale,
                             glitch.Search(0.2, 0.002, found.height + offset, steps=0))
            for offset in (-0.005, 0.005)]
    below, above = immunity.search_all(engine, pair, lambda text: None)
    assert below.bound and not above.bound


def test_playback_searches_inside_the_bracket_that_its_runs_checked():
    search = immunity_check.bracket(0.2, 0.002, 0.8, VDD, False, [False, True])
    assert (search.low, search.top, search.steps, search.known) == pytest.approx(
        (0.785, 0.815, 5, True))
    assert 2 ** -search.steps * 0.030 <= VDD / 1024
    for runs in ([True, True], [False, False]):
        fresh = immunity_check.bracket(0.2, 0.002, 0.8, VDD, False, runs)
        assert (fresh.low, fresh.top, fresh.steps, fresh.known) == (0.0, VDD, 10, False)
    one_sided = immunity_check.bracket(0.2, 0.002, 1.1, VDD, True, [False])
    assert one_sided.low == pytest.approx(1.085) and one_sided.top == VDD
    assert not one_sided.known
    assert immunity_check.bracket(0.2, 0.002, VDD, VDD, True, [False]) is None
    assert immunity_check.bracket(0.2, 0.002, VDD, VDD, True, [True]).steps == 10


@pytest.mark.parametrize("span, steps", [(0.0300, 5), (0.0374, 5), (0.0376, 6), (1.2, 10)])
def test_bracket_steps_reach_the_full_bisection_step(span, steps):
    assert glitch.steps_for(span, VDD) == steps


def test_knee_is_the_least_flipping_width_rounded_up(inverter, monkeypatch):
    table = table_of(inverter)

    def full_rail(engine, corner, models, scale, items, label):
        return [width >= 0.0337 for _, width, _ in items]

    monkeypatch.setattr(immunity_grid, "full_rail", full_rail)
    corner = cells.Corner(CORNER, "tt", VDD, 25)
    found = immunity_grid.knees(None, corner, None, None, [table], {table: [0.0005]},
                                lambda text: None)
    assert 0.0337 <= found[table] <= 0.0337 * 2 ** (1 / 64) * 1.001
    assert found[table] == float(f"{found[table]:.3g}")


def test_width_axis_ends_where_the_smallest_load_reaches_the_switching_point(inverter):
    low, high = table_of(inverter), immunity_grid.Table(inverter, (1.0, 60.0), "A", "high")
    limit = immunity_grid.criterion(VDD)

    def height(width, load):
        return 0.5437 + 0.4 / width

    ends = immunity_grid.width_ends(Synthetic(height), [low], {low: 0.1}, {low: [0.0005]},
                                    {low: 0.5437}, VDD)
    assert all(height(width, 0) > 0.5437 + limit for width in ends[low][:-1])
    assert height(ends[low][-1], 0) <= 0.5437 + limit

    # from the rail the input rests on: vdd less VM for a glitch down from vdd
    def down(width, load):
        return VDD - 0.5437 + 0.4 / width

    ends = immunity_grid.width_ends(Synthetic(down), [high], {high: 0.1}, {high: [0.0005]},
                                    {high: 0.5437}, VDD)
    assert down(ends[high][-1], 0) <= VDD - 0.5437 + limit
    with pytest.raises(immunity_grid.ImmunityGridError, match="does not come within"):
        immunity_grid.width_ends(Synthetic(height), [low], {low: 0.1}, {low: [0.0005]},
                                 {low: 0.5437 - limit - 0.001}, VDD)
