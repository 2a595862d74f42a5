# ------------------------------------------------------------------
# test_power.py  internal energy and its ammeter playback
# ------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from prelay import cells, characterise, grids, liberty, measure, netlist, power, spice
from prelay.cells import Corner
from prelay.characterise import Job
from prelay.decks import Part
from prelay.spice import Deck, Engine, Output

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNER = Corner("tt_025C_1v80", "tt", 1.8, 25.0, "prelay")


# ---- recorded output ------------------------------------------------------

@pytest.fixture(scope="module")
def recorded():
    return json.loads((CASES / "recorded_energy.json").read_text())


def recorded_values(record, header, text=None):
    """Energy and current share of the recorded point through the product's
    table code, with the delay output replaced by text if given."""
    cell = next(cell for cell in cells.read(ROOT / "cells" / "ci.yaml").cells
                if cell.name == record["cell"])
    # The record predates the corner guard, so its output is read without
    # the guard's two measures.
    def run(name, points, measures, text):
        measures = tuple(name for name in measures if name not in measure.GUARD)
        deck = Deck(name, "", points, measures, [CORNER] * len(points))
        part = Part(name, "", {}, CORNER, points, {}, measures)
        return part, Output(deck, text, True, measure.parse(text, deck))

    part, output = run("leakage", record["leakage_points"], characterise.LEAKAGE_MEASURES,
                       record["leakage_output"])
    dc, _ = characterise.leakage_figures(cell, CORNER, Job(part, "leakage", ()), output)
    text = record["delay_output"] if text is None else text
    part, output = run("recorded delay", record["points"], characterise.DELAY_MEASURES, text)
    job = Job(part, "delay", tuple(record["key"]), [tuple(pair) for pair in record["indices"]],
              tuple(record["states"]))
    found = characterise.delay_values(CORNER, header, [job], [output], dc)
    return next(iter(found[(record["key"][0], record["key"][1])].values()))


def test_recorded_point_gives_the_hand_energy(recorded, header):
    # prelay_rpt_hvt_7 fall_power at 0.0531 ns and 1.14 fF: 1.8 V times the
    # supply charge of 27.430 fC, less 8.5 pW and 13.3 pW of dc leakage
    # over the window, is 0.04937 pJ
    figures = recorded_values(recorded, header)
    assert figures["energy"] == pytest.approx(0.04937, abs=0.00002)


def test_missing_leakage_state_fails_with_its_name(recorded, header):
    record = dict(recorded, states=[{"A": 0}, {"B": 1}])
    with pytest.raises(measure.MeasureError, match="no dc leakage for state B"):
        recorded_values(record, header)


# ---- limits and choices -----------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_limit_is_five_percent_above_forty_fj(sign):
    direct = sign * 100.0
    assert power.passes(direct * 1.0499, direct)
    assert not power.passes(direct * 1.0501, direct)
    assert power.passes(direct * 0.9501, direct)
    assert not power.passes(direct * 0.9499, direct)


@pytest.mark.parametrize("sign", [1, -1])
def test_limit_is_two_fj_below_forty_fj(sign):
    direct = sign * 10.0
    assert power.passes(direct + 1.999, direct)
    assert not power.passes(direct + 2.001, direct)
    assert power.passes(direct - 1.999, direct)
    assert not power.passes(direct - 2.001, direct)


def test_slowest_state_in_both_orders():
    assert power.slowest({"A": 1.0, "B": 2.0}) == "B"
    assert power.slowest({"A": 2.0, "B": 1.0}) == "A"
    with pytest.raises(power.PowerError):
        power.slowest({})


# ---- Liberty tables -------------------------------------------------------

SLEWS = [0.01, 0.05, 0.2, 1.0]
LOADS = [0.001, 0.01, 0.1]
# e(s, l) = 1 + 2 s + 30 l + 50 s l in pJ: every corner differs
ENERGY = [[1 + 2 * s + 30 * l + 50 * s * l for l in LOADS] for s in SLEWS]


def model(name, energy=True):
    timing = [[0.1] * len(LOADS) for _ in SLEWS]
    edge = {"slews": SLEWS, "loads": LOADS, "delay": timing, "transition": timing,
            "states": ["-"]}
    if energy:
        edge["energy"] = ENERGY
    return {"cell": name, "output": "Y", "function": "!A", "inputs": ["A"],
            "pins": {"A": {"rise": 0.002, "fall": 0.002}},
            "arcs": [{"related": "A", "sense": "negative_unate", "type": "combinational",
                      "rise": edge, "fall": edge}],
            "three_state": None,
            "leakage": [{"when": "!A", "value": 0.001}, {"when": "A", "value": 0.002}],
            "cell_leakage": 0.0015, "area": 3.75, "area_note": ""}


def written(tmp_path, header, models_of_cells):
    path = tmp_path / "calibration__tt_025C_1v80.lib"
    path.write_text(liberty.render("calibration__tt_025C_1v80", "test", header, CORNER,
                                   models_of_cells, "a test"))
    return path


def test_tables_read_back(tmp_path, header):
    path = written(tmp_path, header, [model("cell_a")])
    name, found = power.read_tables(path, "tt_025C_1v80")
    assert name == "calibration__tt_025C_1v80"
    assert [(t.related, t.name) for t in found["cell_a"]] == [("A", "rise_power"),
                                                             ("A", "fall_power")]
    assert found["cell_a"][0].values[3][2] == pytest.approx(ENERGY[3][2])
    assert found["cell_a"][0].loads == LOADS


def test_missing_table_or_cell_fails(tmp_path, header, calibration):
    names = [cell.name for cell in calibration.cells]
    path = written(tmp_path, header, [model(name) for name in names])
    _, found = power.read_tables(path, "tt_025C_1v80")
    with pytest.raises(power.PowerError, match="nand2_2 has no fall_power from B"):
        power.match(calibration, "calibration", "tt_025C_1v80", found, path)
    found.pop(names[0])
    with pytest.raises(power.PowerError, match=f"{names[0]} of .* is not in the library"):
        power.match(calibration, "calibration", "tt_025C_1v80", found, path)
    found["nokit_cell"] = []
    with pytest.raises(power.PowerError, match="nokit_cell is not a calibration cell"):
        power.match(calibration, "calibration", "tt_025C_1v80", found, path)


def test_table_left_out_by_its_tail_is_not_written_nor_wanted(tmp_path, header):
    cell_list = cells.read(ROOT / "cells" / "calibration.yaml")
    inv = next(cell for cell in cell_list.cells if cell.name.endswith("inv_1"))
    left = model(inv.name)
    left["arcs"][0]["rise"] = {name: value for name, value in left["arcs"][0]["rise"].items()
                               if name != "energy"}
    path = written(tmp_path, header, [left])
    _, found = power.read_tables(path, "tt_025C_1v80")
    assert [(t.related, t.name) for t in found[inv.name]] == [("A", "fall_power")]
    only = type(cell_list)(cell_list.path, cell_list.kit, True, cell_list.corners, [inv], None)
    with pytest.raises(power.PowerError, match="has no rise_power from A"):
        power.match(only, "calibration", "tt_025C_1v80", found, path)
    pairs = power.match(only, "calibration", "tt_025C_1v80", found, path,
                        {(inv.name, "A", "rise_power")})
    assert [table.name for _, table in pairs] == ["fall_power"]
    with pytest.raises(power.PowerError, match="whose energy tail missed its bound"):
        power.match(only, "calibration", "tt_025C_1v80", power.read_tables(
            written(tmp_path, header, [model(inv.name)]), "tt_025C_1v80")[1], path,
            {(inv.name, "A", "rise_power")})


def test_missing_or_garbled_liberty_fails(tmp_path, header):
    with pytest.raises(power.PowerError, match="does not exist"):
        power.read_tables(tmp_path / "none.lib", "tt_025C_1v80")
    path = written(tmp_path, header, [model("cell_a")])
    text = path.read_text()
    first = text.index("rise_power")
    garbled = text[:first] + text[first:].replace("values (\"", "values (\"1.0x, ", 1)
    path.write_text(garbled)
    with pytest.raises(power.PowerError, match="cell_a rise_power from A"):
        power.read_tables(path, "tt_025C_1v80")


def test_spots_are_the_corners_and_the_last_cell():
    table = power.Table("prelay", "tt_025C_1v80", "cell_a", "A", "rise_power",
                        SLEWS, LOADS, ENERGY)
    assert power.spots(table) == [("corner", 0.01, 0.001), ("corner", 0.01, 0.1),
                                  ("corner", 1.0, 0.001), ("corner", 1.0, 0.1),
                                  ("last", 0.6, 0.055)]
    review = power.Table("prelay", "tt_025C_1v80", "prelay_rpt_std_7", "A", "rise_power",
                         [0.01, 1.5], [0.0005, 1.347], [[1, 2], [3, 4]])
    assert power.spots(review)[-1] == ("review", 1.5, 0.0005)


# ---- comparison ---------------------------------------------------------

SCALE = {"energy": 1e-12}


def direct(energy_fj, **changes):
    found = {"energy": energy_fj * 1e-15, "vend": 1.8, "dcafter": 5e-12,
             "tstop": 2e-9, "ramp_end": 1e-9}
    found.update(changes)
    return found


def test_last_cell_reads_the_bilinear_value():
    table = power.Table("calibration", "tt_025C_1v80", "cell_a", "A", "rise_power",
                        SLEWS, LOADS, ENERGY)
    centre = sum(ENERGY[i][j] for i in (2, 3) for j in (1, 2)) / 4 * 1000
    row = power.compare(table, "last", 0.6, 0.055, "-", direct(centre), 1.8, SCALE)
    assert row["table_fj"] == pytest.approx(centre)
    assert row["status"] == "pass"
    row = power.compare(table, "last", 0.6, 0.055, "-", direct(centre * 1.06), 1.8, SCALE)
    assert row["status"] == "fail"


def test_unsettled_direct_run_fails():
    table = power.Table("calibration", "tt_025C_1v80", "cell_a", "A", "rise_power",
                        SLEWS, LOADS, ENERGY)
    with pytest.raises(power.PowerError, match="not settled"):
        power.compare(table, "corner", 0.01, 0.001, "-", direct(1000, vend=1.79), 1.8, SCALE)


def playback_deck(points=2):
    return Deck("playback", "", [{"where": "corner"} for _ in range(points)], power.MEASURES,
                [CORNER] * points)


def playback_output(points=2):
    guard = {"celsius": "25", "supply": "1.8"}
    lines = []
    for k in range(points):
        lines.append(f"point = {k}")
        lines += [f"{name}_{k} = {guard.get(name, '1.0E-12')}" for name in power.MEASURES]
    return "\n".join(lines + [measure.DONE]) + "\n"


def test_missing_direct_run_or_unparsed_ammeter_line_fails():
    deck = playback_deck()
    assert len(spice.measured(playback_output(), deck)) == 2
    cut = playback_output().split("point = 1")[0]
    with pytest.raises(measure.MeasureError, match="ends before the last point"):
        spice.measured(cut, deck)
    garbled = playback_output().replace("qpwr_1 = 1.0E-12", "qpwr_1 = 1.0E-1#")
    with pytest.raises(measure.MeasureError, match="qpwr garbled"):
        spice.measured(garbled, deck)
    missing = playback_output().replace("energy_0 = 1.0E-12\n", "")
    with pytest.raises(measure.MeasureError, match="energy missing"):
        spice.measured(missing, deck)


# ---- tail rows of the pending list ----------------------------------------

KEY = "power:tail:cell_a/B/rise"


def test_tail_audit():
    assert power.tail_audit({KEY: "seen"}, {KEY: "reason"}, {"cell_a"}) == []
    assert power.tail_audit({KEY: "seen"}, {}, {"cell_a"})[0].startswith(KEY)
    stale = power.tail_audit({}, {KEY: "reason"}, {"cell_a"})
    assert "meets its bound at every corner" in stale[0]
    assert power.tail_audit({}, {KEY: "reason"}, {"cell_b"}) == []


def test_pending_tail_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"# comment\n{KEY}   the stack node charges for milliseconds\n"
                    "noise:margins   not built\n")
    assert power.pending_tails(path) == {KEY: "the stack node charges for milliseconds"}
    path.write_text(f"{KEY}\n")
    with pytest.raises(power.PowerError, match="gives no reason"):
        power.pending_tails(path)
    with pytest.raises(power.PowerError, match="does not exist"):
        power.pending_tails(tmp_path / "none")


def tails_model(tmp_path, status="pass", energy=True, tail=True):
    figure = {"slew": 0.01, "load": 0.001, "state": "-", "table_fj": 5.0, "tail_fj": 0.2,
              "settle_ms": 0.1, "bound_fj": 1.0, "status": status}
    edge = {"slews": SLEWS, "loads": LOADS}
    rise = dict(edge, **({"energy": ENERGY} if energy else {}),
                **({"tail": figure} if tail else {}))
    fall = dict(edge, energy=ENERGY, tail=dict(figure, status="pass"))
    built = {"cell": "cell_a", "arcs": [{"related": "A", "type": "combinational",
                                         "rise": rise, "fall": fall}]}
    folder = tmp_path / "tables" / "prelay" / "tt_025C_1v80"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell_a.json").write_text(json.dumps(built))
    return tmp_path


def test_table_tails_read_back_and_missing_or_inconsistent_ones_fail(tmp_path):
    found = power.table_tails(tails_model(tmp_path), "prelay", "tt_025C_1v80", "cell_a")
    assert sorted(found) == [("A", "fall_power"), ("A", "rise_power")]
    missed = tails_model(tmp_path, status="miss", energy=False)
    assert power.table_tails(missed, "prelay", "tt_025C_1v80", "cell_a")[
        ("A", "rise_power")]["status"] == "miss"
    for changes, text in (({"tail": False}, "has no energy tail"),
                          ({"status": "miss"}, "holds energy although its tail missed"),
                          ({"energy": False}, "has no energy although its tail passed"),
                          ({"status": "late"}, "status 'late'")):
        with pytest.raises(power.PowerError, match=text):
            power.table_tails(tails_model(tmp_path, **changes), "prelay", "tt_025C_1v80",
                              "cell_a")
    with pytest.raises(power.PowerError, match="do not exist"):
        power.table_tails(tmp_path, "prelay", "tt_025C_1v80", "cell_b")


def test_three_state_tail_load_is_given_on_the_table_index(tmp_path):
    build = tails_model(tmp_path)
    path = build / "tables" / "prelay" / "tt_025C_1v80" / "cell_a.json"
    built = json.loads(path.read_text())
    built.update(output="Z", three_state="EN_B", pins={"Z": {"rise": 0.003, "fall": 0.002}})
    path.write_text(json.dumps(built))
    found = power.table_tails(build, "prelay", "tt_025C_1v80", "cell_a")
    assert found[("A", "rise_power")]["load"] == pytest.approx(0.004)
    assert found[("A", "fall_power")]["load"] == pytest.approx(0.003)


# ---- review points against direct runs --------------------------------------

@pytest.fixture(scope="module")
def review(tmp_path_factory, header, models):
    """Each review point characterised as a one-point table and played back."""
    build = tmp_path_factory.mktemp("build")
    cell_list = cells.read(ROOT / "cells" / "ci.yaml")
    netlist.write_all(cell_list, build, log=lambda text: None)
    grid_data = grids.load(ROOT / "cells" / "grids.yaml")
    plans = []
    for library, corner_name, name, related, group, slew, load in power.REVIEW:
        corner, members = cell_list.select(corner_name, library)[0]
        cell = next(member for member in members if member.name == name)
        _, settle = grids.cell_grid(grid_data, corner_name, cell)
        edge = power.TABLES[group]
        jobs = characterise.delay_jobs(cell, corner, header, models,
                                       {related: {edge: [(slew, load)]}}, settle)
        leakage = characterise.leakage_job(cell, corner, models)
        table = power.Table(library, corner_name, name, related, group, [slew], [load], [[0]])
        plays = power.playback_jobs(cell, corner, header, models, table, settle,
                                    [("review", slew, load)])
        plans.append((cell, corner, related, edge, jobs + [leakage], plays))
    engine = Engine(build, jobs=2)
    outputs = iter(engine.run_parts([job.part for plan in plans for job in plan[4] + plan[5]]))

    results = []
    for cell, corner, related, edge, jobs, plays in plans:
        ran = [next(outputs) for _ in jobs]
        dc, _ = characterise.leakage_figures(cell, corner, jobs[-1], ran[-1])
        found = characterise.delay_values(corner, header, jobs[:-1], ran[:-1], dc)
        table_fj = next(iter(found[(related, edge)].values()))["energy"] * 1e3
        played = {job.state: next(outputs).values[0] for job in plays}
        state = power.slowest({name: values["delay"] for name, values in played.items()})
        results.append((table_fj, played[state]["energy"] / 1e-15))
    return results


@pytest.mark.parametrize("index", range(len(power.REVIEW)))
def test_review_point_agrees_with_its_direct_run(review, index):
    table_fj, direct_fj = review[index]
    print(f"{power.REVIEW[index]}: table {table_fj:.3f} fJ, direct {direct_fj:.3f} fJ")
    assert power.passes(table_fj, direct_fj)
