# ------------------------------------------------------------------
# test_netlist.py  own-cell subcircuits and area estimate
# ------------------------------------------------------------------
import re

import pytest
import yaml

from prelay import cells, kit, netlist

UNIT = {"wn_um": 0.65, "wp_um": 1.0, "l_um": 0.15}
RECORDS = [
    {"name": "prelay_rpt_std_7", "kind": "rpt", "flavour": "std", "unit": UNIT,
     "stages": {"rule": "geometric", "first": 1, "count": 3}},
    {"name": "prelay_buf_hvt_4", "kind": "buf", "flavour": "hvt", "unit": UNIT,
     "stages": {"rule": "geometric", "first": 1, "ratio": 4, "count": 2}},
    {"name": "prelay_nand2_lvt_2", "kind": "nand2", "flavour": "lvt",
     "unit": dict(UNIT, l_um=0.35), "size": 2, "finger_um": 1.5},
]


def read_cells(tmp_path, library, corner, records):
    """Own cells of a list with one corner of the form (name, vdd)."""
    path = tmp_path / "own.yaml"
    path.write_text(yaml.safe_dump({
        "kit": "sky130_fd_sc_hd", "kit_cell": False,
        "corners": {library: [{"name": corner[0], "process": "tt", "vdd": corner[1],
                               "temp": 25}]},
        "cells": records}))
    return cells.read(path).cells


@pytest.fixture
def own_cells(tmp_path):
    return read_cells(tmp_path, "prelay", ("tt_025C_1v80", 1.8), RECORDS)


def subckt(text):
    return re.search(r"^\.subckt (\S+) (.*)$", text, re.M).group(2).split()


def test_ports_in_kit_order(own_cells):
    assert [subckt(netlist.text(cell, "test")) for cell in own_cells] == [
        ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
        ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
        ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]]


def test_no_multiplier_and_widths_on_grid(own_cells):
    for cell in own_cells:
        text = netlist.text(cell, "test")
        assert not re.search(r"\bm\s*=", text, re.I)
        widths = [float(w) for w in re.findall(r"\bw=(\S+)", text)]
        assert widths and all(round(w * 1000) % 5 == 0 and abs(w * 1000 - round(w * 1000)) < 1e-9
                              for w in widths)
        assert all(w <= max(cell.design.finger_um.values()) for w in widths)


def test_every_device_carries_geometry(own_cells):
    for cell in own_cells:
        lines = [line for line in netlist.text(cell, "test").splitlines()
                 if line.startswith("X")]
        assert len(lines) == len(netlist.devices(cell))
        for line in lines:
            values = dict(field.split("=") for field in line.split()[6:])
            assert list(values) == ["ad", "pd", "as", "ps", "w", "l"], line
            assert all(float(values[key]) > 0 for key in ("ad", "pd", "as", "ps")), line


def test_chain_stages_and_fingers(own_cells):
    lines = netlist.text(own_cells[0], "test").splitlines()
    devices = [line.split() for line in lines if line.startswith("X")]
    # stage 2 of 7.389: nfet 4.803 um in three fingers, pfet 7.389 um in four
    last = [d for d in devices if d[1] == "Y"]
    assert [d[10] for d in last if d[4] == "VNB"] == ["w=1.600"] * 3
    assert [d[10] for d in last if d[4] == "VPB"] == ["w=1.845"] * 4
    assert {d[2] for d in last} == {"n2"}
    assert [d[2] for d in devices if d[1] == "n1"] == ["A", "A"]


def test_nand2_stack_has_a_at_the_output(own_cells):
    devices = [d for d in netlist.devices(own_cells[2]) if d.bulk == "VNB"]
    assert [(d.drain, d.gate, d.source) for d in devices] == [
        ("Y", "A", "n1"), ("n1", "B", "VGND")]
    assert all(d.model == "sky130_fd_pr__nfet_01v8_lvt" and d.length == 0.35 for d in devices)
    # 2 x 1.0 um pfet above the 1.5 um finger width: two fingers each
    assert [d.width for d in netlist.devices(own_cells[2]) if d.bulk == "VPB"] == [1.0] * 4


def test_area_estimate_by_hand(own_cells):
    # gate columns: A 1, n1 ceil(1.765/0.65)=3, n2 ceil(4.8/0.65)=8; 12 + 1 columns
    assert netlist.area(own_cells[0]) == pytest.approx(13 * 0.46 * 2.72)
    # nand2 of size 2: two gates of 2 columns each, 5 columns; L = 0.35 um
    # widens the pitch by 0.2 um
    assert netlist.area(own_cells[2]) == pytest.approx(5 * 0.66 * 2.72)
    assert "0.66 um pitch" in netlist.area_note(own_cells[2])


def test_hv_area_estimate_by_hand(tmp_path):
    # nfet 0.75, 2.04 (2 fingers) and 5.535 um (3 fingers), pfet 1.5, 4.08 and
    # 11.07 um: columns 1, 3 and 8 at 0.75 and 1.5 um a column; 12 + 1 columns
    record = {"name": "prelay_rpt_hv_7", "kind": "rpt", "flavour": "hv",
              "unit": {"wn_um": 0.75, "wp_um": 1.5, "l_um": 0.5},
              "stages": {"rule": "geometric", "first": 1, "count": 3}}
    cell = read_cells(tmp_path, "prelay_hv", ("tt_025C_3v30", 3.3), [record])[0]
    assert netlist.area(cell) == pytest.approx(13 * 0.82 * 3.47)
    assert "0.82 um pitch, 3.47 um row" in netlist.area_note(cell)


KIT_DEVICE = re.compile(r"^X\S+ (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+)u l=(\S+)u", re.M)


def kit_devices(cell):
    text = kit.spice("sky130_fd_sc_hd").read_text()
    body = re.search(rf"^\.subckt {cell} .*?\n(.*?)^\.ends", text, re.M | re.S).group(1)
    return [netlist.Device(d, g, s, b, model, float(w) / 1e6, float(l) / 1e6)
            for d, g, s, b, model, w, l in KIT_DEVICE.findall(body)]


@pytest.mark.parametrize("name", ["inv_1", "inv_2", "inv_4", "inv_8", "clkinv_1", "clkinv_4",
                                  "clkinv_8", "buf_1", "buf_2", "buf_4", "buf_8", "nand2_1",
                                  "nand2_2", "nand2_4", "clkbuf_4", "clkbuf_8"])
def test_area_rule_against_kit_layouts(name):
    cell = f"sky130_fd_sc_hd__{name}"
    assert netlist.area_of(kit_devices(cell), "prelay") == pytest.approx(
        kit.lef_area("sky130_fd_sc_hd", cell), rel=1e-3)


@pytest.mark.parametrize("name, high", [("inv_16", 0.062), ("nand2_8", 0.062),
                                        ("buf_16", 0.045)])
def test_area_rule_is_high_on_the_largest_kit_cells(name, high):
    cell = f"sky130_fd_sc_hd__{name}"
    ratio = netlist.area_of(kit_devices(cell), "prelay") / kit.lef_area("sky130_fd_sc_hd", cell)
    assert ratio - 1 == pytest.approx(high, abs=0.001)


def test_area_of_unknown_library_fails(own_cells):
    with pytest.raises(netlist.NetlistError, match="no area rule for library nolib"):
        netlist.area_of(netlist.devices(own_cells[0]), "nolib")


def test_written_file_is_the_subckt(own_cells, tmp_path):
    path = netlist.write(own_cells[1], tmp_path, "test")
    assert path == tmp_path / "prelay_buf_hvt_4.sp"
    assert own_cells[1].netlist == path.resolve()
    text = path.read_text()
    assert "pfet_01v8_hvt" in text and text.rstrip().endswith(".ends")
