# ------------------------------------------------------------------
# test_report.py  calibration report from a sign-off run
# ------------------------------------------------------------------
import json

import pytest

from prelay import cells, report

CSV_HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps"


def arcs_item(table, edge, table_ps, ngspice_ps, status="pass", corner="tt_025C_1v80"):
    kind = "delay" if table == "cell" else "slew"
    return {"name": f"cell_1/{corner}/{kind}/A-Y/{edge}", "status": status,
            "text": "", "table_ps": table_ps, "ngspice_ps": [ngspice_ps, ngspice_ps]}


def write_run(tmp_path, rows, items=None, drop=None, corners=None):
    """A run judging each corner of corners (corner to reference rows)."""
    models = tmp_path / "models"
    models.mkdir(exist_ok=True)
    corners = corners or {"tt_025C_1v80": rows}
    for corner, corner_rows in corners.items():
        lines = [CSV_HEADER] + [f"cell_1,A-Y,combinational,{t},0 {n},{own},{kit}"
                                for n, (t, own, kit) in enumerate(corner_rows)]
        if drop:
            columns = CSV_HEADER.split(",")
            keep = [i for i, c in enumerate(columns) if c != drop]
            lines = [",".join(line.split(",")[i] for i in keep) for line in lines]
        (models / f"reference.{corner}.csv").write_text("\n".join(lines) + "\n")
    if items is None:
        items = [item for corner in corners for item in (
            arcs_item("cell", "rise", 100, 101, corner=corner),
            arcs_item("cell", "fall", 50, 49, corner=corner),
            arcs_item("slew", "rise", 30, 30.5, corner=corner),
            arcs_item("slew", "fall", 20, 20, corner=corner))]
    data = {"version": "test", "name": "calibration", "verdict": "PASS",
            "inputs": {"build/lib/x.lib": "0" * 64},
            "figures": {f"kit_median_error_{corner}_plain_pct": 10.0 for corner in corners},
            "checks": {"arcs": {"items": items}, "reference": {"items": []}}}
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    return path


ROWS = [(t, own, 100.0) for t in report.CLASSES for own in (101.0, 130.0, 95.0)]


def line(text, name, last=False, corner="tt_025C_1v80"):
    start = f"| {name} |" if corner is None else f"| {corner} | {name} |"
    rows = [row for row in text.splitlines() if row.startswith(start)]
    return rows[-1] if last else rows[0]


def test_median_and_worst_per_class(tmp_path):
    path = write_run(tmp_path, ROWS)
    report.calibration(path, tmp_path / "out.md")
    text = (tmp_path / "out.md").read_text()
    assert line(text, "cell_rise").startswith(
        "| tt_025C_1v80 | cell_rise | 3 | 5.0 | 30.0 | 1.010 | cell_1 cell_rise, 130.00 / 100.00 |")
    assert "| Verdict | PASS |" in text


def test_worst_and_median_in_either_order(tmp_path):
    rows = [(t, own, 100.0) for t in report.CLASSES for own in (130.0, 95.0, 101.0)]
    report.calibration(write_run(tmp_path, rows), tmp_path / "out.md")
    assert line((tmp_path / "out.md").read_text(), "cell_fall").startswith(
        "| tt_025C_1v80 | cell_fall | 3 | 5.0 | 30.0 | 1.010 |")


def test_each_corner_takes_its_own_median_worst_and_ratio(tmp_path):
    # ss: all faster than the kit, the worst first; ff: the worst last.
    slow = [(t, own, 100.0) for t in report.CLASSES for own in (60.0, 80.0, 90.0)]
    fast = [(t, own, 200.0) for t in report.CLASSES for own in (210.0, 190.0, 300.0)]
    path = write_run(tmp_path, ROWS, corners={"tt_025C_1v80": ROWS, "ss_100C_1v60": slow,
                                              "ff_n40C_1v95": fast})
    report.calibration(path, tmp_path / "out.md",
                       corners=["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"])
    text = (tmp_path / "out.md").read_text()
    assert line(text, "cell_rise", corner="ss_100C_1v60").startswith(
        "| ss_100C_1v60 | cell_rise | 3 | 20.0 | 40.0 | 0.800 | cell_1 cell_rise, 60.00 / 100.00 |")
    assert line(text, "all", corner="ff_n40C_1v95").startswith(
        "| ff_n40C_1v95 | all | 12 | 5.0 | 50.0 | 1.050 | cell_1 cell_rise, 300.00 / 200.00 |")
    assert "| ss_100C_1v60 | cell_1 | 20.0 (0.80) |" in text
    assert line(text, "fall_transition", corner="ff_n40C_1v95", last=True).startswith(
        "| ff_n40C_1v95 | fall_transition | 1 | 0 | 0.00 |")


def test_a_corner_the_run_did_not_judge_fails(tmp_path):
    path = write_run(tmp_path, ROWS)
    with pytest.raises(report.ReportError, match="did not judge ss_100C_1v60"):
        report.calibration(path, tmp_path / "out.md",
                           corners=["tt_025C_1v80", "ss_100C_1v60"])
    assert not (tmp_path / "out.md").exists()


def test_a_judged_corner_without_its_reference_file_fails(tmp_path):
    path = write_run(tmp_path, ROWS, corners={"tt_025C_1v80": ROWS, "ss_100C_1v60": ROWS})
    (tmp_path / "models" / "reference.ss_100C_1v60.csv").unlink()
    with pytest.raises(report.ReportError, match="ss_100C_1v60.*does not exist"):
        report.calibration(path, tmp_path / "out.md")


def test_a_corner_without_arcs_items_fails(tmp_path):
    items = [arcs_item("cell", "rise", 100, 101), arcs_item("cell", "fall", 50, 49),
             arcs_item("slew", "rise", 30, 30.5), arcs_item("slew", "fall", 20, 20)]
    path = write_run(tmp_path, ROWS, items=items,
                     corners={"tt_025C_1v80": ROWS, "ss_100C_1v60": ROWS})
    with pytest.raises(report.ReportError, match="cell_rise items at ss_100C_1v60"):
        report.calibration(path, tmp_path / "out.md")


def test_arc_worst_in_both_orders(tmp_path):
    items = [arcs_item("cell", "rise", 100, 103), arcs_item("cell", "rise", 100, 101),
             arcs_item("cell", "fall", 50, 49), arcs_item("slew", "rise", 30, 30.5),
             arcs_item("slew", "fall", 20, 20)]
    for order in (items, items[1::-1] + items[2:]):
        report.calibration(write_run(tmp_path, ROWS, order), tmp_path / "out.md")
        assert line((tmp_path / "out.md").read_text(), "cell_rise", last=True).startswith(
            "| tt_025C_1v80 | cell_rise | 2 | 0 | 3.00 |")


def test_missing_column_fails(tmp_path):
    with pytest.raises(report.ReportError, match="kit_ps"):
        report.calibration(write_run(tmp_path, ROWS, drop="kit_ps"), tmp_path / "out.md")


def test_empty_class_fails(tmp_path):
    rows = [row for row in ROWS if row[0] != "fall_transition"]
    with pytest.raises(report.ReportError, match="fall_transition"):
        report.calibration(write_run(tmp_path, rows), tmp_path / "out.md")


def test_missing_section_or_file_fails(tmp_path):
    path = write_run(tmp_path, ROWS)
    data = json.loads(path.read_text())
    del data["checks"]["arcs"]
    path.write_text(json.dumps(data))
    with pytest.raises(report.ReportError, match="arcs"):
        report.calibration(path, tmp_path / "out.md")
    with pytest.raises(report.ReportError):
        report.calibration(tmp_path / "absent.json", tmp_path / "out.md")


def test_arcs_item_without_figures_fails(tmp_path):
    items = [{"name": "cell_1/tt_025C_1v80/delay/A-Y/rise", "status": "pass", "text": ""}]
    with pytest.raises(report.ReportError, match="table_ps"):
        report.calibration(write_run(tmp_path, ROWS, items), tmp_path / "out.md")


def test_cell_without_a_class_fails(tmp_path):
    rows = ROWS + [("cell_rise", 101.0, 100.0)]
    path = write_run(tmp_path, rows)
    models = tmp_path / "models" / "reference.tt_025C_1v80.csv"
    lines = models.read_text().splitlines()
    lines[-1] = lines[-1].replace("cell_1,", "cell_2,", 1)
    models.write_text("\n".join(lines) + "\n")
    with pytest.raises(report.ReportError, match="for cell_2"):
        report.calibration(path, tmp_path / "out.md")


# ---- own cells ----------------------------------------------------------

OWN_LIBRARY = """library (own) {
  cell ("prelay_rpt_std_7") {
    area : 16.2656;
    pin ("A") { direction : "input"; capacitance : 0.002; max_transition : 1.5; }
    pin ("Y") { direction : "output"; max_capacitance : 1.5; }
  }
}
"""


def own_run(tmp_path, library=OWN_LIBRARY, items=None):
    from prelay import cells
    lib = tmp_path / "build" / "lib" / "prelay__tt_025C_1v80.lib"
    lib.parent.mkdir(parents=True, exist_ok=True)
    lib.write_text(library)
    if items is None:
        items = [arcs_item("cell", "rise", 100, 103), arcs_item("cell", "fall", 50, 49)]
        for item in items:
            item["name"] = item["name"].replace("cell_1", "prelay_rpt_std_7")
    data = {"version": "test", "name": "prelay", "verdict": "PASS", "figures": {},
            "inputs": {"build/lib/prelay__tt_025C_1v80.lib": "1" * 64},
            "checks": {"arcs": {"items": items}}}
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    listing = tmp_path / "own.yaml"
    listing.write_text(
        "kit: sky130_fd_sc_hd\nkit_cell: false\n"
        "corners: {prelay: [{name: tt_025C_1v80, process: tt, vdd: 1.8, temp: 25}]}\n"
        "cells:\n  - {name: prelay_rpt_std_7, kind: rpt, flavour: std, "
        "unit: {wn_um: 0.65, wp_um: 1.0, l_um: 0.15}, "
        "stages: {rule: geometric, first: 1, count: 3}}\n")
    return path, cells.read(listing)


def test_own_cell_stage_count_by_hand(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    path, listing = own_run(tmp_path)
    report.own_cells([path], listing, tmp_path / "cells.md")
    text = (tmp_path / "cells.md").read_text()
    assert line(text, "prelay_rpt_std_7", corner=None).startswith(
        "| prelay_rpt_std_7 | std | geometric | 1, 2.72, 7.39 | 3 | 16.27 |")
    # ln(1.5 pF / 2 fF) = ln(750) = 6.62
    assert "| prelay_rpt_std_7 | tt_025C_1v80 | 1.5 | 2.00 | 1.500 | 6.62 |" in text
    assert line(text, "prelay_rpt_std_7", last=True, corner=None).startswith(
        "| prelay_rpt_std_7 | tt_025C_1v80 | 2 | 0 | 3.00 |")


def test_own_cell_report_missing_parts_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    path, listing = own_run(tmp_path, library=OWN_LIBRARY.replace("max_capacitance", "cap"))
    with pytest.raises(report.ReportError, match="no input or no output pin|max_capacitance"):
        report.own_cells([path], listing, tmp_path / "cells.md")
    path, listing = own_run(tmp_path, library=OWN_LIBRARY.replace("max_transition", "slew"))
    with pytest.raises(report.ReportError, match="max_transition"):
        report.own_cells([path], listing, tmp_path / "cells.md")
    path.write_text(json.dumps({"name": "prelay"}))
    with pytest.raises(report.ReportError, match="no 'version' section"):
        report.own_cells([path], listing, tmp_path / "cells.md")
    with pytest.raises(report.ReportError, match="does not exist"):
        report.own_cells([tmp_path / "absent.json"], listing, tmp_path / "cells.md")


def test_own_cell_report_needs_every_corner_and_its_arcs(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    path, listing = own_run(tmp_path, items=[arcs_item("cell", "rise", 100, 103)])
    with pytest.raises(report.ReportError, match="no items for prelay_rpt_std_7"):
        report.own_cells([path], listing, tmp_path / "cells.md")
    path, listing = own_run(tmp_path)
    listing.corners.append(cells.Corner("tt_025C_1v20", "tt", 1.2, 25, "prelay"))
    with pytest.raises(report.ReportError, match="no run judged prelay at tt_025C_1v20"):
        report.own_cells([path], listing, tmp_path / "cells.md")


# ---- energy playback ------------------------------------------------------

POWER_HEADER = ("library,corner,cell,related,table,where,slew_ns,load_pf,state,table_fj,"
                "direct_fj,error_fj,error_pct,status")


def write_power(tmp_path, rows):
    path = tmp_path / "power.csv"
    path.write_text("\n".join([POWER_HEADER] + rows) + "\n")
    return path


def test_power_section_by_corner_and_review_points(tmp_path):
    path = write_power(tmp_path, [
        "prelay,tt_025C_1v80,cell_1,A,rise_power,corner,0.01,0.0005,-,10.0,10.1,0.1,0.99,pass",
        "prelay,tt_025C_1v80,cell_1,A,rise_power,review,1.5,0.0005,-,63.6,63.0,0.6,0.95,pass",
        "prelay,ss_100C_1v60,cell_1,A,fall_power,last,0.6,0.05,-,30.0,33.0,3.0,9.09,fail",
        "prelay,ss_100C_1v60,cell_2,A,fall_power,last,0.6,0.05,-,30.0,30.0,0.0,0.0,pass"])
    lines = report.power_lines(5, path, {"cell_1"})
    assert "| prelay | ss_100C_1v60 | 1 | 1 | 1 | 3.000 | 9.09 |" in lines
    assert "| prelay | tt_025C_1v80 | 1 | 2 | 0 | 0.600 | 0.99 |" in lines
    assert ("| prelay tt_025C_1v80 | cell_1 rise_power | 1.5 ns / 0.5 fF | 0.0636 | 0.0630 "
            "| 0.600 |") in lines


TAIL_HEADER = ("library,corner,cell,related,table,slew_ns,load_pf,state,table_fj,tail_fj,"
               "settle_ms,bound_fj,status")


def test_tail_section_has_a_row_per_table_and_counts_misses(tmp_path):
    path = tmp_path / "tails.csv"
    path.write_text("\n".join([
        TAIL_HEADER,
        "prelay,tt_025C_1v80,cell_1,B,rise_power,0.01,0.0005,A,17.47,0.595,0.501,1.0,pass",
        "prelay,ff_n40C_1v95,cell_1,B,rise_power,1.5,0.0005,A,18.0,1.2,8.0,1.0,miss",
        "prelay,tt_025C_1v80,cell_2,A,fall_power,0.01,0.0005,-,-3.0,0.0,0.0,1.0,pass"]) + "\n")
    lines = report.tail_lines(6, path, {"cell_1"})
    assert lines[1] == "## 6 Energy after the window"
    assert "1 of 2 missed." in lines[3]
    assert ("| prelay | tt_025C_1v80 | cell_1 | rise_power from B | 0.01 ns / 0.5 fF | 17.47 | "
            "0.595 | 0.501 | 1.00 | pass |") in lines
    assert sum(line.startswith("| prelay |") for line in lines) == 2
    with pytest.raises(report.ReportError, match="no row of cell_3"):
        report.tail_lines(6, path, {"cell_3"})
    path.write_text(TAIL_HEADER.replace(",tail_fj", "") + "\n")
    with pytest.raises(report.ReportError, match="tail_fj"):
        report.tail_lines(6, path, {"cell_1"})


def test_power_section_without_rows_or_column_fails(tmp_path):
    path = write_power(tmp_path, [
        "prelay,tt_025C_1v80,cell_2,A,rise_power,corner,0.01,0.0005,-,10.0,10.1,0.1,0.99,pass"])
    with pytest.raises(report.ReportError, match="no row of cell_1"):
        report.power_lines(5, path, {"cell_1"})
    path.write_text(POWER_HEADER.replace("direct_fj,", "") + "\n")
    with pytest.raises(report.ReportError, match="no column 'direct_fj'"):
        report.power_lines(5, path, {"cell_1"})
    with pytest.raises(report.ReportError, match="run make check-power first"):
        report.power_lines(5, tmp_path / "none.csv", {"cell_1"})


# ---- plain against extracted ----------------------------------------------------

def extracted_run(tmp_path, rows, corners=("tt_025C_1v80",)):
    folder = tmp_path / "extracted"
    folder.mkdir(exist_ok=True)
    path = write_run(folder, rows, corners={corner: rows for corner in corners})
    data = json.loads(path.read_text())
    data["name"] = "calibration_extracted"
    data["figures"] = {f"kit_median_error_{corner}_extracted_pct": 4.0 for corner in corners}
    path.write_text(json.dumps(data))
    return path


def test_extracted_medians_beside_the_plain_ones(tmp_path):
    plain = write_run(tmp_path, ROWS)                     # medians 5.0 in every class
    closer = [(t, own, 100.0) for t in report.CLASSES for own in (102.0, 97.0, 101.0)]
    report.calibration(plain, tmp_path / "out.md", extracted_report=extracted_run(tmp_path, closer))
    text = (tmp_path / "out.md").read_text()
    assert "| tt_025C_1v80 | cell_1 | cell_rise | 5.0 (1.01) | 2.0 (1.01) | -3.0 |" in text
    assert "| tt_025C_1v80 | all | all | 5.0 (1.01) | 2.0 (1.01) | -3.0 |" in text
    assert "signoff's figure at tt_025C_1v80: 4.00% extracted" in text


def test_largest_move_in_either_order(tmp_path):
    plain = write_run(tmp_path, ROWS)
    for moved, kept in (("cell_fall", "cell_rise"), ("cell_rise", "cell_fall")):
        rows = [(t, own, 100.0) for t in report.CLASSES
                for own in ((120.0, 130.0, 140.0) if t == moved else (101.0, 130.0, 95.0))]
        report.calibration(plain, tmp_path / "out.md",
                           extracted_report=extracted_run(tmp_path, rows))
        text = (tmp_path / "out.md").read_text()
        first = text.split("moved the medians most in these cells and classes:")[1].split("\n")[2]
        assert first == f"- cell_1 {moved} at tt_025C_1v80: +25.0 points."


def test_extracted_corner_not_judged_fails(tmp_path):
    plain = write_run(tmp_path, ROWS)
    with pytest.raises(report.ReportError, match="did not judge ss_100C_1v60"):
        report.calibration(plain, tmp_path / "out.md",
                           extracted_report=extracted_run(tmp_path, ROWS),
                           extracted_corners=["tt_025C_1v80", "ss_100C_1v60"])


def test_extracted_corner_without_a_plain_section_fails(tmp_path):
    plain = write_run(tmp_path, ROWS)
    extracted = extracted_run(tmp_path, ROWS, corners=("tt_025C_1v80", "ss_100C_1v60"))
    with pytest.raises(report.ReportError, match="plain run has no reference file at ss"):
        report.calibration(plain, tmp_path / "out.md", extracted_report=extracted)
    (tmp_path / "extracted" / "models" / "reference.tt_025C_1v80.csv").unlink()
    with pytest.raises(report.ReportError, match="does not exist"):
        report.calibration(plain, tmp_path / "out.md", extracted_report=extracted,
                           extracted_corners=["tt_025C_1v80"])


# ---- drain and source geometry change --------------------------------------

def timed_library(capacitance, rise, fall):
    """One own cell with 2 x 3 cell_rise and cell_fall tables from A."""
    def table(name, values):
        rows = ", ".join(f'"{", ".join(str(v) for v in row)}"' for row in values)
        return (f'{name} (t) {{ index_1 ("0.01, 0.1"); index_2 ("0.0005, 0.01, 0.1"); '
                f'values ({rows}); }}')
    return f"""library (own) {{
  cell ("prelay_rpt_std_7") {{
    area : 16.2656;
    pin ("A") {{ direction : "input"; capacitance : {capacitance}; max_transition : 1.5; }}
    pin ("Y") {{ direction : "output"; max_capacitance : 0.1;
      timing () {{ related_pin : "A"; {table("cell_rise", rise)} {table("cell_fall", fall)} }}
    }}
  }}
}}
"""


RISE = [[0.010, 0.020, 0.110], [0.030, 0.040, 0.130]]
FALL = [[0.008, 0.016, 0.090], [0.025, 0.035, 0.120]]


def figures_of(tmp_path, library, name="before"):
    from prelay import cells
    folder = tmp_path / name
    folder.mkdir()
    lib = folder / "prelay__tt_025C_1v80.lib"
    lib.write_text(library)
    path, listing = own_run(tmp_path)
    report.write_figures([lib], listing, tmp_path / f"{name}.json", "test run")
    return json.loads((tmp_path / f"{name}.json").read_text()), listing


def test_figures_take_least_slew_and_least_and_middle_load(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    data, _ = figures_of(tmp_path, timed_library(0.002, RISE, FALL))
    entry = data["cells"]["prelay_rpt_std_7"]["tt_025C_1v80"]
    assert entry["capacitance_pf"] == {"A": 0.002}
    assert entry["delay"]["cell_rise"] == {"slew_ns": 0.01, "load_pf": [0.0005, 0.01],
                                           "ns": [0.010, 0.020]}
    assert entry["delay"]["cell_fall"]["ns"] == [0.008, 0.016]


def test_change_against_an_earlier_build_by_hand(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    figures_of(tmp_path, timed_library(0.002, RISE, FALL))
    later = [[0.011, 0.021, 0.110], [0.030, 0.040, 0.130]]
    path, listing = own_run(tmp_path, library=timed_library(0.0021, later, FALL))
    report.own_cells([path], listing, tmp_path / "cells.md",
                     before_json=tmp_path / "before.json")
    text = (tmp_path / "cells.md").read_text()
    # 2.1 / 2.0 fF is +5.0 %; 11 / 10 ps +10.0 %, 21 / 20 ps +5.0 %
    assert ("| prelay_rpt_std_7 | tt_025C_1v80 | 2.100 | +5.0% | cell_rise | 0.01 | "
            "0.0005, 0.01 | +10.0%, +5.0% |") in text
    assert "| cell_fall | 0.01 | 0.0005, 0.01 | +0.0%, +0.0% |" in text


def test_a_cell_that_joined_after_the_earlier_build_is_named_and_not_compared(tmp_path,
                                                                             monkeypatch):
    monkeypatch.chdir(tmp_path)
    path, listing = own_run(tmp_path, library=timed_library(0.002, RISE, FALL))
    (tmp_path / "none.json").write_text(json.dumps({"run": "x", "cells": {}}))
    report.own_cells([path], listing, tmp_path / "cells.md",
                     before_json=tmp_path / "none.json")
    text = (tmp_path / "cells.md").read_text()
    assert ("prelay_rpt_std_7 has no figures in none.json, because it joined the CI sample "
            "after that build, and so is not compared.") in text


def test_change_reads_between_points_of_a_regridded_table(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    figures_of(tmp_path, timed_library(0.002, RISE, FALL))
    regridded = timed_library(0.002, RISE, FALL).replace("0.0005, 0.01, 0.1", "0.0005, 0.02, 0.1")
    path, listing = own_run(tmp_path, library=regridded)
    report.own_cells([path], listing, tmp_path / "cells.md",
                     before_json=tmp_path / "before.json")
    # 0.01 pF lies 0.0095 / 0.0195 of the way from 0.0005 to 0.02 pF, where the
    # regridded table reads 14.87 ps against 20 ps before
    value = 0.010 + (0.020 - 0.010) * (0.01 - 0.0005) / (0.02 - 0.0005)
    assert f"+0.0%, {value / 0.020 - 1:+.1%} i |" in (tmp_path / "cells.md").read_text()


def test_change_without_earlier_figures_or_table_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    path, listing = own_run(tmp_path, library=timed_library(0.002, RISE, FALL))
    with pytest.raises(report.ReportError, match="does not exist"):
        report.own_cells([path], listing, tmp_path / "cells.md",
                         before_json=tmp_path / "absent.json")
    (tmp_path / "empty.json").write_text(json.dumps({"run": "x",
                                                     "cells": {"prelay_rpt_std_7": {}}}))
    with pytest.raises(report.ReportError, match="no figures of prelay_rpt_std_7"):
        report.own_cells([path], listing, tmp_path / "cells.md",
                         before_json=tmp_path / "empty.json")
    lib = tmp_path / "prelay__tt_025C_1v80.lib"
    lib.write_text(timed_library(0.002, RISE, FALL).replace("cell_fall (t)", "fall_power (t)"))
    with pytest.raises(report.ReportError, match="no cell_fall table from A"):
        report.write_figures([lib], listing, tmp_path / "x.json", "test")


def test_lowest_supply_corner_in_either_order():
    from prelay import cells
    tt = cells.Corner("tt_025C_1v80", "tt", 1.8, 25, "prelay")
    low = cells.Corner("tt_025C_1v20", "tt", 1.2, 25, "prelay")
    mid = cells.Corner("tt_025C_1v50", "tt", 1.5, 25, "prelay")
    cell = type("Cell", (), {"library": "prelay"})()
    for corners in ([tt, low, mid], [mid, low, tt]):
        listing = cells.CellList(None, "sky130_fd_sc_hd", False, corners, [cell])
        assert report.change_corners(listing) == {"prelay": ["tt_025C_1v80", "tt_025C_1v20"]}
