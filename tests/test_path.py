# ------------------------------------------------------------------
# test_path.py  repeated line writers, STA reading and the path gate
# ------------------------------------------------------------------
import json
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from prelay import cells, path, wire

ROOT = Path(__file__).resolve().parent.parent
MET3 = wire.read(ROOT / "wires" / "sky130_met3.yaml")
PAPER = wire.read(ROOT / "wires" / "paper.yaml")
LIBRARY = ROOT / "liberty" / "prelay__tt_025C_1v80.lib"

# Typed from setRC.tcl of the sky130hd platform and from the paper's
# section 4, not read through the unit reader: ohm and fF per mm.
MET3_OHM, MET3_FF = 156.7, 214.962
PAPER_OHM, PAPER_FF = 1.59, 160.0


@pytest.fixture(scope="module")
def cell_list():
    return cells.read(ROOT / "cells" / "ci.yaml")


def _cell(cell_list, name):
    return next(cell for cell in cell_list.cells if cell.name == name)


def _line(**changes):
    line = path.Line("wires/sky130_met3.yaml", 1.0, 1, "prelay_rpt_std_7", "prelay",
                     "tt_025C_1v80")
    return replace(line, **changes)


# ---- SPEF and SPICE writers ---------------------------------------------

def _spef_values(text):
    """Total, node capacitances (fF) and resistances (ohm) of every D_NET."""
    nets, current, section = [], None, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "*D_NET":
            current = {"total": float(words[2]), "caps": [], "res": []}
            nets.append(current)
        elif words[0] in ("*CONN", "*CAP", "*RES", "*END"):
            section = words[0]
        elif current is not None and section == "*CAP":
            current["caps"].append(float(words[2]))
        elif current is not None and section == "*RES":
            current["res"].append(float(words[3]))
    return nets


def test_spef_header_gives_the_units_of_its_values(cell_list):
    text = path.spef(_line(), MET3, _cell(cell_list, "prelay_rpt_std_7"))
    assert "*T_UNIT 1 NS" in text and "*C_UNIT 1 FF" in text and "*R_UNIT 1 OHM" in text
    assert "*NAME_MAP" in text


@pytest.mark.parametrize("sections, resistors, caps", [
    (1, [156.7], [107.481, 107.481]),
    (10, [15.67] * 10, [10.7481] + [21.4962] * 9 + [10.7481]),
])
def test_spef_segment_against_hand_values(cell_list, sections, resistors, caps):
    """A 1 mm met3 segment: 156.7 ohm and 214.962 fF, split by hand into
    pi sections with half a section's capacitance at either end."""
    (net,) = _spef_values(path.spef(_line(), MET3, _cell(cell_list, "prelay_rpt_std_7"),
                                    sections=sections))
    assert net["total"] == pytest.approx(214.962, rel=1e-6)
    assert net["res"] == pytest.approx(resistors, rel=1e-6)
    assert net["caps"] == pytest.approx(caps, rel=1e-5)


@pytest.mark.parametrize("sections, resistors, caps", [
    (1, [156.7], [1.07481e-13, 1.07481e-13]),
    (10, [15.67] * 10, [1.07481e-14] + [2.14962e-14] * 9 + [1.07481e-14]),
])
def test_spice_segment_against_hand_values(sections, resistors, caps):
    lines = path.spice_sections("s", "a", "b", MET3, 1.0, sections)
    found_r = [float(line.split()[3]) for line in lines if line.startswith("r")]
    found_c = [float(line.split()[3]) for line in lines if line.startswith("c")]
    assert found_r == pytest.approx(resistors, rel=1e-6)
    assert found_c == pytest.approx(caps, rel=1e-5)
    assert lines[0].split()[1] == "a" and lines[sections - 1].split()[2] == "b"


@pytest.mark.parametrize("found, ohm_per_mm, ff_per_mm, segments, length", [
    (MET3, MET3_OHM, MET3_FF, 5, 5.0), (PAPER, PAPER_OHM, PAPER_FF, 3, 5.0)])
def test_spef_totals_equal_the_wire_values_times_length(cell_list, found, ohm_per_mm,
                                                        ff_per_mm, segments, length):
    line = _line(length_mm=length, segments=segments)
    nets = _spef_values(path.spef(line, found, _cell(cell_list, "prelay_rpt_std_7")))
    assert len(nets) == segments
    assert sum(sum(net["res"]) for net in nets) == pytest.approx(ohm_per_mm * length,
                                                                   rel=1e-3)
    assert sum(sum(net["caps"]) for net in nets) == pytest.approx(ff_per_mm * length,
                                                                    rel=1e-3)
    assert sum(net["total"] for net in nets) == pytest.approx(ff_per_mm * length, rel=1e-3)


def test_written_sections_give_the_distributed_rc_delay(tmp_path):
    """One 1 mm met3 segment driven by an ideal step into 100 fF: the 50 %
    delay of a distributed RC line with a lumped load is 0.38 R C + 0.69 R
    C_load (156.7 ohm, 214.962 fF: 12.80 + 10.81 ps)."""
    load = 100e-15
    deck = ["* met3 segment step delay", "vstep a 0 pwl(0 0 10p 0 10.001p 1)",
            *path.spice_sections("s", "a", "b", MET3, 1.0), f"cload b 0 {load:g}",
            ".control", "tran 0.01p 300p", "meas tran tin when v(a)=0.5 rise=1",
            "meas tran tout when v(b)=0.5 rise=1", 'echo "delay = $&tout $&tin"', "quit",
            ".endc", ".end"]
    (tmp_path / "step.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "step.sp"], capture_output=True, text=True,
                          cwd=tmp_path)
    match = re.search(r"^delay = (\S+) (\S+)$", done.stdout, re.M)
    assert match, done.stdout + done.stderr
    found = float(match.group(1)) - float(match.group(2))
    resistance, capacitance = MET3_OHM, MET3_FF * 1e-15
    figure = 0.38 * resistance * capacitance + 0.69 * resistance * load
    assert found == pytest.approx(figure, rel=0.10)


@pytest.mark.parametrize("length, segments", [(0.0, 1), (-1.0, 1), (1.0, 0)])
def test_length_not_positive_or_no_segment_fails(cell_list, length, segments):
    with pytest.raises(path.PathError, match="length must be positive|at least one segment"):
        path.spef(_line(length_mm=length, segments=segments), MET3,
                  _cell(cell_list, "prelay_rpt_std_7"))


def test_verilog_names_every_instance_and_the_spef_nets(cell_list):
    line = _line(length_mm=5.0, segments=5)
    cell = _cell(cell_list, "prelay_rpt_std_7")
    text = path.verilog(line, cell)
    assert len(re.findall(r"^  prelay_rpt_std_7 ", text, re.M)) == 7
    names = re.findall(r"^\*\d+ (\S+)$", path.spef(line, MET3, cell), re.M)
    assert all(f"({name})" in text or f" {name} (" in text for name in names)


# ---- load limit -----------------------------------------------------------

def test_repeater_past_its_max_capacitance_is_refused_naming_cell_and_segment():
    line = _line(length_mm=5.0, segments=3)
    with pytest.raises(path.PathError, match=r"the driver \(prelay_rpt_std_7\) drives segment 1 "
                       r"of 3 .* past its max_capacitance of 0\.2690 pF"):
        path.check_loads(line, 0.2670, 0.0021, 0.2690)


def test_load_at_the_max_capacitance_passes():
    line = _line(length_mm=5.0, segments=3)
    assert path.check_loads(line, 0.2670, 0.0021, 0.2691) == pytest.approx(0.2691)


def test_pin_limits_read_the_committed_library():
    capacitance, limit = path.pin_limits(LIBRARY, "prelay_rpt_std_7")
    assert capacitance == pytest.approx(0.0020847382) and limit == pytest.approx(1.347)


def test_pin_limits_of_a_missing_cell_fail():
    with pytest.raises(path.PathError, match="0 cells named nokit_cell"):
        path.pin_limits(LIBRARY, "nokit_cell")


# ---- edges ----------------------------------------------------------------

@pytest.mark.parametrize("segments, rise_to", [(3, "rise"), (2, "fall"), (5, "rise")])
def test_output_edge_follows_the_inverting_cells(cell_list, segments, rise_to):
    cell = _cell(cell_list, "prelay_rpt_std_7")
    line = _line(segments=segments)
    assert path.output_edge(cell, line, "rise") == rise_to
    assert path.output_edge(cell, line, "fall") != rise_to


def _deck_output(line, vend_rise, vend_fall, tout=1.3e-9):
    deck = SimpleNamespace(points=[{"path": line.name, "edge": "rise"},
                                   {"path": line.name, "edge": "fall"}])
    output = SimpleNamespace(values=[{"tin": 0.2e-9, "tout": tout, "vend": vend_rise},
                                     {"tin": 0.2e-9, "tout": tout, "vend": vend_fall}])
    return deck, output


@pytest.mark.parametrize("vend_rise, vend_fall, passes", [
    (1.8 - 0.0179, 0.0179, True), (1.8 - 0.0181, 0.0, False), (1.8, 0.0181, False)])
def test_output_must_end_within_one_percent_of_its_rail(cell_list, vend_rise, vend_fall,
                                                        passes):
    cell = _cell(cell_list, "prelay_rpt_std_7")
    line = _line(segments=3)
    corner = SimpleNamespace(vdd=1.8)
    deck, output = _deck_output(line, vend_rise, vend_fall)
    if passes:
        delays = path.spice_delays(line, cell, corner, deck, output)
        assert delays == pytest.approx({"rise": 1.1, "fall": 1.1})
    else:
        with pytest.raises(path.PathError, match="not within 1% of"):
            path.spice_delays(line, cell, corner, deck, output)


def test_output_crossing_before_the_input_fails(cell_list):
    cell = _cell(cell_list, "prelay_rpt_std_7")
    line = _line(segments=3)
    deck, output = _deck_output(line, 1.8, 0.0, tout=0.1e-9)
    with pytest.raises(path.PathError, match="crosses before the input"):
        path.spice_delays(line, cell, SimpleNamespace(vdd=1.8), deck, output)


# ---- comparison -------------------------------------------------------------

@pytest.mark.parametrize("sta, passes", [(1.0999, True), (1.1001, False), (0.9001, True),
                                         (0.8999, False)])
def test_sta_delay_just_inside_and_just_past_ten_percent(sta, passes):
    assert path.compare(sta, 1.0, sta)["pass"] is passes


@pytest.mark.parametrize("sdf, passes", [(1.0009, True), (1.0011, False), (0.9991, True),
                                         (0.9989, False)])
def test_sdf_path_just_inside_and_just_past_one_ps(sdf, passes):
    assert path.compare(1.0, 1.0, sdf)["pass"] is passes


@pytest.mark.parametrize("figures", [(0.0, 1.0, 1.0), (1.0, -1.0, 1.0), (1.0, 1.0, 0.0)])
def test_non_positive_delay_fails(figures):
    with pytest.raises(path.PathError, match="must be positive"):
        path.compare(*figures)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_the_largest_error_in_both_orders(order):
    rows = [{"name": "slow", "error": 0.04}, {"name": "fast", "error": -0.06}]
    assert path.worst([rows[index] for index in order])["name"] == "fast"


# ---- OpenSTA run and report reading ---------------------------------------

@pytest.fixture(scope="module")
def timed(tmp_path_factory, cell_list):
    if shutil.which("sta") is None:
        pytest.fail("sta (OpenSTA) is not on PATH")
    folder = tmp_path_factory.mktemp("line")
    line = path.Line("wires/paper.yaml", 5.0, 3, "prelay_rpt_std_7", "prelay",
                     "tt_025C_1v80")
    cell = _cell(cell_list, "prelay_rpt_std_7")
    paths, annotated = path.time_line(line, cell, LIBRARY, PAPER, folder)
    assert (folder / "line.sdf").is_file()
    return {"line": line, "cell": cell, "folder": folder, "paths": paths,
            "annotated": annotated, "log": (folder / "time_path.log").read_text()}


def test_sta_times_both_edges_and_the_sdf_path_agrees(timed):
    for edge in path.EDGES:
        found, annotated = timed["paths"][edge], timed["annotated"][edge]
        assert found["arrival"] > 0.5
        assert found["cell"] + found["wire"] == pytest.approx(found["arrival"], abs=1e-3)
        assert abs(annotated["arrival"] - found["arrival"]) <= path.SDF_LIMIT


def _read(timed, text):
    return path.read_report(text, timed["line"], timed["cell"], "test log")


def test_untouched_log_reads(timed):
    paths, annotated = _read(timed, timed["log"])
    assert paths["rise"]["arrival"] == timed["paths"]["rise"]["arrival"]
    assert annotated["fall"]["arrival"] == timed["annotated"]["fall"]["arrival"]


def test_log_with_an_unannotated_arc_fails(timed):
    text = re.sub(r"(internal net arcs\s+)(\d+)(\s+)(\d+)(\s+)0", r"\g<1>\2\g<3>3\g<5>1",
                  timed["log"], count=1)
    assert text != timed["log"]
    with pytest.raises(path.PathError, match="1 of 4 internal net arcs not annotated"):
        _read(timed, text)


def test_log_with_too_few_cell_arcs_fails(timed):
    text = re.sub(r"cell arcs\s+5\s+5\s+0", "cell arcs 4 4 0", timed["log"], count=1)
    assert text != timed["log"]
    with pytest.raises(path.PathError, match="4 cell arcs, the line has 5"):
        _read(timed, text)


def test_log_without_a_path_section_fails(timed):
    text = timed["log"]
    cut = text[:text.index("prelay: sdf_fall")] + text[text.index("prelay: end"):]
    with pytest.raises(path.PathError, match="no sdf_fall section"):
        _read(timed, cut)


def test_log_with_a_warning_line_fails(timed):
    text = timed["log"] + "Warning: line.spef line 40, net segment9 not found.\n"
    with pytest.raises(path.PathError, match="OpenSTA printed 'Warning"):
        _read(timed, text)


@pytest.mark.parametrize("old, new, message", [
    ("data arrival time", "data arrival time\nslack (odd)", "cannot read 'slack \\(odd\\)'"),
    ("prelay: annotated", "max capacitance\nrepeater1/Y 0.27 1.35 -1.08 (VIOLATED)\n"
     "prelay: annotated", "lists violators"),
    ("repeater2/A", "repeater3/A", "not the line's instances"),
])
def test_garbled_log_fails(timed, old, new, message):
    text = timed["log"].replace(old, new, 1)
    assert text != timed["log"]
    with pytest.raises(path.PathError, match=message):
        _read(timed, text)


def test_log_with_a_swapped_output_edge_fails(timed):
    text = timed["log"]
    start = text.index("prelay: rise")
    end = text.index("prelay: fall")
    section = text[start:end].replace("^ out (out)", "v out (out)")
    with pytest.raises(path.PathError, match="output edge is fall"):
        _read(timed, text[:start] + section + text[end:])


# ---- figures file -----------------------------------------------------------

def _row(name, edge, error=0.01):
    return {"path": name, "wire": "paper", "cell": "prelay_rpt_std_7", "library": "prelay",
            "corner": "tt_025C_1v80", "length_mm": 5.0, "segments": 3, "edge": edge,
            "output_edge": edge, "sta_ns": 1.0, "cell_ns": 0.99, "wire_ns": 0.01,
            "sdf_ns": 1.0, "spice_ns": 1.0 / (1 + error), "error": error,
            "sdf_difference": 0.0, "pass": True}


def _figures(rows):
    return {"slew_ns": 0.1, "sections": 10, "limit": 0.1, "sdf_limit_ns": 0.001,
            "inputs": {"line.lib": "0" * 64}, "ngspice": "ngspice-45", "sta": "OpenSTA 3.1.0",
            "rows": rows}


def test_report_from_figures_names_the_worst_path(tmp_path):
    figures = tmp_path / "paths.json"
    figures.write_text(json.dumps(_figures([_row("a", "rise", 0.02), _row("a", "fall", -0.03)])))
    path.write_report(figures, tmp_path / "timed_paths.md")
    text = (tmp_path / "timed_paths.md").read_text()
    assert "2 of 2 paths and edges" in text and "-3.00% (a, input fall)" in text


@pytest.mark.parametrize("content, message", [
    (None, "make check-paths writes it"),
    ("{not json", "make check-paths writes it"),
    (json.dumps(_figures([_row("a", "rise")])), "a has no row for the input fall"),
    (json.dumps({"rows": []}), "no slew_ns"),
    (json.dumps(_figures([])), "no timed paths"),
])
def test_missing_or_garbled_figures_fail(tmp_path, content, message):
    figures = tmp_path / "paths.json"
    if content is not None:
        figures.write_text(content)
    with pytest.raises(path.PathError, match=message):
        path.write_report(figures, tmp_path / "timed_paths.md")


def test_every_planned_line_is_listed():
    names = {(Path(line.wire).stem, line.cell, line.corner) for line in path.LINES}
    for corner in ("tt_025C_1v80", "tt_025C_1v20"):
        for cell in ("prelay_rpt_std_7", "prelay_rpt_lvt_8", "prelay_rpt_hvt_7"):
            assert ("paper", cell, corner) in names and ("sky130_met3", cell, corner) in names
    assert ("paper", "prelay_rpt_hv_7", "tt_025C_3v30") in names
    assert ("paper", "prelay_rpt_hv_7", "tt_025C_1v80") in names
    segments = {Path(line.wire).stem: line.segment_mm for line in path.LINES}
    assert segments == pytest.approx({"paper": 5 / 3, "sky130_met3": 1.0})

