# ------------------------------------------------------------------
# test_characterise.py  deck plans, steps and settling checks
# ------------------------------------------------------------------
from pathlib import Path

import pytest

from prelay import cells, characterise, measure, netlist, spice
from prelay.decks import number

ROOT = Path(__file__).resolve().parent.parent


def deck_of(job):
    """The session deck of one part run alone."""
    return spice.sessions([job.part], 1)[0].deck


def test_time_step_bounds():
    assert characterise.time_step(10e-12, 1e-9) == characterise.STEP_MIN
    assert characterise.time_step(100e-12, 1e-9) == pytest.approx(4e-12)
    assert characterise.time_step(2.5e-9, 1e-9) == characterise.STEP_LIMIT
    assert characterise.time_step(2.5e-9, 40e-9) == pytest.approx(100e-12)


def test_point_step_follows_the_faster_of_ramp_and_output_edge():
    # a 4 ps ramp step against an edge of 250 ps (10 ps) and of 60 ps (2.4 ps)
    assert characterise.point_step(4e-12, 250e-12) == pytest.approx(4e-12)
    assert characterise.point_step(4e-12, 60e-12) == pytest.approx(2.4e-12)
    # the same two steps the other way round
    assert characterise.point_step(10e-12, 100e-12) == pytest.approx(4e-12)
    assert characterise.point_step(2.4e-12, 250e-12) == pytest.approx(2.4e-12)
    # no floor at STEP_MIN, only EDGE_FLOOR against a garbled edge
    assert characterise.point_step(10e-12, 20e-12) == pytest.approx(0.8e-12)
    assert characterise.point_step(10e-12, 1e-12) == characterise.EDGE_FLOOR


def test_fixed_step_above_the_least_step_fails(calibration, header, models):
    inv = next(c for c in calibration.cells if c.name.endswith("inv_1"))
    points = {"A": {"rise": [(0.1, 0.01)]}}
    (job,) = characterise.delay_jobs(inv, calibration.corners[0], header, models, points,
                                     (1.0, 10.0), fixed_step=1e-12)
    assert job.part.columns["steps"] == ["1e-12"] and job.part.columns["twos"] == ["0"]
    with pytest.raises(characterise.CharacteriseError, match="fixed step"):
        characterise.delay_jobs(inv, calibration.corners[0], header, models, points,
                                (1.0, 10.0), fixed_step=1.01e-12)


def test_window_grows_with_load():
    assert characterise.window((1.0, 10.0), 0.5) == pytest.approx(6.0)


def test_delay_window_runs_three_settling_times_past_the_ramp():
    step, stop, ramp_end = characterise.delay_window(2.5e-9, 4e-9)
    assert ramp_end == pytest.approx(characterise.T0 + 2.5e-9)
    assert stop == pytest.approx(ramp_end + 3 * 4e-9)
    assert step == characterise.time_step(2.5e-9, 4e-9) == pytest.approx(1e-11)


def test_delay_deck_runs_half_a_step_past_the_window(calibration, header, models):
    inv = next(c for c in calibration.cells if c.name.endswith("inv_1"))
    jobs = characterise.delay_jobs(inv, calibration.corners[0], header, models,
                                   {"A": {"rise": [(0.1, 0.01)]}}, (1.0, 10.0))
    point = jobs[0].part.points[0]
    text = deck_of(jobs[0]).text
    step = characterise.time_step(0.1e-9 / 0.6, 1.1e-9)
    assert point["tstop"] == pytest.approx(point["ramp_end"] + 3 * 1.1e-9)
    assert jobs[0].part.columns["runs"] == [number(point["tstop"] + step / 2)]
    assert f'set runs = ( "{point["tstop"] + step / 2:.9g}" )' in text
    assert "tran $steps[$&j] $runs[$&j] 0 $steps[$&j]" in text
    assert "integ i(vvpwr) from=0 to=$stops[$&j]" in text
    assert "method=gear" in text
    assert jobs[0].states == ({"A": 1}, {"A": 0})


def test_run_end_near_a_step_lattice_point_finishes(calibration, header, models, tmp_path):
    # A refinement pass at ss_100C_1v60 stopped here with "timestep too
    # small": the run end fell within a few fs of the settled tail's 10 ps
    # step lattice. The input's corner at the window end puts a breakpoint
    # there (doc/method.rst, section 3).
    nand2 = next(c for c in calibration.cells if c.name.endswith("nand2_2"))
    corner = next(c for c in calibration.corners if c.name == "ss_100C_1v60")
    jobs = characterise.delay_jobs(nand2, corner, header, models,
                                   {"A": {"rise": [(2.58108, 0.00121207)]}}, (3.0, 44.0))
    deck = deck_of(jobs[0])
    assert "alterparam window_end = $stops[$&j]" in deck.text
    assert "{t0+ramp} {end_a} {window_end} {end_a})" in deck.text
    assert jobs[0].part.columns["end_a"] == ["0"]
    output = spice.Engine(tmp_path, jobs=1).run(deck)
    assert output.values[0]["vend"] == pytest.approx(1.6, abs=0.016)


@pytest.mark.parametrize("name, slew, settle", [("prelay_rpt_hvt_7", 1.5, (1.0, 8.0)),
                                               ("prelay_rpt_lvt_8", 1.07537, (1.0, 3.0))])
def test_fast_edge_after_a_slow_ramp_finishes(header, models, tmp_path, name, slew, settle):
    # Refinement passes at ff_n40C_1v95 stopped here with "timestep too
    # small" while the edge's step had a floor of exactly 1 ps: the edge's
    # run ended 1004.5 and 1006.5 steps after the ramp (doc/method.rst,
    # section 3). Without the floor the step is the edge's own.
    own = cells.read(ROOT / "cells" / "ci.yaml")
    netlist.write_all(own, tmp_path, log=lambda text: None)
    corner, members = own.select("ff_n40C_1v95", "prelay")[0]
    cell = next(member for member in members if member.name == name)
    (job,) = characterise.delay_jobs(cell, corner, header, models,
                                     {"A": {"fall": [(slew, 0.0005)]}}, settle)
    (output,) = spice.Engine(tmp_path, jobs=1).run_parts([job.part])
    found = output.values[0]
    assert found["hstep"] < characterise.STEP_MIN
    assert found["hstep"] == pytest.approx(found["tedge"] / (0.6 * characterise.STEP_SHARE),
                                           rel=2e-5)
    assert found["vend"] == pytest.approx(0.0, abs=0.002)


def test_settled_output_just_past_one_percent_fails():
    characterise._settled(1.8, 1.8 - 0.0179, 1.8, "here")
    with pytest.raises(measure.MeasureError, match="here"):
        characterise._settled(1.8, 1.8 - 0.0181, 1.8, "here")


def test_delay_decks_cover_every_arc_edge_and_state(calibration, header, models):
    nand = next(c for c in calibration.cells if c.name.endswith("nand2_2"))
    points = {pin: {edge: [(0.01, 0.001), (0.1, 0.01)] for edge in ("rise", "fall")}
              for pin in nand.inputs}
    jobs = characterise.delay_jobs(nand, calibration.corners[0], header, models, points,
                                   (1.0, 10.0))
    assert sorted(job.key for job in jobs) == [
        ("A", "fall", "B"), ("A", "rise", "B"), ("B", "fall", "A"), ("B", "rise", "A")]
    job = next(job for job in jobs if job.key == ("A", "rise", "B"))
    columns = job.part.columns
    assert columns["start_b"] == columns["end_b"] == ["1.8", "1.8"]
    assert (columns["start_a"], columns["end_a"]) == (["1.8", "1.8"], ["0", "0"])
    assert columns["related"] == ["A", "A"] and columns["input_levels"] == ["0.9", "0.9"]
    assert columns["input_edges"] == ["fall", "fall"]
    assert columns["output_edges"] == ["rise", "rise"]
    assert columns["upper_levels"] == ["1.44", "1.44"]
    text = deck_of(job).text
    assert "meas tran tin when v($related[$&j])=$input_levels[$&j] $input_edges[$&j]=1" in text
    assert "meas tran thi when v(Y)=$upper_levels[$&j] $output_edges[$&j]=1" in text
    assert text.count(".lib ") == 1


def test_ramp_share_follows_thresholds_and_derate(header):
    assert characterise._ramp_share(header, "rise") == pytest.approx(0.6)


# ---- three-state arcs ---------------------------------------------------

@pytest.fixture(scope="module")
def ebufn(calibration):
    return next(c for c in calibration.cells if c.name.endswith("ebufn_2"))


def test_three_state_arcs_and_senses(ebufn):
    arcs = [(arc.related, arc.type, arc.sense, sorted(arc.tables))
            for arc in characterise.cell_arcs(ebufn)]
    assert arcs == [
        ("A", "combinational", "positive_unate", ["fall", "rise"]),
        ("TE_B", "three_state_enable", "negative_unate", ["fall", "rise"]),
        ("TE_B", "three_state_disable", "positive_unate", ["disable_fall", "disable_rise"])]


def test_disable_rise_releases_a_driven_low(ebufn):
    arcs = {arc.type: arc for arc in characterise.cell_arcs(ebufn)}
    assert characterise.arc_states(ebufn, arcs["three_state_disable"], "rise") == ("rise", [{"A": 0}])
    assert characterise.arc_states(ebufn, arcs["three_state_disable"], "fall") == ("rise", [{"A": 1}])
    assert characterise.arc_states(ebufn, arcs["three_state_enable"], "rise") == ("fall", [{"A": 1}])
    assert characterise.arc_states(ebufn, arcs["combinational"], "fall") == ("fall", [{"TE_B": 0}])


def test_three_state_decks(ebufn, calibration, header, models):
    points = {"A": {"rise": [(0.01, 0.004)]},
              "TE_B": {"rise": [(0.01, 0.004)], "disable_rise": [(0.01, 0.004)],
                       "disable_fall": [(0.01, 0.004)]}}
    jobs = characterise.delay_jobs(ebufn, calibration.corners[0], header, models, points,
                                   (1.0, 10.0))
    parts = {job.key: job.part for job in jobs}
    texts = {key: deck_of(job).text for key, job in zip(parts, jobs)}
    assert sorted(texts) == [("A", "rise", "!TE_B"), ("TE_B", "disable_fall", "A"),
                             ("TE_B", "disable_rise", "!A"), ("TE_B", "rise", "A")]
    assert ".ic v(Z)={initial}\n" in texts[("TE_B", "rise", "A")]
    assert parts[("TE_B", "rise", "A")].columns["initials"] == ["0"]
    assert ".ic" not in texts[("A", "rise", "!TE_B")]
    assert "initials" not in parts[("A", "rise", "!TE_B")].columns
    low = parts[("TE_B", "disable_rise", "!A")]
    assert "rpull Z pull 50000\nvpull pull 0 {pull_level}\n" in texts[("TE_B", "disable_rise", "!A")]
    assert "let level = held + $moves[$&j]\n" in texts[("TE_B", "disable_rise", "!A")]
    assert (low.columns["pull_levels"], low.columns["moves"]) == (["1.8"], ["0.18"])
    assert low.columns["output_edges"] == ["rise"]
    high = parts[("TE_B", "disable_fall", "A")]
    assert (high.columns["pull_levels"], high.columns["moves"]) == (["0"], ["-0.18"])
    assert high.columns["output_edges"] == ["fall"]


# slew axes (ns) whose ends differ between the pins and between the tables
# of one pin: A ends at 1.5 ns, TE_B at 0.9 ns
CAP_GRID = {"A": {"cell_rise": ([0.01, 0.5, 1.5], [0.001, 0.01]),
                  "cell_fall": ([0.01, 0.5, 1.2], [0.001, 0.01])},
            "TE_B": {"cell_rise": ([0.01, 0.9], [0.001, 0.01]),
                     "disable_rise": ([0.01, 0.3], [0.001, 0.01])}}


def test_released_output_capacitance_deck_has_no_load(ebufn, calibration, header, models):
    jobs = characterise.capacitance_jobs(ebufn, calibration.corners[0], header, models,
                                         (1.0, 10.0), CAP_GRID)
    decks = {job.key: job for job in jobs}
    assert sorted(decks) == [("A",), ("TE_B",), ("Z",)]
    assert decks[("Z",)].indices == [{"A": 0, "TE_B": 1}, {"A": 1, "TE_B": 1}]
    assert "cload" not in deck_of(decks[("Z",)]).text
    assert "cload Z 0 1e-15" in deck_of(decks[("A",)]).text
    assert decks[("Z",)].part.circuit["sources"] == ["A", "TE_B", "Z"]
    assert decks[("Z",)].part.columns["low_z"] == ["0", "0"]
    assert decks[("Z",)].part.columns["high_te_b"] == ["1.8", "1.8"]


def test_input_charge_ends_at_its_level_and_released_output_charge_settles(
        ebufn, calibration, header, models):
    jobs = characterise.capacitance_jobs(ebufn, calibration.corners[0], header, models,
                                         (1.0, 10.0), CAP_GRID)
    columns = {job.key: job.part.columns for job in jobs}
    share = characterise._ramp_share(header, "rise")
    ramp = 1.5e-9 / share
    t1 = characterise.T0 + ramp + 1e-9
    assert float(columns[("A",)]["ramps"][0]) == pytest.approx(ramp)
    # a rising pin to the upper slew threshold, a falling one to the input
    # threshold
    assert float(columns[("A",)]["rise_ends"][0]) == pytest.approx(
        characterise.T0 + ramp * 0.8)
    assert float(columns[("A",)]["fall_ends"][0]) == pytest.approx(t1 + ramp / 2)
    assert float(columns[("TE_B",)]["ramps"][0]) == pytest.approx(0.9e-9 / share)
    output_ramp = characterise.OUTPUT_CAP_SLEW / share
    assert float(columns[("Z",)]["ramps"][0]) == pytest.approx(output_ramp)
    assert float(columns[("Z",)]["rise_ends"][0]) == pytest.approx(
        characterise.T0 + output_ramp + 1e-9)
    assert columns[("Z",)]["fall_ends"] == columns[("Z",)]["stops"]
    assert characterise.capacitance_swings(ebufn, "TE_B", header) == (0.8, 0.5)
    assert characterise.capacitance_swings(ebufn, "Z", header) == (1.0, 1.0)


def test_input_ramp_is_the_end_of_the_pins_slew_axes(ebufn, calibration, header, models):
    assert characterise.slew_end(CAP_GRID, "A") == 1.5
    assert characterise.slew_end({"A": {"cell_fall": CAP_GRID["A"]["cell_fall"],
                                        "cell_rise": CAP_GRID["A"]["cell_rise"]}}, "A") == 1.5
    assert characterise.slew_end(CAP_GRID, "TE_B") == 0.9
    with pytest.raises(characterise.CharacteriseError, match="no arc is related to pin TE_B"):
        characterise.capacitance_jobs(ebufn, calibration.corners[0], header, models,
                                      (1.0, 10.0), {"A": CAP_GRID["A"]})


# ---- two transients -------------------------------------------------

def test_tail_split_where_two_runs_take_fewer_points():
    # 1 ps step over a 9.1 ns window against 10 ps after a split at 3.1 ns
    coarse, split, two = characterise.tail_split(0.0, 3e-9, 1e-12, 9.1e-9)
    assert (coarse, split, two) == (pytest.approx(10e-12), pytest.approx(3.1e-9), True)

    # a 9 ps step: 2,411 points in two runs against 1,011 in one
    assert not characterise.tail_split(0.0, 3e-9, 9e-12, 9.1e-9)[2]


def test_tail_split_just_either_side_of_equal_points():
    # split / step + stop / coarse against stop / step, with a 10 ps coarse
    # step: equal at a step of 10 ps * 6 / 9.1
    settle, stop = 3e-9, 9.1e-9
    step = 10e-12 * 6 / 9.1
    assert characterise.tail_split(0.0, settle, step * 0.999, stop)[2]
    assert not characterise.tail_split(0.0, settle, step * 1.001, stop)[2]
    assert characterise.tail_split(0.0, 8e-9, 1e-12, 25e-9)[0] == pytest.approx(20e-12)


def test_two_transients_give_the_single_run_figures(calibration, header, models, tmp_path):
    """inv_1 rising at 10 ps into 0.5 pF, whose window holds about 68,000
    points at 1 ps: the split run against the single run, both in ngspice."""
    inv = next(c for c in calibration.cells if c.name.endswith("inv_1"))
    corner = calibration.corners[0]
    (job,) = characterise.delay_jobs(inv, corner, header, models,
                                     {"A": {"rise": [(0.01, 0.5)]}}, (1.0, 64.0))
    assert job.part.columns["twos"] == ["1"]
    single = spice.decks.Part(job.part.name + " single", job.part.template, job.part.circuit,
                              corner, job.part.points, dict(job.part.columns, twos=["0"]),
                              job.part.measures)
    split, whole = (output.values[0] for output in
                    spice.Engine(tmp_path, jobs=1).run_parts([job.part, single]))
    figures = [measure.timing(job.part.points[0], values, "rise", 1.8, 1.0)
               for values in (split, whole)]
    for name in ("delay", "transition"):
        assert figures[0][name] == pytest.approx(figures[1][name], rel=1e-3), name
    charges = [values["qpwr"] + values["qpb"] for values in (split, whole)]
    assert charges[1] == pytest.approx(-0.5e-12 * 1.8, rel=0.01)
    assert charges[0] == pytest.approx(charges[1], rel=1e-3)
    assert split["vend"] == pytest.approx(whole["vend"], abs=1e-4)
