# ------------------------------------------------------------------
# test_energy.py  line energy figures, hand figure and report reader
# ------------------------------------------------------------------
import json
from dataclasses import replace
from pathlib import Path

import pytest

from prelay import cells, energy, path, wire

ROOT = Path(__file__).resolve().parent.parent
PAPER = wire.read(ROOT / "wires" / "paper.yaml")
STD = energy.STUDIES[0]


@pytest.fixture(scope="module")
def cell_list():
    return cells.read(ROOT / "cells" / "ci.yaml")


def _cell(cell_list, name):
    return next(cell for cell in cell_list.cells if cell.name == name)


# ---- repeater count ---------------------------------------------------------

def test_spacing_follows_the_timed_lines():
    assert energy.spacing(STD, "wires/paper.yaml") == pytest.approx(5 / 3)
    assert energy.spacing(STD, "wires/sky130_met3.yaml") == pytest.approx(1.0)
    with pytest.raises(energy.EnergyError, match="0 timed lines"):
        energy.spacing(replace(STD, cell="prelay_rpt_lvt_8", nominal="tt_025C_1v50"),
                       "wires/paper.yaml")


def test_segments_keep_each_no_longer_than_the_timed_one():
    assert [energy.segments(length, 5 / 3) for length in energy.LENGTHS_MM] == [1, 2, 3, 6]
    assert [energy.segments(length, 1.0) for length in energy.LENGTHS_MM] == [1, 2, 5, 10]
    assert energy.segments(5 / 3, 5 / 3) == 1
    assert energy.segments(5 / 3 * 1.001, 5 / 3) == 2


@pytest.mark.parametrize("length", [0, -1.0, 0.0, "5"])
def test_a_length_that_is_not_positive_fails(length):
    with pytest.raises(energy.EnergyError, match="length must be positive"):
        energy.segments(length, 1.0)


def test_a_run_with_a_length_that_is_not_positive_fails_before_any_work(tmp_path):
    with pytest.raises(energy.EnergyError, match="length must be positive"):
        energy.run(tmp_path / "missing.yaml", tmp_path, 1, tmp_path / "e.json",
                   lengths=(1.0, -2.0), log=lambda text: None)


# ---- circuit ------------------------------------------------------------------

def test_line_circuit_puts_the_receiver_on_its_own_supply(cell_list):
    cell = _cell(cell_list, "prelay_rpt_std_7")
    line = path.Line("wires/paper.yaml", 2.0, 2, cell.name, "prelay", "tt_025C_1v80")
    circuit = energy.line_circuit(3, line, cell, PAPER)
    assert len(circuit["instances"]) == line.segments + 2
    driver, receiver = circuit["instances"][0], circuit["instances"][-1]
    assert " vpwr3 " in driver and " vrx " not in driver and " in " in driver
    assert " vrx " in receiver and "vpwr3" not in receiver and "vpb3" not in receiver
    assert circuit["output"] == "l3_out"
    assert f" {circuit['output']} " in receiver
    resistors = [text for text in circuit["elements"] if text.startswith("r")]
    assert len(resistors) == line.segments * path.SECTIONS


def test_deck_measures_every_line_and_both_dc_states(cell_list):
    cell = _cell(cell_list, "prelay_rpt_std_7")
    lines = energy.study_lines(STD, (1.0, 2.0))
    corners = [corner for corner in cell_list.corners
               if corner.library == "prelay" and corner.name in STD.corners]
    header = type("Header", (), {"scale": {"time": 1e-9}, "derate": 1.0,
                                 "thresholds": None})()
    found = {name: wire.read(ROOT / name) for name in STD.wires}
    settles = {corner.name: (0.1, 2.0) for corner in corners}
    ramp_shares = {"rise": 0.6, "fall": 0.6}
    original = energy._ramp_share
    energy._ramp_share = lambda given, edge: ramp_shares[edge]
    try:
        deck = energy.energy_deck(STD, lines, cell, corners, found, header, "models.lib",
                                  settles)
    finally:
        energy._ramp_share = original
    assert len(deck.points) == len(corners) == 3
    for index in range(len(lines)):
        for name in ("qpwr", "qpb", "istart", "imiddle", "vfirst", "vlast"):
            assert f"{name}{index}" in deck.measures
        assert f"meas tran qpwr{index} integ i(vvpwr{index})" in deck.text
    assert deck.text.count("\nop\n") == 0 and deck.text.count("  op\n") == 2
    # The wait covers the longest line: met3 2 mm, two segments of 0.43 pF.
    met3 = next(line for line in lines if "met3" in line.wire and line.length_mm == 2.0)
    run = 2 * (0.1 + 2.0 * 0.2149620) + 0.1
    assert deck.points[0]["end"] == pytest.approx(
        energy.T0 + 2 * (0.1 / 0.6 * 1e-9) + 2 * energy.WINDOW_SETTLES * run * 1e-9, rel=1e-3, abs=0)
    assert met3.segments == 2


# ---- figures ------------------------------------------------------------------

C_LINE = 0.3e-12
TIMES = (1e-9, 5e-9, 9e-9)
LOW_A, HIGH_A = 2e-6, 5e-6      # unequal dc currents of the two input states


def _values(vdd, start_a, middle_a, charge, rails=(None, None)):
    first, second, end = TIMES
    return {"tinfirst": first, "tinsecond": second, "qpwr0": -charge * 0.75,
            "qpb0": -charge * 0.25, "istart0": start_a, "imiddle0": middle_a,
            "toutfirst0": first + 0.2e-9, "toutsecond0": second + 0.3e-9,
            "vfirst0": rails[0], "vlast0": rails[1]}


@pytest.mark.parametrize("vdd", [1.8, 1.2])
@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
def test_hand_figure_at_both_supplies_in_both_edge_orders(vdd, order):
    # A rising output draws C*vdd from the supply and a falling one none:
    # over both edges the charge is C*vdd plus the dc currents, whichever
    # edge comes first, and the energy per transition is C*vdd^2/2.
    start_a, middle_a = (LOW_A, HIGH_A) if order[0] == "rise" else (HIGH_A, LOW_A)
    leakage = start_a * TIMES[0] + middle_a * (TIMES[1] - TIMES[0]) + start_a * (
        TIMES[2] - TIMES[1])
    rails = (vdd, 0.0) if order[0] == "rise" else (0.0, vdd)
    values = _values(vdd, start_a, middle_a, C_LINE * vdd + leakage, rails)
    found, delays = energy.line_figures(values, 0, vdd, TIMES[2], rails, "test")
    assert found == pytest.approx(C_LINE * vdd ** 2 / 2, rel=1e-9, abs=0)
    assert found == pytest.approx(energy.hand_energy(C_LINE, vdd), rel=1e-9, abs=0)
    assert delays == pytest.approx({"rise": 0.2e-9, "fall": 0.3e-9}, rel=1e-9, abs=0)
    # The dc states swapped would leave a different figure.
    swapped = _values(vdd, middle_a, start_a, C_LINE * vdd + leakage, rails)
    assert energy.line_figures(swapped, 0, vdd, TIMES[2], rails, "test")[0] != pytest.approx(
        found, rel=1e-6, abs=0)


def test_hand_energy_is_half_c_vdd_squared():
    assert energy.hand_energy(1e-12, 1.8) == pytest.approx(1.62e-12, rel=1e-9, abs=0)
    assert energy.hand_energy(1e-12, 1.5) == pytest.approx(1.125e-12, rel=1e-9, abs=0)
    with pytest.raises(energy.EnergyError):
        energy.hand_energy(0.0, 1.8)


@pytest.mark.parametrize("name", ["qpwr0", "qpb0", "istart0", "imiddle0", "tinsecond",
                                  "toutsecond0", "vlast0"])
def test_a_run_missing_an_edge_figure_fails(name):
    values = _values(1.8, LOW_A, HIGH_A, C_LINE * 1.8, (1.8, 0.0))
    del values[name]
    with pytest.raises(energy.EnergyError, match=f"no {name}"):
        energy.line_figures(values, 0, 1.8, TIMES[2], (1.8, 0.0), "test")


def test_a_garbled_figure_fails():
    values = _values(1.8, LOW_A, HIGH_A, C_LINE * 1.8, (1.8, 0.0))
    values["qpwr0"] = float("nan")
    with pytest.raises(energy.EnergyError, match="qpwr0 is nan"):
        energy.line_figures(values, 0, 1.8, TIMES[2], (1.8, 0.0), "test")


def test_an_output_short_of_its_rail_fails():
    rails = (1.8, 0.0)
    values = _values(1.8, LOW_A, HIGH_A, C_LINE * 1.8, (1.8 * 0.989, 0.0))
    with pytest.raises(energy.EnergyError, match="second edge"):
        energy.line_figures(values, 0, 1.8, TIMES[2], rails, "test")
    values = _values(1.8, LOW_A, HIGH_A, C_LINE * 1.8, (1.8 * 0.991, 0.0))
    energy.line_figures(values, 0, 1.8, TIMES[2], rails, "test")
    values = _values(1.8, LOW_A, HIGH_A, C_LINE * 1.8, (1.8, 0.019))
    with pytest.raises(energy.EnergyError, match="window end"):
        energy.line_figures(values, 0, 1.8, TIMES[2], rails, "test")


def test_crossings_out_of_order_fail():
    with pytest.raises(energy.EnergyError, match="out of order"):
        energy.leakage_charge(LOW_A, HIGH_A, (5e-9, 1e-9, 9e-9))


def test_savings_against_the_nominal_in_both_orders():
    found = energy.savings({"tt_025C_1v80": 2.0, "tt_025C_1v20": 1.0}, "tt_025C_1v80")
    assert found == pytest.approx({"tt_025C_1v80": 0.0, "tt_025C_1v20": -0.5})
    found = energy.savings({"tt_025C_1v20": 1.0, "tt_025C_1v80": 2.0}, "tt_025C_1v80")
    assert found["tt_025C_1v20"] == pytest.approx(-0.5)


def test_savings_without_the_nominal_fail():
    with pytest.raises(energy.EnergyError, match="nominal corner tt_025C_1v80"):
        energy.savings({"tt_025C_1v50": 1.5, "tt_025C_1v20": 1.0}, "tt_025C_1v80")


def _line_values(cell, lines, vdd, charges_pc, delays_ns):
    """Run output of one supply: line index draws charges_pc and its
    output crosses delays_ns after each input crossing."""
    values = {"tinfirst": 1e-9, "tinsecond": 5e-9}
    for index, line in enumerate(lines):
        rails = [vdd if path.output_edge(cell, line, edge) == "rise" else 0.0
                 for edge in energy.EDGES]
        values.update({f"qpwr{index}": -charges_pc[index] * 1e-12, f"qpb{index}": 0.0,
                       f"istart{index}": 0.0, f"imiddle{index}": 0.0,
                       f"vfirst{index}": rails[0], f"vlast{index}": rails[1],
                       f"toutfirst{index}": 1e-9 + delays_ns[index] * 1e-9,
                       f"toutsecond{index}": 5e-9 + delays_ns[index] * 1e-9})
    return values


@pytest.mark.parametrize("reverse", [False, True])
def test_study_rows_give_savings_and_slowdowns_against_the_nominal(cell_list, reverse):
    cell = _cell(cell_list, "prelay_rpt_std_7")
    lines = [path.Line(wire_, length, 1, cell.name, "prelay", "tt_025C_1v80")
             for wire_ in ("wires/paper.yaml", "wires/sky130_met3.yaml") for length in (1.0, 2.0)]
    supplies = [("tt_025C_1v80", 1.8, [1.0, 2.0, 3.0, 4.0], [0.4, 0.8, 0.5, 1.0]),
                ("tt_025C_1v20", 1.2, [0.5, 1.0, 1.5, 2.0], [0.8, 1.2, 1.5, 2.0])]
    if reverse:
        supplies.reverse()
    corners = [type("Corner", (), {"name": name, "vdd": vdd}) for name, vdd, _, _ in supplies]
    deck = type("Deck", (), {"points": [{"end": 9e-9}] * 2})
    output = type("Output", (), {"values": [_line_values(cell, lines, vdd, charge, delay)
                                            for _, vdd, charge, delay in supplies]})
    plan = {"study": STD, "cell": cell, "corners": corners, "lines": lines, "deck": deck}
    rows = {(row["corner"], row["wire"], row["length_mm"]): row
            for row in energy.study_rows(plan, output)}
    low = rows[("tt_025C_1v20", "sky130_met3", 2.0)]
    assert low["energy_pj"] == pytest.approx(1.2 * 2.0 / 2)
    assert low["saving"] == pytest.approx((1.2 * 2.0) / (1.8 * 4.0) - 1)
    assert low["slowdown"] == pytest.approx(2.0 / 1.0 - 1)
    assert rows[("tt_025C_1v20", "paper", 1.0)]["slowdown"] == pytest.approx(0.8 / 0.4 - 1)
    assert rows[("tt_025C_1v80", "paper", 2.0)]["saving"] == 0.0


def test_switched_capacitance_by_hand():
    line = path.Line("wires/paper.yaml", 1.0, 1, "prelay_rpt_std_7", "prelay", "tt_025C_1v80")
    found = energy.switched_capacitance(line, PAPER, 0.002, [1.0, 2.718, 7.389])
    assert found["wire_f"] == pytest.approx(0.160e-12, rel=1e-3, abs=0)
    assert found["gates_f"] == pytest.approx(2 * 0.002e-12 * 11.107, rel=1e-9, abs=0)
    with pytest.raises(energy.EnergyError):
        energy.switched_capacitance(line, PAPER, 0.0, [1.0])


def test_switched_input_is_the_mean_of_both_edges_over_the_whole_swing(cell_list, tmp_path):
    cell = _cell(cell_list, "prelay_rpt_std_7")
    folder = tmp_path / "tables" / "prelay" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    model = folder / f"{cell.name}.json"
    model.write_text(json.dumps({"pins": {"A": {"rise": 0.0017, "fall": 0.0015}},
                                 "switched": {"A": {"rise": 0.0020, "fall": 0.0022}}}))
    assert energy.switched_input(tmp_path, "prelay", "tt_025C_1v80", cell) == \
        pytest.approx(0.0021)


@pytest.mark.parametrize("content", [None, "{", json.dumps({"pins": {}}),
                                     json.dumps({"switched": {"A": {"rise": 0.0, "fall": 0.0}}})])
def test_switched_input_missing_garbled_or_zero_fails(cell_list, tmp_path, content):
    cell = _cell(cell_list, "prelay_rpt_std_7")
    folder = tmp_path / "tables" / "prelay" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    if content is not None:
        (folder / f"{cell.name}.json").write_text(content)
    with pytest.raises(energy.EnergyError, match="whole swing"):
        energy.switched_input(tmp_path, "prelay", "tt_025C_1v80", cell)


@pytest.mark.parametrize("share, passes", [(0.2499, True), (0.2501, False), (0.0, True),
                                           (-0.0001, False)])
def test_hand_check_limits(share, passes):
    assert energy.hand_check(1.0 + share, 1.0)["pass"] is passes


# ---- report -----------------------------------------------------------------------

def _figures(tmp_path, drop=None):
    rows = []
    for corner, vdd, scale in (("tt_025C_1v80", 1.8, 1.0), ("tt_025C_1v20", 1.2, 0.45)):
        for length in (1.0, 2.0):
            rows.append({"library": "prelay", "cell": "prelay_rpt_std_7", "corner": corner,
                         "vdd": vdd, "wire": "paper", "length_mm": length,
                         "segments": int(length), "energy_pj": 0.3 * length * scale,
                         "rise_ns": 0.2 * length / scale, "fall_ns": 0.25 * length / scale,
                         "saving": scale - 1, "slowdown": 1 / scale - 1})
    hand = [{"library": "prelay", "corner": "tt_025C_1v80", "vdd": 1.8, "wire": "paper",
             "length_mm": 1.0, "segments": 1, "input_pf": 0.002, "sizes": [1, 2.7, 7.4],
             "wire_pf": 0.16, "gates_pf": 0.04, "hand_pj": 0.28, "energy_pj": 0.3,
             "share": 0.3 / 0.28 - 1, "pass": True}]
    data = {"commit": "0000000", "changed": [], "date": "2026-12-24 00:00 UTC",
            "slew_ns": 0.1, "sections": 10, "hand_limit": 0.25, "window_settles": 3,
            "ngspice": "ngspice-45", "inputs": {"paper.yaml": "ab" * 32},
            "nominal": {"prelay": "tt_025C_1v80"}, "rows": rows, "hand": hand}
    if drop:
        drop(data)
    figures = tmp_path / "energy.json"
    figures.write_text(json.dumps(data))
    return figures


def test_report_gives_energy_savings_and_the_paper_rows(tmp_path):
    output = tmp_path / "energy.md"
    energy.write_report(_figures(tmp_path), output)
    text = output.read_text()
    assert "commit 0000000" in text
    assert "| paper | 2 | 2 | 0.6000 | 0.3000 | - | 0.2700 | 0.1350 | -55.0% |" in text
    assert "-51 | -44 | -32 | -46 | -28 | -46" in text
    assert "-67 | -60 | -94 | -65 | -64 | -64" in text
    assert "2 of 2 reduced-supply lines miss" in text


def test_report_names_the_files_changed_from_the_commit(tmp_path):
    def change(data):
        data["changed"] = ["README.md", "prelay/energy.py"]
    output = tmp_path / "energy.md"
    energy.write_report(_figures(tmp_path, change), output)
    assert ("commit 0000000, with README.md, prelay/energy.py changed from it, on"
            in output.read_text())


def test_report_without_the_nominal_rows_fails(tmp_path):
    def drop(data):
        data["rows"] = [row for row in data["rows"] if row["corner"] != "tt_025C_1v80"]
    with pytest.raises(energy.EnergyError, match="nominal corner tt_025C_1v80"):
        energy.write_report(_figures(tmp_path, drop), tmp_path / "energy.md")


def test_report_of_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(energy.EnergyError, match="prelay energy writes it"):
        energy.write_report(tmp_path / "none.json", tmp_path / "energy.md")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"rows\": [")
    with pytest.raises(energy.EnergyError):
        energy.write_report(garbled, tmp_path / "energy.md")
    def drop(data):
        del data["rows"][0]["energy_pj"]
    with pytest.raises(energy.EnergyError, match="row 1 has no energy_pj"):
        energy.write_report(_figures(tmp_path, drop), tmp_path / "energy.md")
