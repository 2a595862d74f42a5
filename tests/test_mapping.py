# ------------------------------------------------------------------
# test_mapping.py  Yosys mapping check on written libraries
# ------------------------------------------------------------------
import json
import re
import shutil
from pathlib import Path

import pytest

from prelay import mapping
from prelay.mapping import MappingError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CALIBRATION = ROOT / "liberty" / "calibration__tt_025C_1v80.lib"
CELLS = {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_2"}

FOOTER = "End of script. Logfile hash: 0123456789, time: 0.20s"


def log_text(*lines):
    return "\n".join(["5. Printing statistics.", *lines, FOOTER]) + "\n"


def write_netlist(path, types):
    cells = {f"cell{number}": {"type": name} for number, name in enumerate(types)}
    path.write_text(json.dumps({"creator": "test", "modules": {"small": {"cells": cells}}}))
    return path


# ---- whole runs -------------------------------------------------------

def test_calibration_library_maps(tmp_path):
    summary = mapping.run(CALIBRATION, build=tmp_path)
    assert summary.library == "calibration__tt_025C_1v80"
    assert summary.cells == sum(summary.types.values()) > 0
    assert "sky130_fd_sc_hd__nand2_2" in summary.types
    assert set(summary.types) <= mapping.library_cells(CALIBRATION)
    assert (tmp_path / "map" / summary.library / "yosys.log").is_file()


@pytest.mark.parametrize("library, nand2", [("prelay__tt_025C_1v80", "prelay_nand2_std_2"),
                                            ("prelay_hv__tt_025C_3v30", "prelay_nand2_hv_2")])
def test_own_library_maps(tmp_path, library, nand2):
    own = ROOT / "liberty" / f"{library}.lib"
    summary = mapping.run(own, build=tmp_path)
    assert summary.library == library
    assert nand2 in summary.types
    assert set(summary.types) <= mapping.library_cells(own)


def test_library_without_nand2_fails(tmp_path):
    assert mapping.library_cells(CASES / "no_nand2.lib") == {
        "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__clkinv_4", "sky130_fd_sc_hd__buf_8"}
    with pytest.raises(MappingError, match="no_nand2: yosys exited with 1: .*"
                                           "Current library is not available"):
        mapping.run(CASES / "no_nand2.lib", build=tmp_path)
    assert not (tmp_path / "map" / "no_nand2" / "netlist.json").exists()


def test_warning_of_a_clean_exit_fails(tmp_path):
    design = tmp_path / "undriven.v"
    design.write_text("module small (input wire a, output wire y);\n"
                      "    assign y = a & stray;\n"
                      "endmodule\n")
    with pytest.raises(MappingError, match=r"Warning: Wire small\.\\stray .* no driver"):
        mapping.run(CALIBRATION, design=design, build=tmp_path)


def test_every_written_library_is_mapped(tmp_path):
    with pytest.raises(MappingError, match="no library"):
        mapping.check_all(tmp_path)
    (tmp_path / "lib").mkdir()
    shutil.copy(CALIBRATION, tmp_path / "lib")
    lines = []
    mapping.check_all(tmp_path, log=lines.append)
    assert len(lines) == 1
    assert lines[0].startswith("mapping calibration__tt_025C_1v80: ")
    assert "sky130_fd_sc_hd__nand2_2" in lines[0]


# ---- missing inputs and tools -----------------------------------------

def test_missing_library_or_design_fails(tmp_path):
    with pytest.raises(MappingError, match="absent: no Liberty file"):
        mapping.run(tmp_path / "absent.lib", build=tmp_path)
    with pytest.raises(MappingError, match="no design"):
        mapping.run(CALIBRATION, design=tmp_path / "absent.v", build=tmp_path)


def test_yosys_not_on_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="yosys is not on PATH"):
        mapping.run(CALIBRATION, build=tmp_path)


# ---- log reader -------------------------------------------------------

def test_clean_log_passes():
    mapping.check_log(log_text("ABC RESULTS:   sky130_fd_sc_hd__inv_1 cells:       21"), "lib")


def test_warning_or_error_line_fails():
    with pytest.raises(MappingError, match="lib: yosys reported: Warning: Merged scl"):
        mapping.check_log(log_text("Warning: Merged scl conversion failed"), "lib")
    with pytest.raises(MappingError, match="ERROR: ABC script did not complete"):
        mapping.check_log(log_text("ERROR: ABC script did not complete successfully"), "lib")
    with pytest.raises(MappingError, match="ABC: Warning: The network is combinational"):
        mapping.check_log(log_text('ABC: Warning: The network is combinational (run "fraig").'),
                          "lib")


def test_unfinished_log_fails():
    with pytest.raises(MappingError, match="End of script"):
        mapping.check_log(log_text().replace(FOOTER, ""), "lib")


# ---- netlist reader ---------------------------------------------------

def test_library_cells_pass(tmp_path):
    path = write_netlist(tmp_path / "netlist.json", ["sky130_fd_sc_hd__inv_1"] * 2 +
                         ["sky130_fd_sc_hd__nand2_2"])
    assert mapping.check_netlist(path, CELLS, "lib") == {"sky130_fd_sc_hd__inv_1": 2,
                                                         "sky130_fd_sc_hd__nand2_2": 1}


@pytest.mark.parametrize("name", ["$_AND_", "$_NOT_", "$lut", "sky130_fd_sc_hd__nor2_1"])
def test_foreign_cell_fails(tmp_path, name):
    path = write_netlist(tmp_path / "netlist.json", ["sky130_fd_sc_hd__inv_1", name])
    with pytest.raises(MappingError, match="cell type " + re.escape(name)):
        mapping.check_netlist(path, CELLS, "lib")


def test_empty_missing_or_broken_netlist_fails(tmp_path):
    with pytest.raises(MappingError, match="holds no cell"):
        mapping.check_netlist(write_netlist(tmp_path / "empty.json", []), CELLS, "lib")
    with pytest.raises(MappingError, match="no netlist"):
        mapping.check_netlist(tmp_path / "absent.json", CELLS, "lib")
    (tmp_path / "broken.json").write_text('{"modules": ')
    with pytest.raises(MappingError, match="not a Yosys JSON netlist"):
        mapping.check_netlist(tmp_path / "broken.json", CELLS, "lib")
