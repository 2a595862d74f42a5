# ------------------------------------------------------------------
# test_gcd.py  gcd mapped onto own logic and timed
# ------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from prelay import gcd, kit, mapping
from prelay.gcd import GcdError

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "liberty" / "prelay__tt_025C_1v80.lib"
KIT_LIBERTY = kit.liberty("sky130_fd_sc_hd", "tt_025C_1v80")
FLOP = "sky130_fd_sc_hd__dfxtp_1"
NAND2 = "prelay_nand2_std_2"

ARRIVAL = 0.5783


# ---- written logs -----------------------------------------------------

def row(time, description, delay=None, slew=None, cap=None, edge=" "):
    cells = ["" if value is None else f"{value:.4f}" for value in (cap, slew, delay, time)]
    return f"{cells[0]:>9}{cells[1]:>10}{cells[2]:>10}{cells[3]:>10} {edge} {description}"


def path_text(kind, start, margin):
    """One report_checks path from the flip-flop start to _3_, with a
    library setup or hold time of margin (ns)."""
    clock = 1.1 if kind == "max" else 0.0
    required = clock + margin
    slack = required - ARRIVAL if kind == "max" else ARRIVAL - required
    check = "library setup time" if kind == "max" else "library hold time"
    rule = "-" * 79
    return "\n".join([
        f"Startpoint: {start} (rising edge-triggered flip-flop clocked by core_clock)",
        "Endpoint: _3_ (rising edge-triggered flip-flop clocked by core_clock)",
        "Path Group: core_clock",
        f"Path Type: {kind}",
        "",
        "      Cap      Slew     Delay      Time   Description",
        rule,
        row(0.0, "clock core_clock (rise edge)", 0.0, 0.0),
        row(0.0, "clock network delay (ideal)", 0.0),
        row(0.0, f"{start}/CLK ({FLOP})", 0.0, 0.0, edge="^"),
        row(0.3960, f"{start}/Q ({FLOP})", 0.3960, 0.1114, 0.0104, "v"),
        row(0.3960, f"_1_/A ({NAND2})", 0.0, 0.1114, edge="v"),
        row(ARRIVAL, f"_1_/Y ({NAND2})", ARRIVAL - 0.3960, 0.0233, 0.0084, "^"),
        row(ARRIVAL, f"_3_/D ({FLOP})", 0.0, 0.0233, edge="^"),
        row(ARRIVAL, "data arrival time"),
        "",
        row(clock, "clock core_clock (rise edge)", clock, 0.0),
        row(clock, "clock network delay (ideal)", 0.0),
        row(clock, "clock reconvergence pessimism", 0.0),
        row(clock, f"_3_/CLK ({FLOP})", edge="^"),
        row(required, check, margin),
        row(required, "data required time"),
        rule,
        row(required, "data required time"),
        row(-ARRIVAL, "data arrival time"),
        rule,
        row(slack, f"slack ({'MET' if slack >= 0 else 'VIOLATED'})"),
        "", ""])


def log_text(max_margins=(-0.1246,), checks=""):
    worst_max = min(1.1 + margin - ARRIVAL for margin in max_margins)
    paths = "".join(path_text("max", f"_{index + 4}_", margin)
                    for index, margin in enumerate(max_margins))
    return (f"prelay: max\n{paths}"
            f"prelay: min\n{path_text('min', '_2_', -0.1039)}"
            f"prelay: checks\n{checks}"
            f"prelay: worst_max\nworst slack max {worst_max:.4f}\n"
            f"prelay: worst_min\nworst slack min {ARRIVAL + 0.1039:.4f}\n"
            "prelay: tns\ntns max 0.0000\n"
            "prelay: end\n")


def write_netlist(path, types):
    cells = {f"_{number}_": {"type": name} for number, name in enumerate(types)}
    path.write_text(json.dumps({"creator": "test", "modules": {"gcd": {"cells": cells}}}))
    return path


# ---- whole run --------------------------------------------------------

def test_sample_library_maps_and_times(tmp_path):
    lines = []
    text = gcd.run(SAMPLE, tmp_path / "gcd.json", build=tmp_path, log=lines.append)
    figures = json.loads((tmp_path / "gcd.json").read_text())

    assert figures["libraries"]["own"]["name"] == SAMPLE.stem
    assert set(figures["cells"]["own"]) <= mapping.library_cells(SAMPLE)
    assert sum(figures["cells"]["own"].values()) > 0
    assert all(name.startswith("sky130_fd_sc_hd__") for name in figures["cells"]["kit"])
    assert sum(figures["cells"]["kit"].values()) > 0
    assert figures["instances"] == (sum(figures["cells"]["own"].values())
                                    + sum(figures["cells"]["kit"].values()))
    worst_path = figures["worst_path"]
    assert isinstance(worst_path["slack_ns"], float)
    assert worst_path["points"][-1]["time"] == worst_path["arrival_ns"]
    assert isinstance(figures["min_slack_ns"], float)
    assert set(figures["checks"]) == {"max_slew", "max_capacitance"}
    assert text.startswith(f"gcd on {SAMPLE.stem}: {figures['instances']} cells")
    assert lines[-1] == f"wrote {tmp_path / 'gcd.json'}"


def test_missing_library_and_tool_fail(tmp_path, monkeypatch):
    with pytest.raises(GcdError, match="no own library at"):
        gcd.run(tmp_path / "none.lib", tmp_path / "gcd.json", build=tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(GcdError, match="yosys is not on PATH"):
        gcd.run(SAMPLE, tmp_path / "gcd.json", build=tmp_path)
    assert not (tmp_path / "gcd.json").exists()


# ---- log readers ------------------------------------------------------

def test_written_log_is_read():
    found = gcd.read_log(log_text())
    worst_path = found["max_path"]
    assert (worst_path["startpoint"], worst_path["endpoint"]) == ("_4_", "_3_")
    assert worst_path["slack_ns"] == pytest.approx(1.1 - 0.1246 - ARRIVAL)
    assert [point["edge"] for point in worst_path["points"]][2:] == ["rise", "fall", "fall",
                                                                    "rise", "rise"]
    assert worst_path["points"][3]["cell"] == FLOP
    assert found["min_path"]["slack_ns"] == pytest.approx(ARRIVAL + 0.1039)
    assert found["checks"] == {"max_slew": [], "max_capacitance": []}


@pytest.mark.parametrize("margins", [(-0.1246, -0.9), (-0.9, -0.1246)])
def test_worst_path_in_either_order(margins):
    found = gcd.read_log(log_text(margins))
    assert found["max_path"]["slack_ns"] == pytest.approx(1.1 - 0.9 - ARRIVAL)
    assert found["max_path"]["startpoint"] == f"_{margins.index(-0.9) + 4}_"


@pytest.mark.parametrize("old, new, message", [
    ("prelay: tns\n", "Warning: time_gcd.tcl line 9, unknown pin.\nprelay: tns\n",
     "OpenSTA printed 'Warning"),
    ("prelay: tns\ntns max 0.0000\n", "", "no tns section"),
    ("    0.3960 v _4_/Q", "    0.39x0 v _4_/Q", "cannot read"),
    ("   0.3971   slack (MET)", "   0.3917   slack (MET)", "does not follow"),
    ("worst slack max 0.3971", "worst slack max 0.3917", "report_worst_slack gives"),
    ("tns max 0.0000", "tns max", "cannot read 'tns max'"),
])
def test_garbled_log_fails(old, new, message):
    text = log_text()
    assert old in text
    with pytest.raises(GcdError, match=message):
        gcd.read_log(text.replace(old, new, 1))


def test_check_violators_are_read():
    checks = ("max slew\n\n"
              "Pin                                      Limit      Slew     Slack\n"
              + "-" * 66 + "\n"
              "_1_/Y                                   0.0500    0.7269   -0.6769 (VIOLATED)\n\n")
    found = gcd.read_log(log_text(checks=checks))
    assert found["checks"]["max_slew"] == [{"pin": "_1_/Y", "limit": 0.05, "value": 0.7269,
                                            "slack": -0.6769}]
    with pytest.raises(GcdError, match="cannot read"):
        gcd.read_log(log_text(checks=checks.replace("0.7269", "0.72 69")))


# ---- netlist cells ----------------------------------------------------

def test_kit_flip_flops_and_own_cells_pass(tmp_path):
    types = gcd.netlist_types(write_netlist(tmp_path / "netlist.json", [FLOP, NAND2, NAND2]))
    own, kit_types = gcd.split_cells(types, mapping.library_cells(SAMPLE),
                                     gcd.kit_cells(KIT_LIBERTY), KIT_LIBERTY)
    assert (own, kit_types) == ({NAND2: 2}, {FLOP: 1})


@pytest.mark.parametrize("cell, message", [
    ("sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nand2_1, which is not a flip-flop"),
    ("nokit_nand2_1", "nokit_nand2_1, which is in neither library"),
])
def test_foreign_cell_fails(tmp_path, cell, message):
    types = gcd.netlist_types(write_netlist(tmp_path / "netlist.json", [FLOP, NAND2, cell]))
    with pytest.raises(GcdError, match=message):
        gcd.split_cells(types, mapping.library_cells(SAMPLE), gcd.kit_cells(KIT_LIBERTY),
                        KIT_LIBERTY)


def test_cell_in_both_libraries_fails(tmp_path):
    types = gcd.netlist_types(write_netlist(tmp_path / "netlist.json", [FLOP, NAND2]))
    with pytest.raises(GcdError, match=f"{FLOP}, which is in both libraries"):
        gcd.split_cells(types, mapping.library_cells(SAMPLE) | {FLOP},
                        gcd.kit_cells(KIT_LIBERTY), KIT_LIBERTY)
