# ------------------------------------------------------------------
# test_cells.py  cell list and corner reader
# ------------------------------------------------------------------
import pytest
import yaml

from prelay import cells

GOOD = {
    "kit": "sky130_fd_sc_hd",
    "kit_cell": True,
    "corners": {"list": [{"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25}]},
    "cells": [{"name": "sky130_fd_sc_hd__inv_1", "inputs": ["A"], "output": "Y", "function": "!A"}],
}


def write(tmp_path, data):
    path = tmp_path / "list.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def put(data, path, value):
    """Set the key at a path of keys, or drop it where value is None."""
    target = data
    for key in path[:-1]:
        target = target[key]
    if value is None:
        del target[path[-1]]
    else:
        target[path[-1]] = value
    return data


def changed(path, value):
    return put(yaml.safe_load(yaml.safe_dump(GOOD)), path, value)


def test_good_list(tmp_path):
    read = cells.read(write(tmp_path, GOOD))
    assert read.libraries == ["list"]
    assert read.cells[0].ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


@pytest.mark.parametrize("path, value, words", [
    (("cells", 0, "drive"), 4, "unknown key 'drive'"),
    (("cells", 0, "function"), None, "missing key 'function'"),
    (("corners", "list", 0, "temp"), None, "missing key 'temp'"),
    (("corners", "list", 0, "speed"), 1, "unknown key 'speed'"),
    (("kit",), "nokit", "nokit"),
    (("cells", 0, "function"), "!B", "uses pins"),
    (("cells", 0, "output"), "Z", "differ from inputs"),
    (("cells", 0, "name"), "sky130_fd_sc_hd__nosuchcell_1", "no subcircuit"),
    (("corners", "list", 0, "process"), "xx", "process"),
    (("corners", "list", 0, "vdd"), "1.8", "must be a number"),
    (("corners", "list", 0, "vdd"), 0, "key 'vdd' must be positive"),
    (("corners", "list", 0, "name"), "tt_025C_1v50", "disagrees"),
    (("corners", "list", 0, "name"), "ss_025C_1v80", "disagrees"),
    (("corners", "list", 0, "name"), "tt_100C_1v80", "disagrees"),
    (("corners", "list", 0, "temp"), 25.4, "whole degrees"),
    (("corners", "list", 0, "vdd"), 1.804, "whole degrees and 10 mV"),
    (("corners", "list"), [], "non-empty list"),
    (("corners",), [], "non-empty mapping"),
])
def test_reader_errors_name_file_cell_and_key(tmp_path, path, value, words):
    with pytest.raises(cells.CellListError, match=words) as error:
        cells.read(write(tmp_path, changed(path, value)))
    assert "list.yaml" in str(error.value)


@pytest.mark.parametrize("temp, name", [(-40.1, "tt_n40C_1v80"), (125.1, "tt_125C_1v80")])
def test_temperature_just_past_limits_fails(tmp_path, temp, name):
    data = changed(("corners", "list", 0, "temp"), temp)
    data["corners"]["list"][0]["name"] = name
    with pytest.raises(cells.CellListError, match="outside -40 to 125"):
        cells.read(write(tmp_path, data))


@pytest.mark.parametrize("temp, name", [(-40, "ff_n40C_1v95"), (125, "ss_125C_1v60")])
def test_temperature_at_limits_is_read(tmp_path, temp, name):
    data = yaml.safe_load(yaml.safe_dump(GOOD))
    process, _, volts = name.split("_")
    data["corners"]["list"][0] = {"name": name, "process": process, "temp": temp,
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
    ("function", "A&TE_B", "differ from inputs|uses pins"),
])
def test_three_state_errors_name_the_key(tmp_path, key, value, words):
    data = dict(GOOD, cells=[dict(EBUFN, **{key: value})])
    if key == "function":
        data["cells"][0]["inputs"] = ["A"]
    with pytest.raises(cells.CellListError, match=words) as error:
        cells.read(write(tmp_path, data))
    assert "list.yaml" in str(error.value) and "ebufn_2" in str(error.value)


# ---- own cells ----------------------------------------------------------

UNIT = {"wn_um": 0.65, "wp_um": 1.0, "l_um": 0.15}
RPT = {"name": "prelay_rpt_std_7", "kind": "rpt", "flavour": "std", "unit": UNIT,
       "stages": {"rule": "geometric", "first": 1, "count": 3}}
OWN = {"kit": "sky130_fd_sc_hd", "kit_cell": False,
       "corners": {"prelay": GOOD["corners"]["list"]}, "cells": [RPT]}


def own(**changes):
    """The own-cell list with the changes applied to its one cell; a key
    path is written with double underscores, and None drops the key."""
    data = yaml.safe_load(yaml.safe_dump(OWN))
    for path, value in changes.items():
        put(data, ["cells", 0] + path.split("__"), value)
    if data["cells"][0].get("flavour") == "hv":
        data["corners"] = {"prelay_hv": [{"name": "tt_025C_3v30", "process": "tt", "vdd": 3.3,
                                          "temp": 25}]}
    return data


def read_own(tmp_path, **changes):
    return cells.read(write(tmp_path, own(**changes)))


def test_own_cells_are_read(tmp_path):
    data = own()
    data["cells"] += [
        {"name": "prelay_buf_std_4", "kind": "buf", "flavour": "std", "unit": UNIT,
         "stages": {"rule": "geometric", "first": 1, "ratio": 4, "count": 2}},
        {"name": "prelay_nand2_std_2", "kind": "nand2", "flavour": "std", "unit": UNIT,
         "size": 2}]
    read = cells.read(write(tmp_path, data))
    rpt, buf, nand2 = read.cells
    assert read.libraries == ["prelay"]
    assert (rpt.function.text, rpt.output, rpt.ports) == (
        "!A", "Y", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
    assert (buf.function.text, buf.output, buf.design.sizes) == ("A", "X", [1, 4])
    assert (nand2.function.text, nand2.ports) == (
        "!(A&B)", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"])
    assert rpt.netlist is None and not rpt.kit_cell
    assert rpt.design.finger_um == {"nfet": 2.0, "pfet": 2.0}


def test_cell_listed_twice_names_the_cell_and_both_positions(tmp_path):
    data = own()
    other = {"name": "prelay_buf_std_4", "kind": "buf", "flavour": "std", "unit": UNIT,
             "stages": {"rule": "geometric", "first": 1, "ratio": 4, "count": 2}}
    data["cells"] += [other, dict(data["cells"][0])]
    with pytest.raises(cells.CellListError,
                       match=f"cell {data['cells'][0]['name']} is listed twice, as cell 0 "
                             "and as cell 2"):
        cells.read(write(tmp_path, data))
    kit = yaml.safe_load(yaml.safe_dump(GOOD))
    kit["cells"] = [kit["cells"][0], dict(kit["cells"][0], name="sky130_fd_sc_hd__inv_2"),
                    kit["cells"][0]]
    with pytest.raises(cells.CellListError,
                       match="sky130_fd_sc_hd__inv_1 is listed twice, as cell 0 and as cell 2"):
        cells.read(write(tmp_path, kit))


def test_even_chain_does_not_invert(tmp_path):
    cell = read_own(tmp_path, stages__count=4, name="prelay_rpt_std_20").cells[0]
    assert (cell.function.text, cell.output) == ("A", "X")


@pytest.mark.parametrize("changes, words", [
    ({"drive": 4}, "unknown key 'drive'"),
    ({"kind": None}, "missing key 'kind'"),
    ({"flavour": None}, "missing key 'flavour'"),
    ({"unit": None}, "missing key 'unit'"),
    ({"unit__l_um": None}, "missing key 'l_um'"),
    ({"unit__vt": 1}, "unknown key 'vt'"),
    ({"stages": None}, "missing key 'stages'"),
    ({"stages__count": None}, "missing key 'count'"),
    ({"stages__first": None}, "missing key 'first'"),
    ({"stages__a": 2}, "unknown key 'a'"),
    ({"stages__rule": "binary"}, "key 'stages.rule'"),
    ({"size": 2}, "key 'size' does not apply to kind rpt"),
    ({"kind": "dff", "name": "prelay_dff_std_1"}, "key 'kind'"),
    ({"flavour": "xvt", "name": "prelay_rpt_xvt_7"}, "key 'flavour'"),
    ({"name": "prelay_rpt_hvt_7"}, "key 'name'"),
    ({"stages__ratio": 0}, "key 'stages.ratio' must be positive"),
    ({"stages__ratio": -2.7}, "key 'stages.ratio' must be positive"),
    ({"stages__first": 0}, "key 'stages.first' must be positive"),
    ({"stages__count": 0}, "key 'stages.count' must be a positive whole number"),
    ({"stages__count": 2.5}, "key 'stages.count' must be a positive whole number"),
    ({"unit__wn_um": 0.652}, "not on the 5 nm grid"),
    ({"unit__wn_um": "0.65"}, "must be a number"),
    ({"finger_um": 0}, "key 'finger_um' must be positive"),
    ({"finger_um": {"nfet": 0.65}}, "missing key 'pfet'"),
    ({"finger_um": {"nfet": 0.65, "pfet": 1.0, "gate": 1}}, "unknown key 'gate'"),
    ({"finger_um": {"nfet": 0.65, "pfet": -1.0}}, "key 'finger_um.pfet' must be positive"),
    ({"finger_um": {"nfet": 0.652, "pfet": 1.0}}, "key 'finger_um.nfet' 0.652 um is not on"),
    ({"finger_um": "1.0"}, "key 'finger_um' must be a number"),
])
def test_own_reader_errors_name_file_cell_and_key(tmp_path, changes, words):
    with pytest.raises(cells.CellListError, match=words) as error:
        read_own(tmp_path, **changes)
    assert "list.yaml" in str(error.value) and "(prelay_" in str(error.value)


def test_nand2_needs_size_and_takes_no_stages(tmp_path):
    base = {"name": "prelay_nand2_std_2", "kind": "nand2", "stages": None}
    with pytest.raises(cells.CellListError, match="missing key 'size'"):
        read_own(tmp_path, **base)
    with pytest.raises(cells.CellListError, match="key 'size' must be positive"):
        read_own(tmp_path, **base, size=0)
    with pytest.raises(cells.CellListError, match="key 'stages' does not apply"):
        read_own(tmp_path, **dict(base, stages={"rule": "geometric", "first": 1, "count": 1}),
                 size=1)


def test_buf_is_two_stages(tmp_path):
    with pytest.raises(cells.CellListError, match="must be 2 for a buf"):
        read_own(tmp_path, name="prelay_buf_std_4", kind="buf", stages__count=3)


def test_zhou_keys(tmp_path):
    stages = {"rule": "zhou", "first": 1, "a": 2.5, "epsilon": 0.1, "count": 3}
    assert len(read_own(tmp_path, stages=stages).cells[0].design.sizes) == 3
    for key, value, words in (("a", 0, "stages.a' must be positive"),
                              ("epsilon", -0.01, "stages.epsilon' must not be negative"),
                              ("ratio", 2, "unknown key 'ratio'")):
        with pytest.raises(cells.CellListError, match=words):
            read_own(tmp_path, stages=dict(stages, **{key: value}))


# Ranges of table 3.1: W 0.42 to 1010 um, L from 0.15 um (lvt pfet 0.35,
# hv 0.5) to 20.2 um. Values on the 5 nm grid just past and at each limit.
@pytest.mark.parametrize("flavour, unit, finger, fails", [
    ("std", {"wn_um": 0.415}, None, "width of 0.415 um"),
    ("std", {"wn_um": 0.42}, None, None),
    ("std", {"wp_um": 0.415}, None, "pfet_01v8 width of 0.415 um"),
    ("std", {"l_um": 0.145}, None, "length of 0.145 um"),
    ("std", {"l_um": 20.205}, None, "length of 20.205 um"),
    ("std", {"l_um": 20.2}, None, None),
    ("lvt", {"l_um": 0.345}, None, "pfet_01v8_lvt length of 0.345 um"),
    ("lvt", {"l_um": 0.15}, None, "pfet_01v8_lvt length of 0.15 um"),
    ("lvt", {"l_um": 0.35}, None, None),
    ("hvt", {"l_um": 0.15}, None, None),
    ("hv", {"l_um": 0.495}, None, "nfet_g5v0d10v5 length of 0.495 um"),
    ("hv", {"l_um": 0.5}, None, None),
    ("std", {}, 1010.005, "width of 1010.005 um"),
    ("std", {}, 0.415, "key 'finger_um'"),
    ("std", {}, {"nfet": 0.65, "pfet": 0.415}, "key 'finger_um.pfet'"),
    ("std", {}, {"nfet": 0.65, "pfet": 1.0}, None),
])
def test_device_ranges(tmp_path, flavour, unit, finger, fails):
    changes = {"flavour": flavour, "name": f"prelay_rpt_{flavour}_7", "unit": dict(UNIT, **unit)}
    if finger is not None:
        changes["finger_um"] = finger
    if fails is None:
        assert read_own(tmp_path, **changes).cells[0].design.flavour.name == flavour
    else:
        with pytest.raises(cells.CellListError, match=fails) as error:
            read_own(tmp_path, **changes)
        assert "list.yaml" in str(error.value) and f"prelay_rpt_{flavour}_7" in str(error.value)


def test_stage_finger_below_least_width_fails(tmp_path):
    # A 1.3 um stage split into fingers of at most 0.6 um gives three of 0.435 um,
    # and a first stage of 0.6 gives a 0.39 um nfet.
    with pytest.raises(cells.CellListError, match="key 'stages'.*width of 0.39 um"):
        read_own(tmp_path, stages__first=0.6)


def test_finger_count_just_past_limit_fails(tmp_path):
    # pfet of a size-400 NAND2: 400 um in 2 um fingers is 200, 400.5 um is 201
    base = {"name": "prelay_nand2_std_400", "kind": "nand2", "stages": None,
            "unit": dict(UNIT, wn_um=0.5)}
    assert len(read_own(tmp_path, **base, size=400).cells[0].design.sizes) == 1
    with pytest.raises(cells.CellListError, match="key 'size' gives a .*pfet_01v8 of 201 "
                                                  "fingers, more than 200"):
        read_own(tmp_path, **base, size=400.5)
    with pytest.raises(cells.CellListError, match="key 'size' gives a .*nfet_01v8 of 201 "
                                                  "fingers, more than 200"):
        read_own(tmp_path, **base, size=400.5, finger_um={"nfet": 1.0, "pfet": 4.0})


def test_own_corner_temperature_past_limit_fails(tmp_path):
    data = own()
    data["corners"] = {"prelay": [{"name": "tt_126C_1v80", "process": "tt", "vdd": 1.8,
                                   "temp": 126}]}
    with pytest.raises(cells.CellListError, match="outside -40 to 125"):
        cells.read(write(tmp_path, data))


HV = {"name": "prelay_rpt_hv_7", "kind": "rpt", "flavour": "hv",
      "unit": {"wn_um": 0.75, "wp_um": 1.5, "l_um": 0.5},
      "stages": {"rule": "geometric", "first": 1, "count": 3}}
TT = {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25}
LOW = {"name": "tt_025C_1v20", "process": "tt", "vdd": 1.2, "temp": 25}
HIGH = {"name": "tt_025C_3v30", "process": "tt", "vdd": 3.3, "temp": 25}


def test_corners_by_library(tmp_path):
    data = dict(OWN, cells=[RPT, HV], corners={"prelay": [TT, LOW], "prelay_hv": [HIGH, TT]})
    read = cells.read(write(tmp_path, data))
    runs = [(corner.library, corner.name, [cell.name for cell in found])
            for corner, found in read.select()]
    assert runs == [("prelay", "tt_025C_1v80", ["prelay_rpt_std_7"]),
                    ("prelay", "tt_025C_1v20", ["prelay_rpt_std_7"]),
                    ("prelay_hv", "tt_025C_3v30", ["prelay_rpt_hv_7"]),
                    ("prelay_hv", "tt_025C_1v80", ["prelay_rpt_hv_7"])]
    assert [corner.library for corner, _ in read.select("tt_025C_1v80")] == ["prelay",
                                                                           "prelay_hv"]
    assert [corner.name for corner, _ in read.select(library="prelay_hv")] == [
        "tt_025C_3v30", "tt_025C_1v80"]
    assert [(corner.name, corner.library) for corner, _ in
            read.select("tt_025C_1v80", "prelay_hv")] == [("tt_025C_1v80", "prelay_hv")]
    assert read.reference("prelay").name == "tt_025C_1v80"
    assert read.reference("prelay_hv").name == "tt_025C_3v30"


def test_reference_is_the_nominal_corner_in_any_order(tmp_path):
    data = dict(OWN, cells=[RPT, HV], corners={"prelay": [LOW, TT], "prelay_hv": [TT, HIGH]})
    read = cells.read(write(tmp_path, data))
    assert read.reference("prelay").name == "tt_025C_1v80"
    assert read.reference("prelay_hv").name == "tt_025C_3v30"
    with pytest.raises(cells.CellListError, match="no corner ss_100C_1v60"):
        read.select("ss_100C_1v60")
    with pytest.raises(cells.CellListError, match="no corner tt_025C_1v20 of library prelay_hv"):
        read.select("tt_025C_1v20", "prelay_hv")


@pytest.mark.parametrize("corners, words", [
    ({"prelay": [TT]}, "no list for library prelay_hv"),
    ({"prelay": [TT], "prelay_hv": [HIGH], "calibration": [TT]},
     "no cell of the list belongs to library 'calibration'"),
    ({"prelay": [TT, LOW, TT], "prelay_hv": [HIGH]}, "tt_025C_1v80 is listed twice"),
    ({"prelay": [LOW], "prelay_hv": [HIGH]}, "prelay lack the reference corner tt_025C_1v80"),
    ({"prelay": [TT], "prelay_hv": [TT]}, "prelay_hv lack the reference corner tt_025C_3v30"),
])
def test_corner_library_errors(tmp_path, corners, words):
    data = dict(OWN, cells=[RPT, HV], corners=corners)
    with pytest.raises(cells.CellListError, match=words) as error:
        cells.read(write(tmp_path, data))
    assert "list.yaml" in str(error.value)


def test_kit_cell_key_must_be_boolean(tmp_path):
    with pytest.raises(cells.CellListError, match="key 'kit_cell' must be true or false"):
        cells.read(write(tmp_path, dict(OWN, kit_cell="no")))


@pytest.mark.parametrize("path", ["cells/ci.yaml", "cells/library.yaml"])
def test_committed_own_lists_are_read(path):
    from conftest import ROOT
    read = cells.read(ROOT / path)
    assert all(not cell.kit_cell for cell in read.cells)


# ---- grid and fingers ---------------------------------------------------

@pytest.mark.parametrize("width, expected", [(2.0, [2.0]), (2.005, [1.0, 1.0]),
                                             (4.0, [2.0, 2.0]), (4.005, [1.335] * 3)])
def test_finger_split_just_past_finger_width(width, expected):
    assert cells.fingers(width, 2.0) == expected


def test_widths_round_to_the_grid():
    assert cells.on_grid(1.7667) == 1.765
    assert cells.on_grid(1.7676) == 1.77


def test_shared_cell_names_have_the_same_record():
    from conftest import ROOT
    records = {}
    for path in ("cells/ci.yaml", "cells/library.yaml"):
        for record in yaml.safe_load((ROOT / path).read_text())["cells"]:
            if record["name"] in records:
                assert records[record["name"]] == record, record["name"]
            records[record["name"]] = record


# ---- extracted netlists and grid files --------------------------------------

INV = "sky130_fd_sc_hd__inv_1"


def extracted(tmp_path, monkeypatch, ports="A VGND VNB VPB VPWR Y"):
    """A list with netlist: extracted, run from tmp_path, with an extraction."""
    monkeypatch.chdir(tmp_path)
    folder = tmp_path / "build" / "extracted"
    folder.mkdir(parents=True, exist_ok=True)
    if ports is not None:
        (folder / f"{INV}.spice").write_text(
            f".subckt {INV} {ports}\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
            ".ends\n")
    return write(tmp_path, changed(("netlist",), "extracted"))


def test_extracted_list_takes_the_extraction(tmp_path, monkeypatch):
    read = cells.read(extracted(tmp_path, monkeypatch))
    assert read.cells[0].netlist == (tmp_path / "build" / "extracted" / f"{INV}.spice")
    assert read.cells[0].ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert "extracted" not in str(cells.read(write(tmp_path, GOOD)).cells[0].netlist)


def test_extracted_list_without_its_netlist_names_the_cell_and_the_command(tmp_path,
                                                                          monkeypatch):
    with pytest.raises(cells.CellListError, match=f"{INV}.*signoff extract"):
        cells.read(extracted(tmp_path, monkeypatch, ports=None))


def test_extracted_list_with_other_ports_fails(tmp_path, monkeypatch):
    with pytest.raises(cells.CellListError, match="differ from inputs"):
        cells.read(extracted(tmp_path, monkeypatch, ports="VGND A VNB VPB VPWR Y"))
    with pytest.raises(cells.CellListError, match="differ from inputs"):
        cells.read(extracted(tmp_path, monkeypatch, ports="A VGND VPB VPWR Y"))


def test_extracted_list_of_an_unknown_kit_fails(tmp_path, monkeypatch):
    path = extracted(tmp_path, monkeypatch)
    data = yaml.safe_load(path.read_text())
    data["kit"] = "nokit"
    with pytest.raises(cells.CellListError, match="nokit"):
        cells.read(write(tmp_path, data))


@pytest.mark.parametrize("key, value, words", [
    ("netlist", "layout", "plain or extracted"),
    ("netlist", 1, "plain or extracted"),
    ("grids", "cells/grids.txt", "must name a .yaml"),
    ("grids", 3, "must name a .yaml"),
])
def test_bad_netlist_or_grids_key_fails(tmp_path, key, value, words):
    with pytest.raises(cells.CellListError, match=words):
        cells.read(write(tmp_path, changed((key,), value)))


def test_own_cells_have_no_extracted_netlist(tmp_path):
    own = yaml.safe_load((cells.Path(__file__).parent.parent / "cells" / "ci.yaml").read_text())
    own["netlist"] = "extracted"
    with pytest.raises(cells.CellListError, match="only kit cells"):
        cells.read(write(tmp_path, own))


def test_grid_file_given_then_listed_then_default(tmp_path):
    plain = cells.read(write(tmp_path, GOOD))
    listed = cells.read(write(tmp_path, changed(("grids",), "cells/other.yaml")))
    assert cells.grid_path(plain) == cells.DEFAULT_GRIDS
    assert cells.grid_path(listed) == cells.Path("cells/other.yaml")
    assert cells.grid_path(listed, "given.yaml") == cells.Path("given.yaml")


# ---- supply ratings -------------------------------------------------

def _rated(library, vdd, name):
    corners = {"prelay": [TT], "prelay_hv": [HIGH]}
    corners[library] = corners[library] + [{"name": name, "process": "tt", "vdd": vdd,
                                            "temp": 25}]
    return dict(OWN, cells=[RPT, HV], corners=corners)


@pytest.mark.parametrize("library, vdd, name, words", [
    ("prelay", 1.951, "tt_025C_1v95",
     r"\(tt_025C_1v95\): key 'vdd' 1\.951 V lies above the 1\.95 V rating of flavour std"),
    ("prelay_hv", 5.001, "tt_025C_5v00",
     r"\(tt_025C_5v00\): key 'vdd' 5\.001 V lies above the 5 V rating of flavour hv"),
])
def test_corner_just_above_a_rating_fails_naming_corner_flavour_and_rating(
        tmp_path, library, vdd, name, words):
    with pytest.raises(cells.CellListError, match=words):
        cells.read(write(tmp_path, _rated(library, vdd, name)))


@pytest.mark.parametrize("library, vdd, name", [
    ("prelay", 1.95, "tt_025C_1v95"), ("prelay_hv", 5.0, "tt_025C_5v00")])
def test_corner_at_a_rating_is_read(tmp_path, library, vdd, name):
    read = cells.read(write(tmp_path, _rated(library, vdd, name)))
    assert name in [corner.name for corner in read.corners if corner.library == library]


def test_kit_cells_take_the_rating_of_the_kit(tmp_path):
    data = changed(("corners", "list"), [{"name": "tt_025C_2v00", "process": "tt",
                                          "vdd": 2.0, "temp": 25}])
    with pytest.raises(cells.CellListError, match="1.95 V rating of the sky130_fd_sc_hd cells"):
        cells.read(write(tmp_path, data))


# ---- full own library ---------------------------------------------------

def test_cells_in_both_committed_lists_have_one_record():
    shared = cells.check_shared(["cells/ci.yaml", "cells/library.yaml"])
    ci = {record["name"] for record in yaml.safe_load(open("cells/ci.yaml"))["cells"]}
    assert set(shared) == ci


def own_list(tmp_path, name, record):
    data = {"kit": "sky130_fd_sc_hd", "kit_cell": False,
            "corners": {"prelay": [{"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8,
                                    "temp": 25}]},
            "cells": [record]}
    path = tmp_path / name
    path.write_text(yaml.safe_dump(data))
    return path


RECORD = {"name": "prelay_rpt_std_7", "kind": "rpt", "flavour": "std",
          "unit": {"wn_um": 0.65, "wp_um": 1.0, "l_um": 0.15},
          "stages": {"rule": "geometric", "first": 1, "count": 3}}


@pytest.mark.parametrize("first_changed", [True, False])
def test_records_differing_in_one_key_fail_in_both_orders(tmp_path, first_changed):
    other = {**RECORD, "stages": {"rule": "geometric", "first": 1, "count": 4}}
    first, second = (other, RECORD) if first_changed else (RECORD, other)
    paths = [own_list(tmp_path, "a.yaml", first), own_list(tmp_path, "b.yaml", second)]
    with pytest.raises(cells.CellListError, match=r"prelay_rpt_std_7: .*a.yaml and .*b.yaml "
                                                  r"differ in stages"):
        cells.check_shared(paths)


def test_equal_records_pass_and_a_garbled_list_fails(tmp_path):
    paths = [own_list(tmp_path, "a.yaml", RECORD), own_list(tmp_path, "b.yaml", dict(RECORD))]
    assert cells.check_shared(paths) == ["prelay_rpt_std_7"]
    garbled = tmp_path / "c.yaml"
    garbled.write_text("cells: [name: {\n")
    with pytest.raises(cells.CellListError, match="c.yaml"):
        cells.check_shared(paths + [garbled])


def test_inverter_record_is_one_stage_with_function_not_a_and_negative_unate(tmp_path):
    from prelay import characterise, logic
    record = {"name": "prelay_inv_hvt_1", "kind": "inv", "flavour": "hvt",
              "unit": {"wn_um": 0.65, "wp_um": 1.0, "l_um": 0.15}, "size": 1}
    cell = cells.read(own_list(tmp_path, "inv.yaml", record)).cells[0]
    assert cell.design.sizes == [1.0]
    assert (cell.inputs, cell.output) == (["A"], "Y")
    assert [cell.function({"A": level}) for level in (0, 1)] == [1, 0]
    assert logic.timing_sense(cell.function, "A", cell.inputs) == "negative_unate"
    assert [arc.sense for arc in characterise.cell_arcs(cell)] == ["negative_unate"]


def test_inverter_takes_a_size_and_no_stages(tmp_path):
    record = {"name": "prelay_inv_std_1", "kind": "inv", "flavour": "std",
              "unit": {"wn_um": 0.65, "wp_um": 1.0, "l_um": 0.15},
              "stages": {"rule": "geometric", "first": 1, "count": 1}}
    with pytest.raises(cells.CellListError, match="key 'stages' does not apply to kind inv"):
        cells.read(own_list(tmp_path, "inv.yaml", record))


def test_unknown_flavour_fails_naming_it(tmp_path):
    record = {**RECORD, "name": "prelay_rpt_nokit_7", "flavour": "nokit"}
    with pytest.raises(cells.CellListError, match="found 'nokit'"):
        cells.read(own_list(tmp_path, "flavour.yaml", record))


def test_immunity_key_names_own_cells_at_corners_of_the_list(tmp_path):
    data = own()
    corner = data["corners"]["prelay"][0]["name"]
    data["immunity"] = {corner: ["prelay_rpt_std_7"]}
    assert cells.read(write(tmp_path, data)).immunity == {corner: ["prelay_rpt_std_7"]}
    assert cells.read(write(tmp_path, own())).immunity == {}


@pytest.mark.parametrize("immunity, words", [
    (["prelay_rpt_std_7"], "must map corner names"),
    ({"nokit_corner": ["prelay_rpt_std_7"]}, "nokit_corner is not a corner"),
    ({"CORNER": []}, "must list cells"),
    ({"CORNER": ["nokit_cell"]}, "nokit_cell is not an own cell"),
    ({"CORNER": ["prelay_rpt_std_7", "prelay_rpt_std_7"]}, "names a cell twice")])
def test_garbled_immunity_key_fails(tmp_path, immunity, words):
    data = own()
    corner = data["corners"]["prelay"][0]["name"]
    if isinstance(immunity, dict):
        immunity = {corner if name == "CORNER" else name: names
                    for name, names in immunity.items()}
    data["immunity"] = immunity
    with pytest.raises(cells.CellListError, match=words):
        cells.read(write(tmp_path, data))
