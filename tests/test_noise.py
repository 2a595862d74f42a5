# ------------------------------------------------------------------
# test_noise.py  transfer sweeps, unity-gain levels and margins
# ------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from prelay import cells, kit, liberty
from prelay.noise import margins as noise
from prelay.spice import Deck, Engine

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8


def curve(left, right, vm=0.8, step=0.001):
    """Transfer curve falling through vm with slope -left below it and
    -right above it, flattening toward the rails."""
    vin = np.round(np.arange(0, VDD + step / 2, step), 9)
    slope = np.where(vin < vm, left, right)
    return vin, VDD / 2 * (1 - np.tanh(2 * slope * (vin - vm) / VDD))


# ---- unity-gain points --------------------------------------------------

@pytest.mark.parametrize("left, right", [(4.0, 12.0), (12.0, 4.0)])
def test_unity_gain_pair_is_the_one_around_the_switching_point(left, right):
    vin, vout = curve(left, right)
    # a numerical slope of -1.5 near the low rail, as at default tolerance
    vout = vout.copy()
    vout[30] -= 0.003
    found = noise.levels(vin, vout, VDD, "synthetic")
    gain = np.gradient(vout, vin)
    assert gain[30] < -1 or gain[29] < -1
    assert 0.3 < found.vil < found.vm < found.vih < 1.4
    # the steeper side reaches slope -1 nearer the switching point
    steep_side = found.vm - found.vil if left > right else found.vih - found.vm
    flat_side = found.vih - found.vm if left > right else found.vm - found.vil
    assert steep_side < flat_side
    for level, output in ((found.vil, found.voh), (found.vih, found.vol)):
        assert output == pytest.approx(np.interp(level, vin, vout), abs=2e-4)
        assert np.interp(level, vin, gain) == pytest.approx(-1, abs=0.01)


def test_no_bracketing_pair_fails():
    vin = np.round(np.arange(0, VDD + 0.0005, 0.001), 9)
    vout = VDD - 0.5 * vin
    vout[-1] = 0.0
    with pytest.raises(noise.NoiseError, match="no unity-gain pair"):
        noise.levels(vin, vout, VDD, "shallow")


def test_slope_below_minus_one_to_the_rail_fails():
    vin = np.round(np.arange(0, VDD + 0.0005, 0.001), 9)
    vout = np.clip(VDD - 1.5 * vin, 0.0, VDD)
    with pytest.raises(noise.NoiseError, match="slope stays below -1"):
        noise.levels(vin, vout, VDD, "steep")


@pytest.mark.parametrize("share, fails", [(0.0099, False), (0.0101, True)])
def test_sweep_ends_within_one_percent_of_the_rails(share, fails):
    vin, vout = curve(8.0, 8.0)
    low = vout.copy()
    low[-1] = share * VDD
    high = vout.copy()
    high[0] = (1 - share) * VDD
    for trial in (low, high):
        if fails:
            with pytest.raises(noise.NoiseError, match="within 1% of the rails"):
                noise.levels(vin, trial, VDD, "end")
        else:
            noise.levels(vin, trial, VDD, "end")


def test_sweep_short_of_vdd_fails():
    vin, vout = curve(8.0, 8.0)
    with pytest.raises(noise.NoiseError, match="not from 0 to"):
        noise.levels(vin[:-5], vout[:-5], VDD, "short")


# ---- margins ---------------------------------------------------------

@pytest.mark.parametrize("voh, name", [(0.9, "NM_H"), (0.9 - 1e-6, "NM_H")])
def test_margin_at_or_below_zero_fails(voh, name):
    found = noise.Levels(vm=0.8, vil=0.7, vih=0.9, vol=0.1, voh=voh)
    with pytest.raises(noise.NoiseError, match=f"hvt tt_025C_1v80: {name}"):
        noise.margins(found, "hvt tt_025C_1v80")


@pytest.mark.parametrize("vol", [0.7, 0.7 + 1e-6])
def test_low_margin_at_or_below_zero_fails(vol):
    found = noise.Levels(vm=0.8, vil=0.7, vih=0.9, vol=vol, voh=1.7)
    with pytest.raises(noise.NoiseError, match="NM_L"):
        noise.margins(found, "std")


def test_margins_follow_definition_1():
    found = noise.Levels(vm=0.8, vil=0.7, vih=0.9, vol=0.1, voh=1.75)
    margin = noise.margins(found, "std")
    assert margin.high == pytest.approx(0.85)
    assert margin.low == pytest.approx(0.6)


# ---- sweep output ------------------------------------------------------

def fake_deck(points=1):
    return Deck("vtc fake", "* vtc fake\n", [{"stage": f"s{index}"} for index in range(points)],
                noise.SWEEP_MEASURES, [])


def table_text(rows, index=0, cut=None):
    lines = ["vtc begin %d" % index, " * vtc fake", "DC transfer characteristic  today",
             "-" * 40, "Index   v-sweep         v(a)            v(y)", "-" * 40]
    lines += [f"{row}\t{vin:.10e}\t{vin:.10e}\t{vout:.10e}\t" for row, (vin, vout) in
              enumerate(rows)]
    if cut is not None:
        lines = lines[:cut]
    else:
        lines.append(f"vtc end {index}")
    return "\n".join(lines) + "\n"


def test_printed_table_is_read():
    rows = [(0.0, 1.8), (0.9, 0.9), (1.8, 0.0)]
    ((vin, vout),) = noise.curves(table_text(rows), fake_deck(), [{"rows": 3}])
    assert list(vin) == [0.0, 0.9, 1.8] and list(vout) == [1.8, 0.9, 0.0]


def test_cut_short_table_fails():
    rows = [(0.0, 1.8), (0.9, 0.9), (1.8, 0.0)]
    with pytest.raises(noise.NoiseError, match="ends inside"):
        noise.curves(table_text(rows, cut=7), fake_deck(), [{"rows": 3}])


def test_row_count_short_of_the_sweep_fails():
    rows = [(0.0, 1.8), (0.9, 0.9)]
    with pytest.raises(noise.NoiseError, match="2 rows printed of 3"):
        noise.curves(table_text(rows), fake_deck(), [{"rows": 3}])


def test_garbled_row_fails():
    text = table_text([(0.0, 1.8), (0.9, 0.9), (1.8, 0.0)]).replace("9.0000000000e-01\t\n",
                                                                    "9.00x0000000e-01\t\n")
    with pytest.raises(noise.NoiseError, match="garbled|not a table row"):
        noise.curves(text, fake_deck(), [{"rows": 3}])


def test_stray_line_inside_a_table_fails():
    text = table_text([(0.0, 1.8), (0.9, 0.9), (1.8, 0.0)]).replace(
        "vtc end 0", "Warning: Eta0 = -0.03 is negative.\nvtc end 0")
    with pytest.raises(noise.NoiseError, match="not a table row"):
        noise.curves(text, fake_deck(), [{"rows": 3}])


def test_missing_table_fails():
    with pytest.raises(noise.NoiseError, match="no table for s1"):
        noise.curves(table_text([(0.0, 1.8), (1.8, 0.0)]), fake_deck(2),
                     [{"rows": 2}, {"rows": 2}])


# ---- lookup ------------------------------------------------------------

def margins_table():
    # hvt unit inverter at tt_025C_1v80, as the CI run of the margins gives it
    stage = {"vm": 0.7972, "vil": 0.6959, "vih": 0.8758, "vol": 0.0450, "voh": 1.7565,
             "nm_high": 0.8807, "nm_low": 0.6509}
    return {"hvt": {"tt_025C_1v80": {"stages": {"inverter": stage}}}}


def test_receiver_margin_by_victim_level():
    table = margins_table()
    low = noise.margin(table, "hvt", "tt_025C_1v80", "low")
    high = noise.margin(table, "hvt", "tt_025C_1v80", "high")
    assert low == pytest.approx(0.6509) and high == pytest.approx(0.8807)
    assert high - low == pytest.approx(0.230, abs=0.001)


def test_lookup_of_unknown_level_flavour_or_corner_fails():
    table = margins_table()
    with pytest.raises(noise.NoiseError, match="low or high"):
        noise.margin(table, "hvt", "tt_025C_1v80", "held")
    with pytest.raises(noise.NoiseError, match="no noise margin of nokit"):
        noise.margin(table, "nokit", "tt_025C_1v80", "low")
    with pytest.raises(noise.NoiseError, match="at ss_100C_1v60"):
        noise.margin(table, "hvt", "ss_100C_1v60", "low")


def test_missing_or_garbled_margins_file_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="no noise margins"):
        noise.load(tmp_path / "margins.json")
    (tmp_path / "margins.json").write_text("{\"margins\": ")
    with pytest.raises(noise.NoiseError, match="not a margins file"):
        noise.load(tmp_path / "margins.json")


# ---- margin check comparison -------------------------------------------

@pytest.mark.parametrize("offset, passes", [(0.004999, True), (0.005001, False)])
def test_check_limit_is_five_millivolts_either_way(offset, passes):
    table = margins_table()
    for sign in (1, -1):
        measured = {"vil": 0.6959, "vol": 0.0450, "vih": 0.8758,
                    "voh": 1.7565 + sign * offset}
        rows = noise.compare(table, "hvt", "tt_025C_1v80", "inverter", measured)
        verdicts = {row["margin"]: row["pass"] for row in rows}
        assert verdicts == {"NM_L": True, "NM_H": passes}


def test_swapped_margins_fail_the_check():
    table = margins_table()
    stage = table["hvt"]["tt_025C_1v80"]["stages"]["inverter"]
    stage["nm_high"], stage["nm_low"] = stage["nm_low"], stage["nm_high"]
    measured = {"vil": 0.6959, "vol": 0.0450, "vih": 0.8758, "voh": 1.7565}
    rows = noise.compare(table, "hvt", "tt_025C_1v80", "inverter", measured)
    assert not any(row["pass"] for row in rows)


# ---- Liberty groups ------------------------------------------------------

def nand2_levels(vol_a, vol_b, voh_a, voh_b):
    def stage(vol, voh):
        return {"vm": 0.8, "vil": 0.7, "vih": 0.9, "vol": vol, "voh": voh,
                "nm_high": voh - 0.9, "nm_low": 0.7 - vol}
    return {"std": {"tt_025C_1v80": {"stages": {
        "inverter": stage(0.07, 1.75), "nand2_A": stage(vol_a, voh_a),
        "nand2_B": stage(vol_b, voh_b)}}}}


@pytest.mark.parametrize("vols, vohs", [((0.08, 0.09), (1.74, 1.75)),
                                        ((0.09, 0.08), (1.75, 1.74))])
def test_nand2_output_group_takes_the_worse_input(vols, vohs):
    corner = cells.Corner("tt_025C_1v80", "tt", 1.8, 25, "prelay")
    inputs, outputs = noise.voltage_groups(nand2_levels(*vols, *vohs), {"std"}, corner)
    group = next(item for item in outputs if item["name"] == "std_nand2")
    assert group["vol"] == 0.09 and group["voh"] == 1.74
    assert {item["name"] for item in inputs} == {"std_inverter", "std_nand2_A",
                                                 "std_nand2_B"}
    assert all(item["vimin"] == 0.0 and item["vimax"] == 1.8 for item in inputs)


def test_groups_of_a_corner_without_margins_fail():
    corner = cells.Corner("ss_100C_1v60", "ss", 1.6, 100, "prelay")
    with pytest.raises(noise.NoiseError, match="std at ss_100C_1v60"):
        noise.voltage_groups(nand2_levels(0.08, 0.09, 1.74, 1.75), {"std"}, corner)


def test_written_library_carries_the_groups_its_pins_name(tmp_path):
    corner = cells.Corner("tt_025C_1v80", "tt", 1.8, 25, "prelay")
    header = kit.read_header(kit.liberty("sky130_fd_sc_hd", "tt_025C_1v80"))
    table = nand2_levels(0.08, 0.09, 1.74, 1.75)
    voltages = noise.voltage_groups(table, {"std"}, corner)
    slews, loads = [0.01, 0.1], [0.001, 0.01]
    edge = {"slews": slews, "loads": loads, "delay": [[0.01, 0.02], [0.03, 0.04]],
            "transition": [[0.01, 0.02], [0.03, 0.04]]}
    model = {
        "cell": "prelay_nand2_std_2", "inputs": ["A", "B"], "output": "Y",
        "function": "!(A&B)", "three_state": None, "area": 1.0, "area_note": "",
        "cell_leakage": 0.1, "leakage": [],
        "pins": {pin: {"rise": 0.001, "fall": 0.001} for pin in ("A", "B", "Y")},
        "arcs": [{"related": pin, "sense": "negative_unate", "type": "combinational",
                  "rise": edge, "fall": edge} for pin in ("A", "B")],
        "input_voltage": {"A": "std_nand2_A", "B": "std_nand2_B"},
        "output_voltage": "std_nand2"}
    text = liberty.render("check", "check", header, corner, [model], "test", voltages)
    library = parse_liberty(text)
    named = {liberty.text(group.args[0]) for group in library.get_groups("input_voltage")}
    assert named == {"std_inverter", "std_nand2_A", "std_nand2_B"}
    pins = {liberty.text(pin.args[0]): pin
            for pin in library.get_groups("cell")[0].get_groups("pin")}
    assert liberty.text(pins["A"]["input_voltage"]) == "std_nand2_A"
    assert liberty.text(pins["B"]["input_voltage"]) == "std_nand2_B"
    assert liberty.text(pins["Y"]["output_voltage"]) == "std_nand2"
    output = next(group for group in library.get_groups("output_voltage")
                  if liberty.text(group.args[0]) == "std_nand2")
    assert float(output["vol"]) == pytest.approx(0.09)


# ---- unit cells -----------------------------------------------------------

def test_flavour_with_two_units_fails(tmp_path):
    text = (ROOT / "cells" / "ci.yaml").read_text().replace(
        "  - name: prelay_buf_std_4\n    kind: buf\n    flavour: std\n"
        "    unit: {wn_um: 0.65, wp_um: 1.0, l_um: 0.15}",
        "  - name: prelay_buf_std_4\n    kind: buf\n    flavour: std\n"
        "    unit: {wn_um: 0.65, wp_um: 1.3, l_um: 0.15}")
    (tmp_path / "two.yaml").write_text(text)
    with pytest.raises(noise.NoiseError, match="prelay_buf_std_4 has unit .* "
                                               "prelay_rpt_std_7 has"):
        noise.flavour_units(cells.read(tmp_path / "two.yaml"))


# ---- one margin against a hand reading ----------------------------------

def test_hvt_margins_against_a_hand_reading_of_the_sweep(tmp_path, models):
    """The printed sweep of the hvt unit inverter at tt_025C_1v80 gives,
    read by hand, slopes of -0.990 and -1.014 V/V over 0.695 to 0.697 V
    (vout 1.75735, 1.75636, 1.75535 V), so V_IL is 0.6959 V and V_OH
    1.7565 V, and slopes of -1.008 and -0.978 V/V over 0.875 to 0.877 V
    (vout 45.78, 44.77, 43.80 mV), so V_IH is 0.8758 V and V_OL 45.0 mV.
    NM_H is then 880.7 mV and NM_L 650.9 mV; swapped, each is 230 mV off."""
    cell_list = cells.read(ROOT / "cells" / "ci.yaml")
    sessions = noise.margin_sessions(cell_list, models, tmp_path, corner_name="tt_025C_1v80",
                                     library="prelay")
    chosen = [sweep for sweep in sessions if sweep.flavour == "hvt"]
    outputs = Engine(tmp_path, jobs=1).run_all([chosen[0].deck])
    table = noise.margin_records(chosen, outputs)
    assert noise.margin(table, "hvt", "tt_025C_1v80", "high") == pytest.approx(0.8807,
                                                                               abs=0.001)
    assert noise.margin(table, "hvt", "tt_025C_1v80", "low") == pytest.approx(0.6509,
                                                                              abs=0.001)


def test_every_flavour_is_swept_at_every_library_corner(tmp_path, models):
    cell_list = cells.read(ROOT / "cells" / "ci.yaml")
    sessions = noise.margin_sessions(cell_list, models, tmp_path)
    swept = sorted((sweep.flavour, sweep.corner.name) for sweep in sessions)
    expected = sorted([(flavour, corner.name) for corner in cell_list.corners
                       if corner.library == "prelay" for flavour in ("std", "lvt", "hvt")]
                      + [("hv", corner.name) for corner in cell_list.corners
                         if corner.library == "prelay_hv"])
    assert swept == expected and len(swept) == 18
    stages = [stage.name for stage in sessions[0].stages]
    assert stages == ["inverter", "nand2_A", "nand2_B"]


def test_nand2_stage_ties_the_other_input_high_and_a_buffer_is_refused(tmp_path):
    cell_list = cells.read(ROOT / "cells" / "ci.yaml")
    design = noise.flavour_units(cell_list)["std"]
    _, nand2 = noise.unit_cells(design)
    stage_a, stage_b = noise.stages_of(nand2, "nand2", "nand2")
    assert stage_a.ports == ("nand2_a", "vpwr", "vgnd", "vnb", "vpb", "vpwr", "nand2_a_out")
    assert stage_b.ports == ("vpwr", "nand2_b", "vgnd", "vnb", "vpb", "vpwr", "nand2_b_out")
    buffer = next(cell for cell in cell_list.cells if cell.name == "prelay_buf_std_4")
    with pytest.raises(noise.NoiseError, match="does not fall as A rises"):
        noise.stages_of(buffer, "buf")


def test_two_lists_with_other_units_for_one_flavour_and_corner_fail(tmp_path, models):
    text = (ROOT / "cells" / "ci.yaml").read_text().replace(
        "unit: {wn_um: 0.65, wp_um: 1.0, l_um: 0.15}",
        "unit: {wn_um: 0.65, wp_um: 1.3, l_um: 0.15}")
    (tmp_path / "wide.yaml").write_text(text)
    sessions = []
    for path in (ROOT / "cells" / "ci.yaml", tmp_path / "wide.yaml"):
        sessions += [item for item in noise.margin_sessions(
            cells.read(path), models, tmp_path, corner_name="tt_025C_1v80", library="prelay")
            if item.flavour == "std"]
    vin, vout = curve(8.0, 8.0)
    outputs = []
    for deck in (sweep.deck for sweep in sessions):
        printed = "".join(table_text(list(zip(vin, vout)), index) for index in range(3))
        printed = printed.replace("* vtc fake", deck.text.splitlines()[0])
        outputs.append(type("Output", (), {"text": printed,
                                           "values": [{"rows": len(vin)}] * 3})())
    with pytest.raises(noise.NoiseError, match="two cell lists give flavour std"):
        noise.margin_records(sessions, outputs)


def test_flavour_filter_takes_that_flavour_alone_and_refuses_one_not_listed(tmp_path, models):
    cell_list = cells.read(ROOT / "cells" / "ci.yaml")
    sessions = noise.margin_sessions(cell_list, models, tmp_path, flavours=["hvt"])
    assert {sweep.flavour for sweep in sessions} == {"hvt"} and len(sessions) == 5
    with pytest.raises(noise.NoiseError, match="no cell of flavour nokit"):
        noise.margin_sessions(cell_list, models, tmp_path, flavours=["nokit"])


def test_table_of_a_point_past_the_deck_fails():
    with pytest.raises(noise.NoiseError, match="a table for point 4 of a deck with 1 points"):
        noise.curves(table_text([(0.0, 1.8), (1.8, 0.0)], index=4), fake_deck(),
                     [{"rows": 2}])


def test_report_of_a_garbled_or_incomplete_margins_file_fails(tmp_path):
    (tmp_path / "margins.json").write_text("{\"margins\": ")
    with pytest.raises(noise.NoiseError, match="not a margins file"):
        noise.write_report(tmp_path / "margins.json", tmp_path / "report.md")
    (tmp_path / "margins.json").write_text("{\"margins\": {\"hvt\": {}}}")
    with pytest.raises(noise.NoiseError, match="no generator, step_v, reltol"):
        noise.write_report(tmp_path / "margins.json", tmp_path / "report.md")
