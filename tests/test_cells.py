# ------------------------------------------------------------------
# test_cells.py  cell list and corner reader
# ------------------------------------------------------------------
import pytest
import yaml

from prelay import cells

GOOD = {
    "kit": "sky130_fd_sc_hd",
    "kit_cell": True,
    "corners": [{"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25}],
    "cells": [{"name": "sky130_fd_sc_hd__inv_1", "inputs": ["A"], "output": "Y", "function": "!A"}],
}


def write(tmp_path, data):
    path = tmp_path / "list.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def changed(path, value):
    data = yaml.safe_load(yaml.safe_dump(GOOD))
    target = data
    for key in path[:-1]:
        target = target[key]
    if value is None:
        del target[path[-1]]
    else:
        target[path[-1]] = value
    return data


def test_good_list(tmp_path):
    read = cells.read(write(tmp_path, GOOD))
    assert read.library == "list"
    assert read.cells[0].ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


@pytest.mark.parametrize("path, value, words", [
    (("cells", 0, "drive"), 4, "unknown key 'drive'"),
    (("cells", 0, "function"), None, "missing key 'function'"),
    (("corners", 0, "temp"), None, "missing key 'temp'"),
    (("corners", 0, "speed"), 1, "unknown key 'speed'"),
    (("kit",), "nokit", "nokit"),
    (("cells", 0, "function"), "!B", "uses pins"),
    (("cells", 0, "output"), "Z", "kit ports"),
    (("cells", 0, "name"), "sky130_fd_sc_hd__nosuchcell_1", "no subcircuit"),
    (("corners", 0, "process"), "xx", "process"),
    (("corners", 0, "vdd"), "1.8", "must be a number"),
    (("corners", 0, "name"), "tt_025C_1v50", "disagrees"),
])
def test_reader_errors_name_file_cell_and_key(tmp_path, path, value, words):
    with pytest.raises(cells.CellListError, match=words) as error:
        cells.read(write(tmp_path, changed(path, value)))
    assert "list.yaml" in str(error.value)


@pytest.mark.parametrize("temp, name", [(-40.1, "tt_n40C_1v80"), (125.1, "tt_125C_1v80")])
def test_temperature_just_past_limits_fails(tmp_path, temp, name):
    data = changed(("corners", 0, "temp"), temp)
    data["corners"][0]["name"] = name
    with pytest.raises(cells.CellListError, match="outside -40 to 125"):
        cells.read(write(tmp_path, data))


@pytest.mark.parametrize("temp, name", [(-40, "ff_n40C_1v95"), (125, "ss_125C_1v60")])
def test_temperature_at_limits_is_read(tmp_path, temp, name):
    data = yaml.safe_load(yaml.safe_dump(GOOD))
    process, _, volts = name.split("_")
    data["corners"][0] = {"name": name, "process": process, "temp": temp,
                          "vdd": float(volts.replace("v", "."))}
    assert cells.read(write(tmp_path, data)).corners[0].temp == temp


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(cells.CellListError):
        cells.read(tmp_path / "absent.yaml")
    path = tmp_path / "bad.yaml"
    path.write_text("cells: [unclosed\n")
    with pytest.raises(cells.CellListError):
        cells.read(path)


def test_corner_names():
    assert cells.corner_name("tt", 1.8, 25) == "tt_025C_1v80"
    assert cells.corner_name("ff", 1.95, -40) == "ff_n40C_1v95"
    assert cells.corner_name("ss", 1.6, 100) == "ss_100C_1v60"


# ---- three-state cells -------------------------------------------------

EBUFN = {"name": "sky130_fd_sc_hd__ebufn_2", "inputs": ["A", "TE_B"], "output": "Z",
         "function": "A", "three_state": "TE_B"}


def test_three_state_cell_is_read(tmp_path):
    data = dict(GOOD, cells=[EBUFN])
    cell = cells.read(write(tmp_path, data)).cells[0]
    assert cell.three_state.text == "TE_B"
    assert cell.drive({"A": 1, "TE_B": 1}) is None
    assert cell.drive({"A": 1, "TE_B": 0}) == 1


@pytest.mark.parametrize("key, value, words", [
    ("three_state", "EN", "uses pins"),
    ("three_state", "TE_B &", "key 'three_state'"),
    ("function", "A&TE_B", "kit ports|uses pins"),
])
def test_three_state_errors_name_the_key(tmp_path, key, value, words):
    data = dict(GOOD, cells=[dict(EBUFN, **{key: value})])
    if key == "function":
        data["cells"][0]["inputs"] = ["A"]
    with pytest.raises(cells.CellListError, match=words) as error:
        cells.read(write(tmp_path, data))
    assert "list.yaml" in str(error.value) and "ebufn_2" in str(error.value)
