# ------------------------------------------------------------------
# test_gate_path.py  gate-loaded path writers, STA reading and gate
# ------------------------------------------------------------------
import json
import shutil
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest
import yaml

from prelay import cells, gate_path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "liberty" / "calibration__tt_025C_1v80.lib"
EBUFN = "sky130_fd_sc_hd__ebufn_2"
NAND2 = "sky130_fd_sc_hd__nand2_2"
BUF = "sky130_fd_sc_hd__buf_8"


@pytest.fixture(scope="module")
def by_name():
    found = cells.read(ROOT / "cells" / "calibration.yaml")
    return {cell.name: cell for cell in found.cells}


def _path(stages, receiver=EBUFN, **changes):
    found = gate_path.GatePath("probe", "cells/calibration.yaml", "calibration", "tt_025C_1v80",
                               0.05, receiver,
                               tuple(gate_path.Stage(cell, fanout) for cell, fanout in stages))
    return replace(found, **changes)


# ---- path file --------------------------------------------------------------

def test_committed_path_file_reads():
    found = gate_path.read()
    assert len(found) == 36
    titles = {item.title: item for item in found}
    assert "calibration__ff_n40C_1v95/ebufn_chain_fanout4" in titles
    assert "prelay_hv__tt_025C_3v30/buf_nand2_fanout8" in titles
    assert titles["calibration__ss_100C_1v60/nand2_chain_fanout4"].receiver_load_ff == 0
    assert titles["prelay__tt_025C_1v80/inv_fanout48_loaded"].receiver_load_ff == 2
    assert titles["calibration__tt_025C_1v80/inv_fanout16_loaded"].receiver_load_ff == 5
    for corner in ("tt_025C_3v30", "tt_025C_2v50", "tt_025C_1v80"):
        assert f"prelay_hv__{corner}/nand2_chain_fanout4" in titles
    assert "prelay__tt_025C_1v20/nand2_chain_fanout4" in titles
    assert titles["calibration__ss_100C_1v60/clkinv_nand2_fanout4"].slew_ns == 0.01
    assert titles["calibration_extracted__tt_025C_1v80/clkinv_nand2_fanout4"].slew_ns == 0.01
    assert titles["calibration__ss_100C_1v60/clkinv_inv_fanout16_fast"].slew_ns == 0.02
    assert titles["prelay_hv__tt_025C_3v30/nand2_fanout2"].stages == (
        gate_path.Stage("prelay_nand2_hv_2", 2),)


def _write(tmp_path, record):
    file = tmp_path / "paths.yaml"
    file.write_text(yaml.safe_dump({"paths": [record]}))
    return file


RECORD = {"name": "probe", "cells": "cells/calibration.yaml", "library": "calibration",
          "corners": ["tt_025C_1v80"], "slew_ns": 0.05, "receiver": EBUFN,
          "stages": [[EBUFN, 4]]}


@pytest.mark.parametrize("change, message", [
    ({"slew_ns": 0}, "slew_ns"),
    ({"slew_ns": True}, "slew_ns"),
    ({"receiver_load_ff": -0.001}, "receiver_load_ff"),
    ({"receiver_load_ff": "2"}, "receiver_load_ff"),
    ({"receiver_load_ff": True}, "receiver_load_ff"),
    ({"stages": [[EBUFN, 0]]}, "at least 1"),
    ({"stages": [[EBUFN]]}, "stage is"),
    ({"stages": [[EBUFN, True]]}, "stage is"),
    ({"stages": []}, "stages"),
    ({"corners": []}, "corners"),
    ({"corners": ["tt_025C_1v80", "tt_025C_1v80"]}, "given twice"),
    ({"colour": "red"}, "unknown key"),
])
def test_garbled_path_record_fails(tmp_path, change, message):
    with pytest.raises(gate_path.GatePathError, match=message):
        gate_path.read(_write(tmp_path, {**RECORD, **change}))


def test_missing_key_and_missing_file_fail(tmp_path):
    record = dict(RECORD)
    del record["receiver"]
    with pytest.raises(gate_path.GatePathError, match="missing key 'receiver'"):
        gate_path.read(_write(tmp_path, record))
    with pytest.raises(gate_path.GatePathError):
        gate_path.read(tmp_path / "none.yaml")


def test_path_of_a_cell_the_list_lacks_fails(tmp_path):
    record = {**RECORD, "stages": [["sky130_fd_sc_hd__nokit_1", 1]]}
    (probe,) = gate_path.read(_write(tmp_path, record))
    with pytest.raises(gate_path.GatePathError, match="no cell sky130_fd_sc_hd__nokit_1"):
        gate_path._plan(probe, tmp_path, {})


def test_kit_library_is_the_shipped_liberty_of_the_corner_for_kit_cells_alone(tmp_path):
    calibration = cells.read(ROOT / "cells" / "calibration.yaml")
    own = SimpleNamespace(kit_cell=False, kit="sky130_fd_sc_hd")
    probe = _path([(EBUFN, 4)])
    assert gate_path.kit_library(own, probe) is None
    found = gate_path.kit_library(calibration, probe)
    assert found.name == "sky130_fd_sc_hd__tt_025C_1v80.lib" and found.is_file()
    with pytest.raises(gate_path.GatePathError, match="kit Liberty not found"):
        gate_path.kit_library(calibration, _path([(EBUFN, 4)], corner="tt_025C_9v99"))
    with pytest.raises(gate_path.GatePathError):
        gate_path.kit_library(SimpleNamespace(kit_cell=True, kit="nokit"), probe)


# ---- instances ------------------------------------------------------------------

def test_ties_hold_the_other_inputs_where_the_output_follows_a(by_name):
    assert gate_path.ties(by_name[EBUFN]) == {"TE_B": 0}
    assert gate_path.ties(by_name[NAND2]) == {"B": 1}
    assert gate_path.ties(by_name[BUF]) == {}


def test_every_net_carries_its_fanout(by_name):
    chain = _path([(BUF, 4)] + [(EBUFN, 4)] * 4)
    found = gate_path.instances(chain)
    assert len(found) == 5 + 3 * 4 + 4
    for net in ("net1", "net2", "net3", "net4", "out"):
        assert sum(source == net for _, _, source, _ in found) == 4
    assert found[0] == ("stage1", BUF, "in", "net1")
    assert sum(source == "in" for _, _, source, _ in found) == 1


def test_receiver_load_sits_on_every_load_cells_output_and_on_no_stage():
    chain = _path([(BUF, 1), (EBUFN, 3)])
    assert gate_path.receiver_loads(chain) == []
    loaded = replace(chain, receiver_load_ff=2.0)
    assert gate_path.receiver_loads(loaded) == ["cload2_1 open2_1 0 2e-15",
                                                "cload2_2 open2_2 0 2e-15",
                                                "cload2_3 open2_3 0 2e-15"]


def test_verilog_ties_and_spice_nodes(by_name):
    probe = _path([(BUF, 1), (EBUFN, 2)])
    text = gate_path.verilog(probe, by_name)
    assert f"  {EBUFN} stage2 (.A(net1), .TE_B(1'b0), .Z(out));" in text
    assert f"  {EBUFN} load2_1 (.A(out), .TE_B(1'b0), .Z(open2_1));" in text
    assert f"  {BUF} stage1 (.A(in), .X(net1));" in text
    lines = gate_path.spice_instances(probe, by_name)
    assert f"xstage2 net1 vgnd vgnd vnb vpb vpwr out {EBUFN}" in lines


@pytest.mark.parametrize("stages, receiver, rise_to", [
    ([(NAND2, 8)], NAND2, "fall"),
    ([(BUF, 1), (NAND2, 8)], NAND2, "fall"),
    ([(BUF, 4)] + [(EBUFN, 4)] * 4, EBUFN, "rise"),
    ([(NAND2, 1), (NAND2, 1)], NAND2, "rise"),
])
def test_output_edge_follows_the_stages(by_name, stages, receiver, rise_to):
    probe = _path(stages, receiver)
    assert gate_path.output_edge(probe, by_name, "rise") == rise_to
    assert gate_path.output_edge(probe, by_name, "fall") != rise_to


# ---- the gate ---------------------------------------------------------------------

@pytest.mark.parametrize("sta, passes", [(1.1999, True), (1.2001, False), (0.8001, True),
                                         (0.7999, False)])
def test_sta_delay_just_inside_and_just_past_the_gate_path_bound(sta, passes):
    assert gate_path.LIMIT == 0.20
    assert gate_path.compare(sta, 1.0)["pass"] is passes


@pytest.mark.parametrize("figures", [(0.0, 1.0), (1.0, -1.0)])
def test_non_positive_delay_fails(figures):
    with pytest.raises(gate_path.GatePathError):
        gate_path.compare(*figures)


def _output(vend_rise, vend_fall, tout=1.3e-9):
    return SimpleNamespace(values=[
        {"tin": 1e-9, "tout": tout, "vend": vend_rise},
        {"tin": 1e-9, "tout": tout, "vend": vend_fall}])


def _deck():
    return SimpleNamespace(points=[{"edge": "rise"}, {"edge": "fall"}])


@pytest.mark.parametrize("vend_rise, vend_fall, passes", [
    (1.8, 0.0, True), (1.783, 0.017, True), (1.781, 0.0, False), (1.8, 0.019, False)])
def test_output_must_end_within_one_percent_of_its_rail(by_name, calibration, vend_rise,
                                                        vend_fall, passes):
    probe = _path([(EBUFN, 4)])
    corner = calibration.corners[0]
    if passes:
        found = gate_path.spice_delays(probe, by_name, corner, _deck(),
                                       _output(vend_rise, vend_fall))
        assert found["rise"] == pytest.approx(0.3)
    else:
        with pytest.raises(gate_path.GatePathError, match="ends at"):
            gate_path.spice_delays(probe, by_name, corner, _deck(), _output(vend_rise, vend_fall))


def test_output_crossing_before_the_input_fails(by_name, calibration):
    with pytest.raises(gate_path.GatePathError, match="crosses before"):
        gate_path.spice_delays(_path([(EBUFN, 4)]), by_name, calibration.corners[0], _deck(),
                               _output(1.8, 0.0, tout=0.9e-9))


# ---- OpenSTA run and report reading ---------------------------------------------------

@pytest.fixture(scope="module")
def timed(tmp_path_factory, by_name):
    if shutil.which("sta") is None:
        pytest.fail("sta (OpenSTA) is not on PATH")
    folder = tmp_path_factory.mktemp("gate_path")
    probe = _path([(BUF, 1), (EBUFN, 4)])
    delays = gate_path.time_path(probe, by_name, LIBRARY, folder)
    return {"path": probe, "delays": delays,
            "log": (folder / "time_gate_path.log").read_text()}


def test_sta_times_both_edges(timed):
    assert set(timed["delays"]) == {"rise", "fall"}
    assert all(0.05 < delay < 1.0 for delay in timed["delays"].values())


def _read(timed, by_name, text):
    return gate_path.read_report(text, timed["path"], by_name)


def test_untouched_log_reads(timed, by_name):
    assert _read(timed, by_name, timed["log"]) == timed["delays"]


@pytest.mark.parametrize("old, new, message", [
    ("prelay: fall\n", "", "no fall section"),
    ("data arrival time", "data arival time", "cannot read"),
    ("stage2/Z", "stage3/Z", "runs through"),
    ("prelay: checks\n", "prelay: checks\nWarning: a max_slew violation\n", "OpenSTA printed"),
])
def test_garbled_log_fails(timed, by_name, old, new, message):
    assert old in timed["log"]
    with pytest.raises((gate_path.GatePathError, gate_path.path.PathError), match=message):
        _read(timed, by_name, timed["log"].replace(old, new, 1))


def test_log_with_a_swapped_output_edge_fails(timed, by_name):
    lines = timed["log"].splitlines(keepends=True)
    index = max(k for k, line in enumerate(lines) if "^ out (out)" in line)
    lines[index] = lines[index].replace("^ out", "v out")
    with pytest.raises(gate_path.GatePathError, match="output edge"):
        _read(timed, by_name, "".join(lines))


# ---- figures and report -------------------------------------------------------

def _row(name, edge, error=0.01, library="calibration", kit_error=None):
    return {"path": name, "library": library, "corner": "tt_025C_1v80", "slew_ns": 0.05,
            "stages": [[EBUFN, 4]], "receiver": EBUFN, "receiver_load_ff": 0.0, "edge": edge,
            "output_edge": edge,
            "sta_ns": 0.1 * (1 + error), "spice_ns": 0.1, "error": error,
            "pass": abs(error) <= gate_path.LIMIT,
            "kit_sta_ns": None if kit_error is None else 0.1 * (1 + kit_error),
            "kit_error": kit_error}


def _figures(rows):
    return {"limit": gate_path.LIMIT, "file": "sta/gate_paths.yaml", "ngspice": "ngspice-45",
            "sta": "OpenSTA 3.1.0", "rows": rows}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_report_names_the_worst_path_in_both_orders(tmp_path, order):
    rows = [_row("small", "rise", 0.02), _row("small", "fall", -0.11),
            _row("large", "rise", -0.21), _row("large", "fall", 0.05)]
    pairs = [rows[:2], rows[2:]]
    file = tmp_path / "gate_paths.json"
    file.write_text(json.dumps(_figures(pairs[order[0]] + pairs[order[1]])))
    text = "\n".join(gate_path.report_lines(gate_path.read_figures(file)))
    assert ("3 of 4 paths and edges lie within the limit (2 within 10%), the furthest at "
            "-21.00%") in text
    assert "(missed)" in text


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_report_names_the_kit_librarys_worst_row_in_both_orders(tmp_path, order):
    rows = [_row("near", "rise", 0.02, kit_error=0.05), _row("near", "fall", 0.03, kit_error=-0.09),
            _row("far", "rise", 0.01, kit_error=-0.23), _row("far", "fall", 0.04, kit_error=0.19),
            _row("own", "rise", 0.30, library="prelay_hv"),
            _row("own", "fall", 0.30, library="prelay_hv"),
            _row("far", "rise", 0.01, library="calibration_extracted", kit_error=0.11),
            _row("far", "fall", 0.01, library="calibration_extracted", kit_error=0.08)]
    pairs = [rows[:2], rows[2:4]]
    file = tmp_path / "gate_paths.json"
    file.write_text(json.dumps(_figures(pairs[order[0]] + pairs[order[1]] + rows[4:])))
    data = gate_path.read_figures(file)
    assert gate_path.kit_worst(data["rows"])["kit_error"] == -0.23
    text = "\n".join(gate_path.report_lines(data))
    assert ("It is a reference, not gated: on the 4 rows of calibration it lies within 20% on 3 "
            "and within 10% on 2, the furthest at -23.00% (tt_025C_1v80 far, input rise); on the "
            "2 rows of calibration_extracted it lies within 20% on 2 and within 10% on 1, the "
            "furthest at +11.00% (tt_025C_1v80 far, input rise).") in text
    assert "| +30.00% (missed) |  |" in text and "| +19.00% |" in text


def test_report_of_own_cells_alone_says_the_kit_library_was_not_timed(tmp_path):
    file = tmp_path / "gate_paths.json"
    file.write_text(json.dumps(_figures([_row("own", edge, library="prelay_hv")
                                         for edge in ("rise", "fall")])))
    text = "\n".join(gate_path.report_lines(gate_path.read_figures(file)))
    assert "No row is of kit cells, so the kit's shipped Liberty was not timed." in text


def test_kit_worst_without_a_kit_row_fails():
    with pytest.raises(gate_path.GatePathError, match="kit's library"):
        gate_path.kit_worst([_row("own", "rise", library="prelay_hv")])


@pytest.mark.parametrize("content, message", [
    (None, "make check-paths writes it"),
    ("{", "make check-paths writes it"),
    (json.dumps({"limit": 0.1}), "no file"),
    (json.dumps(_figures([_row("a", "rise")])), "no row for the input fall"),
    (json.dumps(_figures([{key: value for key, value in _row("a", edge).items()
                           if key != "kit_error"} for edge in ("rise", "fall")])),
     "has no kit_error"),
    (json.dumps(_figures([])), "no gate paths"),
])
def test_missing_or_garbled_figures_fail(tmp_path, content, message):
    file = tmp_path / "gate_paths.json"
    if content is not None:
        file.write_text(content)
    with pytest.raises(gate_path.GatePathError, match=message):
        gate_path.read_figures(file)
