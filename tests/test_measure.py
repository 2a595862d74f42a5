# ------------------------------------------------------------------
# test_measure.py  output parsing, timing figures and state choice
# ------------------------------------------------------------------
import numpy as np
import pytest

from prelay import cells, measure
from prelay.spice import Deck

NAMES = ("tin", "tout")


def deck(points=2):
    return Deck("test deck", "", [{"slew": 1e-11 * (k + 1)} for k in range(points)], NAMES)


def output(points=2):
    lines = ["Circuit: * test deck", ""]
    for k in range(points):
        lines += [f"point = {k}", "No. of Data Rows : 214",
                  f"tin_{k} = {1e-10 * (k + 1):.6E}", f"tout_{k} = {2e-10 * (k + 1):.6E}"]
    lines.append(measure.DONE)
    return "\n".join(lines) + "\n"


# ---- parsing ----------------------------------------------------------

def test_parse_reads_every_point():
    values = measure.parse(output(), deck())
    assert values[1]["tout"] == pytest.approx(4e-10)
    assert values[0]["tin"] == pytest.approx(1e-10)


def test_truncated_output_fails():
    text = output()
    cut = text[:text.index("tout_1")]
    with pytest.raises(measure.MeasureError, match="ends before the last point"):
        measure.parse(cut, deck())


def test_truncated_output_with_marker_but_missing_point_fails():
    text = output().replace("tout_1 = 4.000000E-10\n", "")
    with pytest.raises(measure.MeasureError, match="tout missing at slew=2e-11"):
        measure.parse(text, deck())


def test_garbled_value_fails():
    text = output().replace("tin_1 = 2.000000E-10", "tin_1 = 2.0000#0E-10")
    with pytest.raises(measure.MeasureError, match="tin garbled"):
        measure.parse(text, deck())


def test_empty_measure_fails():
    text = output().replace("tout_0 = 2.000000E-10", "tout_0 = ")
    with pytest.raises(measure.MeasureError, match="tout missing at slew=1e-11"):
        measure.parse(text, deck())


def test_error_line_names_point():
    text = output().replace("point = 1\n", "point = 1\nError: measure  tout  when(WHEN) : out of interval\n")
    with pytest.raises(measure.MeasureError, match="error at slew=2e-11"):
        measure.parse(text, deck())


def test_point_beyond_deck_fails():
    text = output().replace("tin_1 =", "tin_7 =")
    with pytest.raises(measure.MeasureError, match="point 7"):
        measure.parse(text, deck())


def test_value_printed_twice_fails():
    text = output().replace("tout_1 = 4.000000E-10", "tout_1 = 4.000000E-10\ntout_1 = 4.1E-10")
    with pytest.raises(measure.MeasureError, match="printed twice"):
        measure.parse(text, deck())


def test_non_finite_value_fails():
    text = output().replace("tin_0 = 1.000000E-10", "tin_0 = nan")
    with pytest.raises(measure.MeasureError, match="is nan"):
        measure.parse(text, deck())


# ---- timing point -------------------------------------------------------

def timing_values(**changes):
    values = {"tin": 1.0e-10, "tout": 1.5e-10, "tlo": 1.3e-10, "thi": 1.7e-10,
              "qpwr": -2.0e-13, "qpb": -1.0e-15, "vend": 1.8}
    values.update(changes)
    return values


POINT = {"slew": 1e-11, "load": 1e-14, "tstop": 1.1e-9, "ramp_end": 1.2e-10}


def test_rise_figures_by_hand():
    figures = measure.timing(POINT, timing_values(), "rise", 1.8, 1.0)
    assert figures["delay"] == pytest.approx(5e-11)
    assert figures["transition"] == pytest.approx(4e-11)


def test_derate_scales_transition():
    figures = measure.timing(POINT, timing_values(), "rise", 1.8, 0.5)
    assert figures["transition"] == pytest.approx(2e-11)


def test_transition_with_swapped_edge_fails():
    with pytest.raises(measure.MeasureError, match="transition"):
        measure.timing(POINT, timing_values(), "fall", 1.8, 1.0)


# ---- internal energy ----------------------------------------------------

def test_rise_energy_by_hand():
    # 3 nW before the input crosses at 0.1 ns, 5 nW after it until 1.1 ns
    energy = measure.internal_energy(POINT, timing_values(), "rise", 1.8, 3e-9, 5e-9)
    assert energy == pytest.approx(1.8 * 2.01e-13 - (3e-9 * 1e-10 + 5e-9 * 1e-9)
                                   - 1e-14 * 1.8 ** 2)


def test_fall_energy_keeps_the_load_energy_in():
    energy = measure.internal_energy(POINT, timing_values(), "fall", 1.8, 3e-9, 5e-9)
    assert energy == pytest.approx(1.8 * 2.01e-13 - (3e-9 * 1e-10 + 5e-9 * 1e-9))


def test_leakage_of_the_two_states_is_not_swapped():
    first = measure.internal_energy(POINT, timing_values(), "fall", 1.8, 3e-9, 5e-9)
    second = measure.internal_energy(POINT, timing_values(), "fall", 1.8, 5e-9, 3e-9)
    assert second - first == pytest.approx(2e-9 * (1e-9 - 1e-10))


def test_missing_leakage_names_the_state():
    leakage = {"A&!B": (1e-9, 1e-9 / 1.8)}
    assert measure.state_leakage(leakage, "A&!B")[0] == 1e-9
    with pytest.raises(measure.MeasureError, match="no dc leakage for state A&B"):
        measure.state_leakage(leakage, "A&B")


# ---- window ---------------------------------------------------------------

def test_output_just_past_a_tenth_of_a_percent_fails():
    measure.window(POINT, timing_values(vend=1.8 - 0.00179), "rise", 1.8)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.window(POINT, timing_values(vend=1.8 - 0.00181), "rise", 1.8)
    measure.window(POINT, timing_values(vend=0.00179), "fall", 1.8)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.window(POINT, timing_values(vend=0.00181), "fall", 1.8)


def test_output_at_the_other_rail_fails():
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.window(POINT, timing_values(vend=1.8), "fall", 1.8)


def test_window_ending_before_the_ramp_fails():
    measure.window(dict(POINT, tstop=1.21e-10), timing_values(), "rise", 1.8)
    with pytest.raises(measure.MeasureError, match="before the input ramp"):
        measure.window(dict(POINT, tstop=1.2e-10), timing_values(), "rise", 1.8)


def test_step_at_the_rule_passes_and_just_past_it_fails():
    measure.step_used(POINT, 2.0e-12 * (1 + 1.9e-5), 2.0e-12)
    measure.step_used(POINT, 2.0e-12 * (1 - 1.9e-5), 2.0e-12)
    for used in (2.0e-12 * (1 + 2.1e-5), 2.0e-12 * (1 - 2.1e-5), 1e-11, 0.0, float("nan")):
        with pytest.raises(measure.MeasureError, match="step rule gives"):
            measure.step_used(POINT, used, 2.0e-12)


def states(first, second):
    return {"A": {"delay": np.array(first), "transition": np.array([1.0, 2.0]),
                  "energy": np.array([5.0, 6.0])},
            "B": {"delay": np.array(second), "transition": np.array([3.0, 4.0]),
                  "energy": np.array([7.0, 8.0])}}


def test_slowest_picks_larger_delay_in_both_orders():
    chosen = measure.slowest(states([1.0, 9.0], [2.0, 3.0]))
    assert chosen["delay"].tolist() == [2.0, 9.0]
    assert chosen["transition"].tolist() == [3.0, 2.0]
    assert chosen["state"].tolist() == ["B", "A"]
    chosen = measure.slowest(states([2.0, 3.0], [1.0, 9.0]))
    assert chosen["delay"].tolist() == [2.0, 9.0]
    assert chosen["energy"].tolist() == [5.0, 8.0]
    assert chosen["state"].tolist() == ["A", "B"]


def test_slowest_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.slowest({})


# ---- capacitance and leakage --------------------------------------------

def test_capacitance_by_hand():
    figures = measure.capacitance({}, {"qrise": -3.6e-15, "qfall": 3.4e-15}, 1.8)
    assert figures["rise"] == pytest.approx(2e-15)
    assert figures["fall"] == pytest.approx(3.4e-15 / 1.8)


def test_capacitance_up_to_unequal_thresholds_by_hand():
    figures = measure.capacitance({}, {"qrise": -0.9e-15, "qfall": 1.2e-15}, 1.8, (0.5, 0.4))
    assert figures["rise"] == pytest.approx(0.9e-15 / 0.9)
    assert figures["fall"] == pytest.approx(1.2e-15 / 0.72)


def test_capacitance_of_wrong_sign_fails():
    with pytest.raises(measure.MeasureError):
        measure.capacitance({}, {"qrise": 3.6e-15, "qfall": 3.4e-15}, 1.8)


def test_leakage_by_hand_and_sign():
    assert measure.leakage({}, {"ipwr": -2e-12, "ipb": 1e-13}, 1.8) == pytest.approx(3.42e-12)
    with pytest.raises(measure.MeasureError):
        measure.leakage({}, {"ipwr": 2e-12, "ipb": 0.0}, 1.8)


# ---- disable arcs -------------------------------------------------------

def test_disable_delay_and_held_level_just_past_limit():
    values = {"tin": 1.0e-10, "tout": 1.8e-10, "held": 1.8 - 0.359}
    assert measure.disable({}, values, "fall", 1.8, 0.2)["delay"] == pytest.approx(0.8e-10)
    with pytest.raises(measure.MeasureError, match="held level"):
        measure.disable({}, dict(values, held=1.8 - 0.361), "fall", 1.8, 0.2)
    assert measure.disable({}, dict(values, held=0.359), "rise", 1.8, 0.2)["delay"] > 0
    with pytest.raises(measure.MeasureError, match="held level"):
        measure.disable({}, dict(values, held=0.361), "rise", 1.8, 0.2)
    with pytest.raises(measure.MeasureError):
        measure.disable({}, dict(values, held=1.8), "rise", 1.8, 0.2)


def test_slowest_of_delay_alone():
    chosen = measure.slowest({"A": {"delay": np.array([1.0, 4.0])},
                              "B": {"delay": np.array([2.0, 3.0])}})
    assert list(chosen["delay"]) == [2.0, 4.0]
    assert list(chosen["state"]) == ["B", "A"]
    assert set(chosen) == {"delay", "state"}


# ---- corner guard -------------------------------------------------------

GUARDED = (*NAMES, *measure.GUARD)


def guarded_output(celsius, supply):
    text = output()
    for k in range(2):
        text = text.replace(f"tout_{k} =", f"celsius_{k} = {celsius}\nsupply_{k} = {supply}\n"
                            f"tout_{k} =")
    return text


def guarded_deck(corner):
    found = deck()
    return Deck(found.name, "", found.points, GUARDED, [corner] * 2)


@pytest.fixture
def corner():
    return cells.Corner("ss_100C_1v60", "ss", 1.6, 100.0)


def test_guard_at_the_corner_passes(corner):
    values = measure.parse(guarded_output("100", "1.6"), guarded_deck(corner))
    measure.guard(guarded_deck(corner), values)


@pytest.mark.parametrize("celsius, supply, wrong", [
    ("100.01", "1.6", "ran at 100.01 C, the corner ss_100C_1v60 is at 100 C"),
    ("99.99", "1.6", "ran at 99.99 C"),
    ("100", "1.601", "supply ran at 1.601 V, the corner ss_100C_1v60 is at 1.6 V"),
    ("100", "1.599", "supply ran at 1.599 V")])
def test_guard_just_off_the_corner_fails(corner, celsius, supply, wrong):
    values = measure.parse(guarded_output(celsius, supply), guarded_deck(corner))
    with pytest.raises(measure.MeasureError, match=wrong):
        measure.guard(guarded_deck(corner), values)


def test_guard_of_a_garbled_or_missing_record_fails(corner):
    with pytest.raises(measure.MeasureError, match="celsius garbled at slew=1e-11"):
        measure.parse(guarded_output("1#0", "1.6"), guarded_deck(corner))
    text = guarded_output("100", "1.6").replace("supply_1 = 1.6\n", "")
    with pytest.raises(measure.MeasureError, match="supply missing at slew=2e-11"):
        measure.parse(text, guarded_deck(corner))
    values = measure.parse(guarded_output("100", "1.6"), guarded_deck(corner))
    with pytest.raises(measure.MeasureError, match="1 corners for 2 points"):
        measure.guard(Deck("test deck", "", deck().points, GUARDED, [corner]), values)
