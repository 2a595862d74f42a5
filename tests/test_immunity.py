# ------------------------------------------------------------------
# test_immunity.py  glitch deck, bisection, immunity axes and playback
# ------------------------------------------------------------------
import math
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


# ---- bisection ------------------------------------------------------

def run_bisection(threshold, top=VDD):
    state = immunity.Bisection(top)
    tried = []
    while not state.done:
        height = state.next()
        tried.append(height)
        state.record(height >= threshold)
    return state, tried


@pytest.mark.parametrize("threshold", [0.0011, 0.5437, 0.7371, 1.1990])
def test_bisection_converges_within_the_step_and_tries_the_top_first(threshold):
    state, tried = run_bisection(threshold)
    assert tried[0] == VDD
    assert len(tried) == immunity.STEPS + 1
    assert not state.bound
    assert threshold <= state.height <= threshold + VDD / 2 ** immunity.STEPS


def test_bisection_returns_a_bound_where_the_top_does_not_flip():
    state, tried = run_bisection(VDD + 0.001)
    assert tried == [VDD]
    assert state.bound and state.height == VDD


def test_bisection_refuses_a_result_before_it_is_done_and_a_run_after():
    state = immunity.Bisection(VDD)
    state.record(True)
    with pytest.raises(immunity.ImmunityError, match="has run 1 of 11"):
        state.height
    done, _ = run_bisection(0.3)
    with pytest.raises(immunity.ImmunityError, match="is done"):
        done.record(True)


@pytest.mark.parametrize("heights, expected", [
    ([(0.61, False), (0.58, False)], (0.58, False)),
    ([(0.58, False), (0.61, False)], (0.58, False)),
    ([(1.2, True), (0.70, False)], (0.70, False)),
    ([(0.70, False), (1.2, True)], (0.70, False)),
    ([(1.2, True), (1.2, True)], (1.2, True))])
def test_worst_side_state_is_the_least_flip_height_in_either_order(heights, expected):
    states = []
    for height, bound in heights:
        state = immunity.Bisection(VDD)
        state.bound, state.high, state.runs = bound, height, immunity.STEPS + 1
        states.append(state)
    assert immunity.worst(states) == expected


# ---- glitch deck and its output --------------------------------------

def test_glitch_part_places_the_apex_toward_the_other_rail(listing, inverter):
    corner = next(corner for corner in listing.corners if corner.name == CORNER)
    scale = {"time": 1e-9, "capacitance": 1e-12}
    for level, rest, apex in (("low", 0.0, 0.5), ("high", VDD, VDD - 0.5)):
        arc = glitch.arcs(inverter, "A", level)[0]
        part = glitch.part(arc, corner, "models.lib", (1.0, 60.0), scale, [(0.2, 0.002, 0.5)])
        assert float(part.columns["rests"][0]) == pytest.approx(rest)
        assert float(part.columns["apexes"][0]) == pytest.approx(apex)
        assert float(part.columns["widths"][0]) == pytest.approx(0.2e-9)
        assert float(part.columns["loads"][0]) == pytest.approx(2e-15)
        step, stop = float(part.columns["steps"][0]), float(part.columns["stops"][0])
        assert step == pytest.approx(0.2e-9 / glitch.STEPS_PER_WIDTH)
        assert stop == pytest.approx(glitch.T0 + 0.4e-9 + (1.0 + 60.0 * 0.002) * 1e-9 + step / 2)
    with pytest.raises(glitch.GlitchError, match="outside 0 to 1.2 V"):
        glitch.part(arc, corner, "models.lib", (1.0, 60.0), scale, [(0.2, 0.002, 1.3)])


def test_flip_is_the_output_crossing_half_the_supply(inverter):
    low, high = glitch.arcs(inverter, "A", "low")[0], glitch.arcs(inverter, "A", "high")[0]
    quiet_high = {"quiet": 1.2, "highest": 1.25}
    assert not glitch.flipped(low, dict(quiet_high, lowest=0.601), VDD, "test")
    assert glitch.flipped(low, dict(quiet_high, lowest=0.599), VDD, "test")
    quiet_low = {"quiet": 0.0, "lowest": -0.05}
    assert not glitch.flipped(high, dict(quiet_low, highest=0.599), VDD, "test")
    assert glitch.flipped(high, dict(quiet_low, highest=0.601), VDD, "test")
    with pytest.raises(glitch.GlitchError, match="rests at 1.0000 V"):
        glitch.flipped(low, {"quiet": 1.0, "lowest": 0.0, "highest": 1.2}, VDD, "test")


def test_garbled_glitch_output_fails():
    deck = spice.Deck("glitch", "", [{"width": 0.1}], glitch.MEASURES,
                      [cells.Corner(CORNER, "tt", VDD, 25)])
    good = ("point = 0\nquiet_0 = 1.2\nlowest_0 = 0.4\nhighest_0 = 1.25\ncelsius_0 = 25\n"
            "supply_0 = 1.2\nprelay points done\n")
    assert measure.parse(good, deck)[0]["lowest"] == 0.4
    with pytest.raises(measure.MeasureError, match="garbled"):
        measure.parse(good.replace("lowest_0 = 0.4", "lowest_0 = 0.4x"), deck)
    with pytest.raises(measure.MeasureError, match="lowest"):
        spice.measured(good.replace("lowest_0 = 0.4\n", ""), deck)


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
    engine = spice.Engine(tmp_path / "build", jobs=2)
    request = immunity.Request(arc, corner, models, settle, header.scale, 0.2, 0.002)
    (state,) = immunity.bisect_all(engine, [request], lambda text: None)
    assert not state.bound and 0.6 < state.height < 1.2

    pair = [glitch.part(arc, corner, models, settle, header.scale,
                        [(0.2, 0.002, state.height + offset)], f" hand {offset}")
            for offset in (-0.005, 0.005)]
    below, above = engine.run_parts(pair)
    assert not glitch.flipped(arc, below.values[0], VDD, "below")
    assert glitch.flipped(arc, above.values[0], VDD, "above")


def test_playback_bisects_inside_the_bracket_that_its_runs_checked():
    state = immunity_check.bracket(0.8, VDD, False, [False, True])
    assert (state.low, state.high, state.runs, state.steps) == pytest.approx(
        (0.785, 0.815, 1, 5))
    assert state.next() == pytest.approx(0.8)
    assert 2 ** -state.steps * 0.030 <= VDD / 1024
    for runs in ([True, True], [False, False]):
        fresh = immunity_check.bracket(0.8, VDD, False, runs)
        assert (fresh.low, fresh.high, fresh.runs, fresh.steps) == (0.0, VDD, 0, 10)
    one_sided = immunity_check.bracket(1.1, VDD, True, [False])
    assert one_sided.low == pytest.approx(1.085) and one_sided.next() == VDD
    bound = immunity_check.bracket(VDD, VDD, True, [False])
    assert bound.done and bound.bound and bound.height == VDD


@pytest.mark.parametrize("span, steps", [(0.0300, 5), (0.0374, 5), (0.0376, 6), (1.2, 10)])
def test_bracket_steps_reach_the_full_bisection_step(span, steps):
    assert immunity.steps_for(span, VDD) == steps


def test_tables_beside_other_runs_raise_their_error_and_stop_when_cancelled(inverter, listing):
    corner = next(corner for corner in listing.corners if corner.name == CORNER)

    class Broken:
        def run_parts(self, parts):
            raise spice.RunError("glitch: ngspice exited with 1")

    spec = immunity.Spec(inverter, corner, "models.lib", (1.0, 60.0),
                         {"time": 1e-9, "capacitance": 1e-12},
                         {"A": {"low": ([0.1, 0.2], [0.001, 0.002])}})
    beside = immunity.Beside(Broken(), [spec], lambda text: None)
    beside.start()
    with pytest.raises(immunity.ImmunityError, match="exited with 1"):
        beside.results()

    cancelled = immunity.Beside(Broken(), [spec], lambda text: None)
    cancelled.cancel.set()
    cancelled.start()
    with pytest.raises(immunity.ImmunityError, match="cancelled before height 1"):
        cancelled.results()
