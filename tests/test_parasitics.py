# ------------------------------------------------------------------
# test_parasitics.py  plain against extracted kit cells, and its report
# ------------------------------------------------------------------
import json

import pytest

from prelay import parasitics, report

CELL = "sky130_fd_sc_hd__inv_1"


# ---- kit tables and netlists -------------------------------------------

def test_kit_tables_of_inv_1_at_both_corners():
    tt = parasitics.kit_tables("sky130_fd_sc_hd", "tt_025C_1v80", CELL)
    ss = parasitics.kit_tables("sky130_fd_sc_hd", "ss_100C_1v60", CELL)
    assert sorted(tt) == [("A", name) for name in sorted(report.CLASSES)]
    slews, loads, values = tt[("A", "cell_fall")]
    assert len(slews) == len(values) == 7 and all(len(row) == len(loads) for row in values)
    # The slow corner's table is slower at the same index point.
    assert ss[("A", "cell_fall")][2][3][3] > values[3][3]


def test_kit_tables_leave_out_the_disable_tables():
    found = parasitics.kit_tables("sky130_fd_sc_hd", "tt_025C_1v80", "sky130_fd_sc_hd__ebufn_2")
    assert sorted(found) == sorted((pin, name) for pin in ("A", "TE_B")
                                   for name in report.CLASSES)


def test_extracted_cell_keeps_the_ports_and_takes_the_netlist(tmp_path, calibration):
    cell = next(c for c in calibration.cells if c.name == CELL)
    (tmp_path / f"{CELL}.spice").write_text(
        f".subckt {CELL} VGND A VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 "
        "w=0.65 l=0.15\n.ends\n")
    found = parasitics.extracted_cell(cell, tmp_path)
    assert found.ports == ["VGND", "A", "VNB", "VPB", "VPWR", "Y"]
    assert found.netlist == (tmp_path / f"{CELL}.spice").resolve()
    assert cell.netlist != found.netlist


def test_extracted_cell_missing_or_with_other_ports_fails(tmp_path, calibration):
    cell = next(c for c in calibration.cells if c.name == CELL)
    with pytest.raises(parasitics.ParasiticsError, match="run make extract"):
        parasitics.extracted_cell(cell, tmp_path)
    (tmp_path / f"{CELL}.spice").write_text(f".subckt {CELL} A VGND VNB VPWR Y\n.ends\n")
    with pytest.raises(parasitics.ParasiticsError, match="differ"):
        parasitics.extracted_cell(cell, tmp_path)
    (tmp_path / f"{CELL}.spice").write_text("* garbled, no subcircuit\n")
    with pytest.raises(parasitics.ParasiticsError, match="no subcircuit"):
        parasitics.extracted_cell(cell, tmp_path)


# ---- comparison ---------------------------------------------------------------

REFERENCE = {("A", "cell_rise"): ([0.1, 0.2], [0.01, 0.02], [[0.10, 0.20], [0.30, 0.40]])}


def own(values):
    return {("A", "cell_rise"): dict(zip([(0.1, 0.01), (0.1, 0.02), (0.2, 0.01), (0.2, 0.02)],
                                         values))}


def test_compare_errors_and_ratios_by_hand():
    rows = parasitics.compare(own([0.11, 0.20, 0.24, 0.40]), REFERENCE, "test")
    assert [round(row["error_pct"], 6) for row in rows] == [10.0, 0.0, 20.0, 0.0]
    assert [round(row["ratio"], 6) for row in rows] == [1.1, 1.0, 0.8, 1.0]
    found = parasitics.summary(rows)
    assert found["entries"] == 4
    assert found["median_pct"] == pytest.approx(5.0)
    assert found["worst_pct"] == pytest.approx(20.0)
    assert found["ratio"] == pytest.approx(1.0)


def test_summary_picks_the_worst_in_either_order():
    rows = parasitics.compare(own([0.11, 0.20, 0.24, 0.40]), REFERENCE, "test")
    for order in (rows, rows[::-1]):
        assert parasitics.summary(order)["worst_pct"] == pytest.approx(20.0)
        assert parasitics.summary(order)["median_pct"] == pytest.approx(5.0)


def test_compare_missing_point_table_or_zero_kit_figure_fails():
    values = own([0.11, 0.20, 0.24, 0.40])
    del values[("A", "cell_rise")][(0.2, 0.02)]
    with pytest.raises(parasitics.ParasiticsError, match="0.2 ns, 0.02 pF"):
        parasitics.compare(values, REFERENCE, "test")
    with pytest.raises(parasitics.ParasiticsError, match="no own cell_rise"):
        parasitics.compare({}, REFERENCE, "test")
    zero = {("A", "cell_rise"): ([0.1, 0.2], [0.01, 0.02], [[0.0, 0.20], [0.30, 0.40]])}
    with pytest.raises(parasitics.ParasiticsError, match="is 0"):
        parasitics.compare(own([0.11, 0.20, 0.24, 0.40]), zero, "test")
    with pytest.raises(parasitics.ParasiticsError, match="no points"):
        parasitics.summary([])


def test_own_figures_split_delay_and_transition_by_edge():
    found = {("A", "rise"): {(0.1, 0.01): {"delay": 0.05, "transition": 0.07, "state": "-"}},
             ("A", "fall"): {(0.1, 0.01): {"delay": 0.04, "transition": 0.06, "state": "-"}}}
    figures = parasitics.own_figures(found)
    assert figures[("A", "cell_rise")] == {(0.1, 0.01): 0.05}
    assert figures[("A", "rise_transition")] == {(0.1, 0.01): 0.07}
    assert figures[("A", "cell_fall")] == {(0.1, 0.01): 0.04}
    assert figures[("A", "fall_transition")] == {(0.1, 0.01): 0.06}


# ---- report section -----------------------------------------------------------

def write_summary(tmp_path, plain=(20.0, 0.8), extracted=(10.0, 0.9), drop=None, left=None):
    """left: extracted median per table of the 'all' cell, where given."""
    rows = []
    for corner in ("tt_025C_1v80", "ss_100C_1v60"):
        for netlist, (median, ratio) in (("plain", plain), ("extracted", extracted)):
            for cell in (CELL, "all"):
                for table in report.CLASSES + ("all",):
                    value = median
                    if left and netlist == "extracted" and cell == "all" and table in left:
                        value = left[table]
                    rows.append({"corner": corner, "netlist": netlist, "cell": cell,
                                 "table": table, "entries": 49, "median_pct": value,
                                 "worst_pct": 2 * value, "ratio": ratio})
    if drop:
        rows = [row for row in rows if (row["corner"], row["netlist"], row["table"]) != drop]
    data = {"generator": "test", "summary": rows,
            "run": {"date": "2026-12-23", "commit": "abc", "command": "prelay parasitics",
                    "corners": ["tt_025C_1v80", "ss_100C_1v60"], "cells": [CELL]}}
    path = tmp_path / "parasitics.json"
    path.write_text(json.dumps(data))
    return path


def test_removed_share_by_hand_in_both_directions():
    assert report.removed(20.0, 10.0) == pytest.approx(0.5)
    assert report.removed(10.0, 20.0) == pytest.approx(-1.0)
    assert report.removed(20.0, 0.0) == pytest.approx(1.0)
    with pytest.raises(report.ReportError, match="not positive"):
        report.removed(0.0, 1.0)


def test_parasitic_section_gives_both_medians_and_the_share(tmp_path):
    lines = report.parasitics_lines(5, write_summary(tmp_path))
    text = "\n".join(lines)
    assert "## 5 Parasitic share of the gap" in text
    assert (f"| ss_100C_1v60 | {CELL} | cell_fall | 20.0 | 10.0 | 50 | 0.800 | 0.900 |"
            in text)
    assert ("- ss_100C_1v60: median error 20.0 % plain and 10.0 % extracted, so the "
            "layout's capacitance explains 50 % of the median error and the rest stays "
            "unexplained by it. The largest median left is cell_rise, 10.0 % with own / kit "
            "0.900 (plain 0.800).") in text


def test_largest_median_left_in_either_order(tmp_path):
    for left, worst in (({"cell_rise": 12.0, "cell_fall": 15.0}, "cell_fall, 15.0 %"),
                        ({"cell_rise": 15.0, "cell_fall": 12.0}, "cell_rise, 15.0 %")):
        text = "\n".join(report.parasitics_lines(5, write_summary(tmp_path, left=left)))
        assert f"The largest median left is {worst} with own / kit 0.900" in text


def test_parasitic_summary_missing_garbled_or_short_fails(tmp_path):
    with pytest.raises(report.ReportError, match="run make parasitics"):
        report.parasitics_lines(5, tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    with pytest.raises(report.ReportError, match="garbled.json"):
        report.parasitics_lines(5, garbled)
    path = write_summary(tmp_path, drop=("ss_100C_1v60", "extracted", "cell_rise"))
    with pytest.raises(report.ReportError, match="no extracted cell_rise row"):
        report.parasitics_lines(5, path)
    path = write_summary(tmp_path, plain=(0.0, 1.0))
    with pytest.raises(report.ReportError, match="not positive"):
        report.parasitics_lines(5, path)
