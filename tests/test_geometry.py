# ------------------------------------------------------------------
# test_geometry.py  diffusion rule against hand values and extractions
# ------------------------------------------------------------------
from pathlib import Path

import pytest
import yaml

from prelay import cells, geometry, netlist

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "tests" / "fixtures" / "extracted"
UNIT = {"wn_um": 0.65, "wp_um": 1.0, "l_um": 0.15}


def read_cell(tmp_path, record, library="prelay", corner=("tt_025C_1v80", 1.8)):
    path = tmp_path / f"{record['name']}.yaml"
    path.write_text(yaml.safe_dump({
        "kit": "sky130_fd_sc_hd", "kit_cell": False,
        "corners": {library: [{"name": corner[0], "process": "tt", "vdd": corner[1],
                               "temp": 25}]},
        "cells": [record]}))
    return cells.read(path).cells[0]


def rows(cell):
    return [(d.drain, d.gate, d.source, d.width, d.ad, d.pd, d.as_, d.ps)
            for d in netlist.devices(cell)]


# ---- rule by hand -------------------------------------------------------

def test_one_finger_stage_beside_four_narrower_fingers(tmp_path):
    # Stage 2 of 3.2: nfet 2.08 um in four fingers of 0.52 um, pfet 3.2 um in
    # four of 0.8 um. Stage 1 turns its output to the strip end and shares the
    # supply with stage 2. End 0.26 um: a = 0.26 w, p = 0.52 + 2 w. Shared
    # 0.27 um: a = 0.135 w, p = 0.27 + w.
    cell = read_cell(tmp_path, {
        "name": "prelay_buf_hvt_3", "kind": "buf", "flavour": "hvt", "unit": UNIT,
        "stages": {"rule": "geometric", "first": 1, "ratio": 3.2, "count": 2},
        "finger_um": {"nfet": 0.65, "pfet": 1.0}})
    nfet_shared, pfet_shared = (0.0702, 0.79), (0.108, 1.07)
    assert rows(cell) == [
        ("n1", "A", "VGND", 0.65, 0.169, 1.82, 0.08775, 0.92),
        ("n1", "A", "VPWR", 1.0, 0.26, 2.52, 0.135, 1.27),
        *[("X", "n1", "VGND", 0.52, *nfet_shared, *nfet_shared)] * 3,
        ("X", "n1", "VGND", 0.52, *nfet_shared, 0.1352, 1.56),
        *[("X", "n1", "VPWR", 0.8, *pfet_shared, *pfet_shared)] * 3,
        ("X", "n1", "VPWR", 0.8, *pfet_shared, 0.208, 2.12)]


def test_single_finger_nand2_shares_output_and_stack_node(tmp_path):
    # Both pfets share the output diffusion and the nfets share n1; the
    # output takes one end diffusion, on the nfet A.
    cell = read_cell(tmp_path, {"name": "prelay_nand2_hvt_1", "kind": "nand2",
                                "flavour": "hvt", "unit": UNIT, "size": 1})
    assert rows(cell) == [
        ("Y", "A", "VPWR", 1.0, 0.135, 1.27, 0.26, 2.52),
        ("Y", "B", "VPWR", 1.0, 0.135, 1.27, 0.26, 2.52),
        ("Y", "A", "n1", 0.65, 0.169, 1.82, 0.08775, 0.92),
        ("n1", "B", "VGND", 0.65, 0.08775, 0.92, 0.169, 1.82)]


def test_thick_oxide_lengths(tmp_path):
    # End 0.265 um and shared 0.28 um for the hv flavour.
    cell = read_cell(tmp_path, {
        "name": "prelay_buf_hv_2", "kind": "buf", "flavour": "hv",
        "unit": {"wn_um": 0.75, "wp_um": 1.5, "l_um": 0.5},
        "stages": {"rule": "geometric", "first": 1, "ratio": 2, "count": 2}},
        library="prelay_hv", corner=("tt_025C_3v30", 3.3))
    found = rows(cell)
    assert found[0] == ("n1", "A", "VGND", 0.75, 0.19875, 2.03, 0.105, 1.03)
    assert found[2] == ("X", "n1", "VGND", 1.5, 0.3975, 3.53, 0.21, 1.78)


def test_odd_strip_that_shares_nothing_ends_in_two_end_diffusions(tmp_path):
    # Stage 2 of a 1-2.72-7.39 chain ends on n2, which stage 3 lacks, so
    # stage 3 starts a new strip on its supply.
    cell = read_cell(tmp_path, {
        "name": "prelay_rpt_std_7", "kind": "rpt", "flavour": "std", "unit": UNIT,
        "stages": {"rule": "geometric", "first": 1, "count": 3}})
    nfets = [row for row in rows(cell) if row[2] == "VGND"]
    assert nfets[1][:2] == ("n2", "n1") and nfets[1][4:6] == (0.4589, 4.05)
    assert nfets[2][6:] == (0.416, 3.72) and nfets[4][4:6] == (0.416, 3.72)


# ---- comparison reader and limits ---------------------------------------

DEVICE = ("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 "
          "w=0.65 l=0.15\n")


def extracted(tmp_path, lines):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A VGND VNB VPB VPWR Y\n" + "".join(lines) + ".ends\n")
    return path


def test_device_line_lacking_ad_is_refused(tmp_path):
    path = extracted(tmp_path, [DEVICE.replace("ad=0.169 ", "")])
    with pytest.raises(geometry.GeometryError, match="device X0 lacks ad"):
        geometry.read(path)


@pytest.mark.parametrize("lines, words", [
    ([DEVICE.replace("ps=1.82", "ps=1.8u2")], "cannot read 'ps=1.8u2'"),
    ([], "no MOS device lines"),
])
def test_garbled_or_empty_netlist_is_refused(tmp_path, lines, words):
    with pytest.raises(geometry.GeometryError, match=words):
        geometry.read(extracted(tmp_path, lines))


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(geometry.GeometryError, match="missing.spice"):
        geometry.read(tmp_path / "missing.spice")


def test_continuation_lines_are_joined(tmp_path):
    path = extracted(tmp_path, [DEVICE.replace(" w=0.65", "\n+ w=0.65")])
    assert geometry.read(path)[0].width == 0.65


def devices_with(ad):
    return [geometry.Placed("X0", "nfet", "Y", "A", "VGND", 0.65, ad, 0.169, 1.82, 1.82)]


@pytest.mark.parametrize("own_ad, differs", [
    (0.169 * 1.049, False), (0.169 * 1.051, True), (0.169 * 0.951, False),
    (0.169 * 0.949, True)])
def test_limit_is_five_percent_either_side(own_ad, differs):
    found = geometry.compare("cell", devices_with(0.169), devices_with(own_ad))
    assert [(d.device, d.net, d.figure) for d in found] == ([("X0", "Y", "area")] if differs
                                                             else [])


def test_fingers_pair_by_geometry_in_either_line_order():
    end = geometry.Placed("X0", "nfet", "Y", "A", "VGND", 0.65, 0.169, 0.169, 1.82, 1.82)
    shared = geometry.Placed("X1", "nfet", "VGND", "A", "Y", 0.65, 0.08775, 0.08775, 0.92,
                             0.92)
    for kit in ([end, shared], [shared, end]):
        for own in ([end, shared], [shared, end]):
            assert geometry.compare("cell", kit, own) == []


def test_unmatched_device_count_is_refused():
    with pytest.raises(geometry.GeometryError, match="1 kit and 0 own devices"):
        geometry.compare("cell", devices_with(0.169), [])


# ---- extracted calibration cells ----------------------------------------

# Twins in the hvt flavour with the kit's fingers, and the kit's net names
# for the own internal node.
TWINS = {
    "sky130_fd_sc_hd__inv_1": (
        {"name": "prelay_rpt_hvt_1", "kind": "rpt", "flavour": "hvt", "unit": UNIT,
         "stages": {"rule": "geometric", "first": 1, "count": 1}}, {}),
    "sky130_fd_sc_hd__clkinv_4": (
        {"name": "prelay_rpt_hvt_4", "kind": "rpt", "flavour": "hvt",
         "unit": {"wn_um": 0.42, "wp_um": 1.5, "l_um": 0.15},
         "stages": {"rule": "geometric", "first": 4, "count": 1},
         "finger_um": {"nfet": 0.42, "pfet": 1.0}}, {}),
    "sky130_fd_sc_hd__buf_8": (
        {"name": "prelay_buf_hvt_8", "kind": "buf", "flavour": "hvt", "unit": UNIT,
         "stages": {"rule": "geometric", "first": 3, "ratio": 2.6666666667, "count": 2},
         "finger_um": {"nfet": 0.65, "pfet": 1.0}}, {"a_27_47": "n1"}),
    "sky130_fd_sc_hd__nand2_2": (
        {"name": "prelay_nand2_hvt_2", "kind": "nand2", "flavour": "hvt", "unit": UNIT,
         "size": 2, "finger_um": 1.0}, {"a_27_47": "n1"}),
}
NOT_DESCRIBED = {
    "sky130_fd_sc_hd__ebufn_2": "a three-state driver with an enable inverter, which no "
                                "cell kind of the cell list describes",
}

# Devices that the extraction draws with other diffusion lengths than the
# rule: clkinv_4 ends its strips 0.395 um (X1) and 0.33 um (X7) from the
# nfet gates and 0.345 um (X4) and 0.305 um (X6) from the pfet gates.
MISSES = {
    ("sky130_fd_sc_hd__clkinv_4", "X1", "VGND", "area"),
    ("sky130_fd_sc_hd__clkinv_4", "X1", "VGND", "perimeter"),
    ("sky130_fd_sc_hd__clkinv_4", "X7", "VGND", "area"),
    ("sky130_fd_sc_hd__clkinv_4", "X7", "VGND", "perimeter"),
    ("sky130_fd_sc_hd__clkinv_4", "X4", "VPWR", "area"),
    ("sky130_fd_sc_hd__clkinv_4", "X4", "VPWR", "perimeter"),
    ("sky130_fd_sc_hd__clkinv_4", "X6", "VPWR", "area"),
}


def test_every_calibration_cell_is_compared_or_named():
    listed = yaml.safe_load((ROOT / "cells" / "calibration.yaml").read_text())["cells"]
    assert {record["name"] for record in listed} == set(TWINS) | set(NOT_DESCRIBED)
    assert {path.stem for path in EXTRACTED.glob("*.spice")} == set(TWINS) | set(NOT_DESCRIBED)


def test_rule_against_extracted_kit_cells(tmp_path):
    differences = []
    for kit_cell, (record, nets) in TWINS.items():
        cell = read_cell(tmp_path, record)
        own_path = tmp_path / f"{cell.name}.sp"
        own_path.write_text(netlist.text(cell, "test"))
        kit = geometry.read(EXTRACTED / f"{kit_cell}.spice", nets)
        differences += geometry.compare(kit_cell, kit, geometry.read(own_path))
    for difference in differences:
        print(f"{difference.cell} {difference.device} {difference.net} {difference.figure}: "
              f"kit {difference.kit:g}, rule {difference.own:g} ({difference.error:+.1%})")
    assert {(d.cell, d.device, d.net, d.figure) for d in differences} == MISSES
