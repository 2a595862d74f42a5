# ------------------------------------------------------------------
# test_binding.py  device models of the built CI netlists
# ------------------------------------------------------------------
import re
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "netlist"
CI_LIST = ROOT / "cells" / "ci.yaml"

# Typed here from table 3.1 of the plan, not read from prelay.flavours.
NFET = "sky130_fd_pr__nfet_01v8"
BINDING = {
    "prelay_rpt_std_7":   (NFET, "sky130_fd_pr__pfet_01v8"),
    "prelay_buf_std_4":   (NFET, "sky130_fd_pr__pfet_01v8"),
    "prelay_nand2_std_2": (NFET, "sky130_fd_pr__pfet_01v8"),
    "prelay_rpt_lvt_8":   ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"),
    "prelay_inv_hvt_1":   (NFET, "sky130_fd_pr__pfet_01v8_hvt"),
    "prelay_rpt_hvt_7":   (NFET, "sky130_fd_pr__pfet_01v8_hvt"),
    "prelay_rpt_hv_7":    ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"),
    "prelay_buf_hv_4":    ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"),
    "prelay_nand2_hv_2":  ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"),
}
DEVICE = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+ad=\S+\s+pd=\S+\s+as=\S+\s+"
                    r"ps=\S+\s+w=\S+\s+l=\S+\s*$")


def ci_cells():
    return [record["name"] for record in yaml.safe_load(CI_LIST.read_text())["cells"]]


def models(path):
    """(bulk, model) of every device line of a netlist; any other line
    between .subckt and .ends fails."""
    found = []
    inside = False
    for line in path.read_text().splitlines():
        if line.startswith(".subckt"):
            inside = True
        elif line.startswith(".ends"):
            inside = False
        elif inside and line.strip():
            match = DEVICE.match(line)
            assert match, f"{path.name}: unread device line {line!r}"
            found.append((match.group(4), match.group(5)))
    return found


def mismatches(name, devices):
    nfet, pfet = BINDING[name]
    wanted = {"VNB": nfet, "VPB": pfet}
    return [f"{name}: {bulk} device bound to {model}, table says {wanted.get(bulk)}"
            for bulk, model in devices if wanted.get(bulk) != model]


def test_every_ci_cell_has_a_typed_binding():
    assert sorted(ci_cells()) == sorted(BINDING)


@pytest.mark.parametrize("name", sorted(BINDING))
def test_built_netlist_binds_the_flavour_models(name):
    path = NETLISTS / f"{name}.sp"
    assert path.is_file(), f"{path} is not built; run make netlists"
    devices = models(path)
    assert {bulk for bulk, _ in devices} == {"VNB", "VPB"}
    assert not mismatches(name, devices), "\n".join(mismatches(name, devices))


# ---- the check itself ---------------------------------------------------

def test_swapped_pfet_is_named():
    devices = [("VNB", NFET), ("VPB", "sky130_fd_pr__pfet_01v8_lvt")]
    assert mismatches("prelay_rpt_hvt_7", devices) == [
        "prelay_rpt_hvt_7: VPB device bound to sky130_fd_pr__pfet_01v8_lvt, "
        "table says sky130_fd_pr__pfet_01v8_hvt"]


def test_unread_device_line_fails(tmp_path):
    path = tmp_path / "bad.sp"
    path.write_text(".subckt bad A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB\n.ends\n")
    with pytest.raises(AssertionError, match="unread device line"):
        models(path)
