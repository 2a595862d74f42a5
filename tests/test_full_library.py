# ------------------------------------------------------------------
# test_full_library.py  full own library report
# ------------------------------------------------------------------
import json

import pytest

from prelay import full_library, report

LIBRARY = """library (own) {
  cell ("prelay_inv_std_1") {
    area : 3.75;
    pin ("A") { direction : "input"; capacitance : 0.002; max_transition : 1.5; }
    pin ("Y") { direction : "output"; max_capacitance : 0.5; }
  }
  cell ("prelay_rpt_std_7") {
    area : 16.2656;
    pin ("A") { direction : "input"; capacitance : 0.002; max_transition : 1.5; }
    pin ("Y") { direction : "output"; max_capacitance : 1.5; }
  }
}
"""

LIST = """kit: sky130_fd_sc_hd
kit_cell: false
corners: {prelay: [{name: tt_025C_1v80, process: tt, vdd: 1.8, temp: 25}]}
cells:
  - {name: prelay_inv_std_1, kind: inv, flavour: std,
     unit: {wn_um: 0.65, wp_um: 1.0, l_um: 0.15}, size: 1}
  - {name: prelay_rpt_std_7, kind: rpt, flavour: std,
     unit: {wn_um: 0.65, wp_um: 1.0, l_um: 0.15},
     stages: {rule: geometric, first: 1, count: 3}}
"""

CLASSES = (("delay", "rise"), ("delay", "fall"), ("slew", "rise"), ("slew", "fall"))


def item(cell, kind, edge, table_ps, ngspice_ps, status="pass"):
    return {"name": f"{cell}/tt_025C_1v80/{kind}/A-Y/{edge}", "status": status, "text": "",
            "table_ps": table_ps, "ngspice_ps": ngspice_ps}


def items_of(inverter_error=2.0, repeater_error=4.0):
    found = []
    for kind, edge in CLASSES:
        found.append(item("prelay_inv_std_1", kind, edge, 100 + inverter_error, 100))
        found.append(item("prelay_rpt_std_7", kind, edge, 100 + repeater_error, 100))
    return found


def run(tmp_path, library=LIBRARY, items=None, checks=None, verdict="PASS"):
    lib = tmp_path / "build" / "library" / "prelay__tt_025C_1v80.lib"
    lib.parent.mkdir(parents=True, exist_ok=True)
    lib.write_text(library)
    data = {"version": "test", "name": "library", "verdict": verdict, "figures": {},
            "inputs": {"build/library/prelay__tt_025C_1v80.lib": "1" * 64},
            "checks": {"arcs": {"status": "pass", "items": items or items_of()},
                       **(checks or {})}}
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    listing = tmp_path / "library.yaml"
    listing.write_text(LIST)
    return path, listing


@pytest.fixture
def tree(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(full_library, "source_state", lambda root=None: ("abc1234", []))
    return tmp_path


def row(text, start):
    return next(line for line in text.splitlines() if line.startswith(start))


@pytest.mark.parametrize("errors, worst", [((2.0, 4.0), "prelay_rpt_std_7"),
                                           ((4.0, 2.0), "prelay_inv_std_1")])
def test_worst_arc_of_each_class_in_both_orders(tree, errors, worst):
    path, listing = run(tree, items=items_of(*errors))
    full_library.write([path], listing, None, tree / "library.md")
    text = (tree / "library.md").read_text()
    assert row(text, "| prelay | tt_025C_1v80 | cell_rise |") == \
        f"| prelay | tt_025C_1v80 | cell_rise | 2 | 0 | 4.00 | 4.00 | {worst} |"
    assert "`make library` ran on commit abc1234, and its sign-offs ended on " in text


def test_cell_missing_from_the_written_library_is_named_left_out(tree):
    lone = LIBRARY[:LIBRARY.index('  cell ("prelay_rpt_std_7")')] + "}\n"
    path, listing = run(tree, library=lone)
    full_library.write([path], listing, None, tree / "library.md")
    text = (tree / "library.md").read_text()
    assert row(text, "| prelay_rpt_std_7 |").endswith("| none; left out at tt_025C_1v80 |")
    assert row(text, "| prelay_inv_std_1 |") == \
        "| prelay_inv_std_1 | std | inv | 1 | !A | tt_025C_1v80 |"


def test_failed_checks_are_listed(tree):
    path, listing = run(tree, checks={"liberty": {"status": "fail", "items": []}},
                        verdict="FAIL")
    full_library.write([path], listing, None, tree / "library.md")
    assert "| library | liberty | fail |" in (tree / "library.md").read_text()


@pytest.mark.parametrize("change, words", [
    ({"checks": {"liberty": {"items": []}}}, "check liberty has no status"),
    ({"items": items_of()[:6]}, "no fall_transition items of prelay at tt_025C_1v80"),
])
def test_garbled_or_incomplete_run_fails(tree, change, words):
    path, listing = run(tree, **change)
    with pytest.raises(full_library.LibraryReportError, match=words):
        full_library.write([path], listing, None, tree / "library.md")


def test_unjudged_corner_and_missing_run_fail(tree):
    path, listing = run(tree)
    listing.write_text(LIST.replace(
        "corners: {prelay: [", "corners: {prelay: [{name: tt_025C_1v20, process: tt, "
        "vdd: 1.2, temp: 25}, "))
    with pytest.raises(full_library.LibraryReportError, match="no run judged prelay at "
                                                              "tt_025C_1v20"):
        full_library.write([path], listing, None, tree / "library.md")
    with pytest.raises(report.ReportError, match="does not exist"):
        full_library.write([tree / "absent.json"], listing, None, tree / "library.md")


GCD = {"libraries": {"own": {"name": "prelay__tt_025C_1v80", "sha256": "2" * 64},
                     "kit": {"name": "sky130_fd_sc_hd__tt_025C_1v80", "sha256": "3" * 64}},
       "tools": {"yosys": "Yosys 0.69+post (git sha1 v0.69)", "sta": "OpenSTA 3.1.0"},
       "cells": {"own": {"prelay_nand2_std_1": 7, "prelay_inv_std_1": 9},
                 "kit": {"sky130_fd_sc_hd__dfxtp_1": 3}},
       "instances": 19, "tns_ns": -0.5, "min_slack_ns": 0.2,
       "worst_path": {"group": "core_clock", "startpoint": "_1_", "endpoint": "_2_",
                      "arrival_ns": 1.5, "required_ns": 1.0, "slack_ns": -0.5,
                      "points": [{"point": "clock core_clock (rise edge)", "cell": None,
                                  "edge": None, "increment": 0.0, "time": 0.0},
                                 {"point": "_1_/Q", "cell": "sky130_fd_sc_hd__dfxtp_1",
                                  "edge": "rise", "increment": 0.3, "time": 0.3}]},
       "checks": {"max_slew": [], "max_capacitance": []}}


def test_gcd_section_counts_cells_and_gives_the_worst_path(tree):
    path, listing = run(tree)
    gcd = tree / "gcd.json"
    gcd.write_text(json.dumps(GCD))
    full_library.write([path], listing, gcd, tree / "library.md")
    text = (tree / "library.md").read_text()
    cells = [line for line in text.splitlines() if line.startswith("| prelay_inv_std_1 | prelay_")
             or line.startswith("| prelay_nand2_std_1 | prelay_")]
    assert cells == ["| prelay_inv_std_1 | prelay__tt_025C_1v80 | 9 |",
                     "| prelay_nand2_std_1 | prelay__tt_025C_1v80 | 7 |"]
    assert "slack -0.5000 ns" in text
    assert "| _1_/Q | sky130_fd_sc_hd__dfxtp_1 | rise | 0.3000 | 0.3000 |" in text
    assert "listed no violator." in text


@pytest.mark.parametrize("drop", ["worst_path", "tns_ns", "cells"])
def test_gcd_figures_with_a_section_missing_fail(tree, drop):
    path, listing = run(tree)
    gcd = tree / "gcd.json"
    gcd.write_text(json.dumps({key: value for key, value in GCD.items() if key != drop}))
    with pytest.raises((full_library.LibraryReportError, report.ReportError), match=drop):
        full_library.write([path], listing, gcd, tree / "library.md")
