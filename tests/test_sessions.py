# ------------------------------------------------------------------
# test_sessions.py  shared session against fresh session figures
# ------------------------------------------------------------------
import math

import pytest

from prelay import characterise, disable, logic, power, tail
from prelay.cells import Corner
from prelay.spice import Engine

CELL = "sky130_fd_sc_hd__ebufn_2"
POINT = (0.0531329, 0.0040094)
AXIS = ([0.01, 0.05, 0.2, 0.8], [0.001, 0.004, 0.016, 0.064])
SETTLE = (2.0, 67.0)
RELATIVE = 1e-6

# A second supply and temperature in the same process, so that its points
# follow the first corner's inside one session.
SECOND = Corner("tt_100C_1v50", "tt", 1.5, 100.0, "calibration")


def plan(cell, corner, header, models):
    """Jobs of every template at one point: delay, enable, disable,
    capacitance (inputs and released output), leakage, energy playback,
    energy tail and disable playback."""
    grid = {"A": {"rise": ([POINT[0]], [POINT[1]]), "fall": ([POINT[0]], [POINT[1]])},
            "TE_B": {table: ([POINT[0]], [POINT[1]])
                     for table in ("rise", "fall", "disable_rise", "disable_fall")}}
    jobs = characterise.jobs_for(cell, corner, header, models, grid, SETTLE)
    zeros = [[0.0] * len(AXIS[1]) for _ in AXIS[0]]
    plays = []
    for related, name in (("A", "rise_power"), ("TE_B", "fall_power")):
        table = power.Table("calibration", corner.name, cell.name, related, name, [POINT[0]],
                            [POINT[1]], [[0.0]])
        plays += power.playback_jobs(cell, corner, header, models, table, SETTLE,
                                     [("point", *POINT)])
    table = disable.Table(cell.name, cell.output, "TE_B", "cell_rise", *AXIS, zeros)
    plays += disable.playback_jobs(cell, corner, header, models, table, SETTLE)
    chosen = {}
    for arc in characterise.cell_arcs(cell):
        if arc.type != "three_state_disable":
            for edge in ("rise", "fall"):
                _, sides = characterise.arc_states(cell, arc, edge)
                chosen[(arc.related, edge)] = (*POINT, logic.state_name(sides[0]))
    plays.append(tail.tail_job(cell, corner, header, models, SETTLE, chosen))
    return grid, jobs, plays


def numbers(value, where=""):
    """Every number of a nested model, by its path."""
    if isinstance(value, dict):
        return {key: found for name, item in value.items()
                for key, found in numbers(item, f"{where}/{name}").items()}
    if isinstance(value, (list, tuple)):
        return {key: found for index, item in enumerate(value)
                for key, found in numbers(item, f"{where}/{index}").items()}
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return {where: float(value)}
    return {}


@pytest.fixture(scope="module")
def runs(tmp_path_factory, calibration, header, models):
    cell = next(c for c in calibration.cells if c.name == CELL)
    first = calibration.corners[0]
    grid, first_jobs, first_plays = plan(cell, first, header, models)
    _, jobs, plays = plan(cell, SECOND, header, models)

    engine = Engine(tmp_path_factory.mktemp("build"), jobs=2)
    found = {}
    for name, parts in (("shared", first_jobs + first_plays + jobs + plays),
                        ("fresh", jobs + plays)):
        outputs = engine.run_parts([job.part for job in parts])
        if name == "shared":
            first_model = characterise.tables(cell, first, header, grid, first_jobs,
                                              outputs[:len(first_jobs)])
            found["first"] = numbers({"model": first_model})
        outputs = outputs[len(parts) - len(jobs) - len(plays):]
        model = characterise.tables(cell, SECOND, header, grid, jobs, outputs[:len(jobs)])
        played = {job.part.name: output.values for job, output in zip(plays, outputs[len(jobs):])}
        found[name] = numbers({"model": model, "played": played})
    return found


def test_shared_session_gives_the_fresh_figures(runs):
    shared, fresh = runs["shared"], runs["fresh"]
    assert sorted(shared) == sorted(fresh)
    for kind in ("delay", "transition", "energy", "/pins/", "cell_leakage", "played"):
        assert any(kind in key for key in fresh), kind
    differ = {key: (shared[key], fresh[key]) for key in fresh
              if not math.isclose(shared[key], fresh[key], rel_tol=RELATIVE, abs_tol=0.0)}
    assert differ == {}


def test_second_corner_figures_differ_from_the_first(runs):
    """The second corner's points really ran at its supply and temperature."""
    delay = "/model/arcs/0/rise/delay/0/0"
    assert abs(runs["first"][delay] - runs["fresh"][delay]) > 0.05 * runs["first"][delay]
