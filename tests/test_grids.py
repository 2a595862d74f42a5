# ------------------------------------------------------------------
# test_grids.py  bilinear lookup, refinement test and grid file
# ------------------------------------------------------------------
import pytest
import yaml

from prelay import grids
from prelay.grids import GridError
from prelay.logic import Function

SLEWS = [0.01, 0.05, 0.2, 1.0]
LOADS = [0.001, 0.01, 0.1]
# f(s, l) = 1 + 2 s + 30 l + 50 s l: bilinear in each cell, all corners differ
TABLE = [[1 + 2 * s + 30 * l + 50 * s * l for l in LOADS] for s in SLEWS]


def exact(s, l):
    return 1 + 2 * s + 30 * l + 50 * s * l


def test_bilinear_on_grid_points():
    for i, s in enumerate(SLEWS):
        for j, l in enumerate(LOADS):
            assert grids.bilinear(SLEWS, LOADS, TABLE, s, l) == pytest.approx(TABLE[i][j])


@pytest.mark.parametrize("slew, load", [
    (0.03, 0.004),      # off the grid in both axes, first interval
    (0.6, 0.05),        # last interval of both axes
    (0.6, 0.004),       # last slew interval, first load interval
    (0.011, 0.099),     # near the corners of one cell
])
def test_bilinear_off_grid(slew, load):
    assert grids.bilinear(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(exact(slew, load))


def test_bilinear_weights_by_hand():
    # centre of the last cell is the mean of its four differing corners
    corners = [TABLE[2][1], TABLE[2][2], TABLE[3][1], TABLE[3][2]]
    assert len(set(corners)) == 4
    value = grids.bilinear(SLEWS, LOADS, TABLE, 0.6, 0.055)
    assert value == pytest.approx(sum(corners) / 4)


def test_bilinear_outside_the_axes_fails():
    with pytest.raises(grids.GridError):
        grids.bilinear(SLEWS, LOADS, TABLE, 1.0001, 0.01)
    with pytest.raises(grids.GridError):
        grids.bilinear(SLEWS, LOADS, TABLE, 0.05, 0.0009)


def test_miss_needs_both_percent_and_picoseconds():
    assert not grids.misses(0.100, 0.1024)      # 2.4 %, 2.4 ps
    assert grids.misses(0.100, 0.1026)          # 2.6 %, 2.6 ps
    assert not grids.misses(0.020, 0.0209)      # 4.5 %, 0.9 ps
    assert grids.misses(0.020, 0.02101)         # 5.05 %, 1.01 ps
    assert grids.misses(0.100, 0.0974)          # low side too


def test_split_flags_the_axis_that_misses():
    known = {(s, l): {"delay": exact(s, l), "transition": exact(s, l)} for s in SLEWS for l in LOADS}
    tested = grids.candidates(SLEWS, LOADS, range(3), range(2))
    for point in tested:
        known[point] = {"delay": exact(*point), "transition": exact(*point)}
    assert grids.split(SLEWS, LOADS, known, tested) == ([], [])

    bent = (grids.midpoint(0.2, 1.0), 0.01)
    known[bent] = {"delay": exact(*bent) * 1.1, "transition": exact(*bent)}
    assert grids.split(SLEWS, LOADS, known, tested) == ([2], [])


def test_split_flags_an_energy_bend_alone():
    # energy of about 30 fJ (in pJ), so 1 fJ is about 3.5 %
    def figures(s, l):
        return {"delay": exact(s, l), "transition": exact(s, l), "energy": 0.01 * exact(s, l)}

    known = {(s, l): figures(s, l) for s in SLEWS for l in LOADS}
    tested = grids.candidates(SLEWS, LOADS, range(3), range(2))
    for point in tested:
        known[point] = figures(*point)
    bent = (0.05, grids.midpoint(0.01, 0.1))
    direct = known[bent]["energy"]
    known[bent]["energy"] = direct - 0.0011         # 1.1 fJ, 3.8 %
    assert grids.split(SLEWS, LOADS, known, tested) == ([], [1])
    known[bent]["energy"] = direct - 0.0009         # 0.9 fJ
    assert grids.split(SLEWS, LOADS, known, tested) == ([], [])

    # 1.1 fJ of about 290 fJ is under 2.5 %
    for point in known:
        known[point]["energy"] *= 10
    known[bent]["energy"] = 10 * direct - 0.0011
    assert grids.split(SLEWS, LOADS, known, tested) == ([], [])


def write(tmp_path, data):
    path = tmp_path / "grids.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


class Cell:
    name = "cell_1"
    inputs = ["A"]
    output = "Y"
    function = Function("!A")
    three_state = None


def entry(**changes):
    data = {"settle_ns": 1.0, "settle_ns_per_pf": 10.0,
            "A": {"rise": {"slew_ns": SLEWS, "load_pf": LOADS},
                  "fall": {"slew_ns": SLEWS, "load_pf": LOADS}}}
    data.update(changes)
    return {"tt_025C_1v80": {"cell_1": data}}


def test_grid_file_is_read(tmp_path):
    grid, settle = grids.cell_grid(grids.load(write(tmp_path, entry())), "tt_025C_1v80", Cell)
    assert grid["A"]["fall"] == (SLEWS, LOADS)
    assert settle == (1.0, 10.0)


@pytest.mark.parametrize("changes", [
    {"settle_ns": 0},
    {"settle_ns_per_pf": None},
    {"A": {"rise": {"slew_ns": SLEWS, "load_pf": LOADS}}},
    {"A": {"rise": {"slew_ns": [0.1, 0.1], "load_pf": LOADS},
           "fall": {"slew_ns": SLEWS, "load_pf": LOADS}}},
])
def test_bad_grid_entries_fail(tmp_path, changes):
    with pytest.raises(grids.GridError):
        grids.cell_grid(grids.load(write(tmp_path, entry(**changes))), "tt_025C_1v80", Cell)


def test_missing_grid_fails(tmp_path):
    with pytest.raises(grids.GridError, match="no grid"):
        grids.cell_grid(grids.load(write(tmp_path, entry())), "ss_100C_1v60", Cell)
    with pytest.raises(grids.GridError):
        grids.load(tmp_path / "absent.yaml")


# ---- start axes of own cells ------------------------------------------

class Named:
    def __init__(self, name):
        self.name = name


def test_geometric_axis_ends_exactly():
    axis = grids.geometric_axis(0.01, 1.5)
    assert axis[0] == 0.01 and axis[-1] == 1.5 and len(axis) == grids.AXIS_POINTS
    assert axis[3] == pytest.approx(0.122474, rel=1e-5)


def test_secant_step_by_hand():
    # transition 0.2 + 5 * load: 1.4625 is reached at 0.2525 pF
    assert grids.next_load([(0.05, 0.45), (0.2, 1.2)], 1.4625) == pytest.approx(0.2525)
    with pytest.raises(GridError, match="does not change"):
        grids.next_load([(0.05, 1.0), (0.2, 1.0)], 1.4625)


def fake_transitions(slopes, slew_share=0.0):
    """Transition 0.2 + slope * load, plus a share of the input slew."""
    def largest(engine, cells, corner, header, models, loads, slew=grids.SLEW_END):
        return {cell.name: 0.2 + slopes[cell.name] * loads[cell.name] + slew_share * slew
                for cell in cells}
    return largest


def test_load_end_for_unequal_cells(monkeypatch):
    slopes = {"weak": 10.0, "strong": 1.0}
    monkeypatch.setattr(grids, "largest_transition", fake_transitions(slopes))
    ends = grids.load_end(None, [Named("weak"), Named("strong")], None, None, None,
                          log=lambda text: None)
    for name, slope in slopes.items():
        share = (0.2 + slope * ends[name]) / grids.SLEW_END
        assert grids.LOAD_END_BAND[0] <= share <= grids.LOAD_END_BAND[1] + 1e-3
    assert ends["weak"] < ends["strong"]


def test_load_end_not_reached_fails(monkeypatch):
    def flat(engine, cells, corner, header, models, loads, slew=grids.SLEW_END):
        return {cell.name: 0.3 + 1e-3 * len(str(loads[cell.name])) for cell in cells}
    monkeypatch.setattr(grids, "largest_transition", flat)
    with pytest.raises(GridError, match="load end not found|does not change"):
        grids.load_end(None, [Named("flat")], None, None, None, log=lambda text: None)


@pytest.mark.parametrize("rise, fall", [(0.9, 1.4), (1.4, 0.9)])
def test_largest_transition_in_both_orders(rise, fall):
    found = {("A", "rise"): {(1.5, 0.2): {"transition": rise}},
             ("A", "fall"): {(1.5, 0.2): {"transition": fall}}}
    assert grids.largest_figure(found, "transition") == 1.4


def test_largest_of_nothing_fails():
    with pytest.raises(GridError, match="no transition"):
        grids.largest_figure({}, "transition")


# ---- slew end of a library away from its reference corner ----------------

class Corner:
    name = "tt_025C_1v20"


@pytest.mark.parametrize("slopes", [{"weak": 20.0, "strong": 2.0},
                                    {"weak": 2.0, "strong": 20.0}])
def test_slew_end_picks_the_largest_transition(monkeypatch, slopes):
    # at 0.25 pF: 0.2 + 20 * 0.25 = 5.2 ns, plus 2 % of the input slew
    monkeypatch.setattr(grids, "largest_transition", fake_transitions(slopes, 0.02))
    loads = {"weak": 0.25, "strong": 0.25}
    end = grids.slew_end(None, [Named("weak"), Named("strong")], Corner, None, None, loads,
                         log=lambda text: None)
    assert end == 5.4       # 5.2 + 0.02 * 5.304 = 5.306, rounded up to two figures


def test_slew_end_is_never_below_the_reference_end(monkeypatch):
    monkeypatch.setattr(grids, "largest_transition", fake_transitions({"fast": 1.0}))
    end = grids.slew_end(None, [Named("fast")], Corner, None, None, {"fast": 0.5},
                         log=lambda text: None)
    assert end == grids.SLEW_END


@pytest.mark.parametrize("second, steps", [(1.0195, 2), (1.0205, 3)])
def test_slew_end_settles_on_a_change_below_two_percent(monkeypatch, second, steps):
    # 3.0 ns at the first probe, then that times second at every later one
    seen = []

    def largest(engine, cells, corner, header, models, loads, slew=grids.SLEW_END):
        seen.append(slew)
        return {"slow": 3.0 if len(seen) == 1 else 3.0 * second}
    monkeypatch.setattr(grids, "largest_transition", largest)
    grids.slew_end(None, [Named("slow")], Corner, None, None, {"slow": 0.25},
                   log=lambda text: None)
    assert len(seen) == steps


def test_slew_end_that_does_not_settle_fails(monkeypatch):
    # transition grows by half of the input slew and never settles within 2 %
    monkeypatch.setattr(grids, "largest_transition", fake_transitions({"slow": 20.0}, 0.9))
    with pytest.raises(GridError, match="did not settle"):
        grids.slew_end(None, [Named("slow")], Corner, None, None, {"slow": 0.25},
                       log=lambda text: None)


@pytest.mark.parametrize("value, expected", [(5.21, 5.3), (5.2, 5.2), (2.2, 2.2), (1.5, 1.5),
                                             (1.501, 1.6), (0.987, 0.99), (12.01, 13.0)])
def test_round_up_two_figures(value, expected):
    assert grids.round_up(value) == expected


def test_load_ends_away_from_reference_reach_the_new_end(monkeypatch):
    slopes = {"weak": 20.0, "strong": 2.0}
    monkeypatch.setattr(grids, "largest_transition", fake_transitions(slopes))
    monkeypatch.setattr(grids, "geometric_axis", lambda first, last: [first, last])
    cells = [Named("weak"), Named("strong")]
    for cell in cells:
        cell.inputs = ["A"]
    start, end, ends = grids.own_start(None, cells, Corner, None, None,
                                       {"weak": 0.25, "strong": 0.25}, log=lambda text: None)
    assert end == start["weak"]["A"][0][-1] == start["strong"]["A"][0][-1] == 5.2
    for name, slope in slopes.items():
        share = (0.2 + slope * ends[name]) / end
        assert grids.LOAD_END_BAND[0] <= share <= grids.LOAD_END_BAND[1] + 1e-3
        assert start[name]["A"][1][-1] == ends[name]
    assert ends["strong"] > 2.4 > ends["weak"]


def model(name, transitions, end=5.2):
    arc = {"related": "A"}
    for edge, largest in zip(("rise", "fall"), transitions):
        arc[edge] = {"slews": [0.01, end], "loads": [0.0005, 1.0],
                     "transition": [[0.01, 0.5], [0.2, largest]]}
    return {"cell": name, "arcs": [arc]}


@pytest.mark.parametrize("transitions", [(5.0, 5.3), (5.3, 5.0), (5.0, 5.2001)])
def test_check_slew_end_finds_the_largest_in_both_orders(transitions):
    assert grids.check_slew_end([model("a", (4.0, 5.1)), model("b", (5.0, 5.19))],
                                "prelay at tt_025C_1v20")[1] == (5.19, "b")
    with pytest.raises(GridError, match="b has an output transition of 5.3 ns|5.2 ns, above "
                                        "the slew axis end 5.2 ns"):
        grids.check_slew_end([model("a", (4.0, 5.1)), model("b", transitions)],
                             "prelay at tt_025C_1v20")


def test_check_slew_end_at_the_end_passes_and_unequal_ends_fail():
    assert grids.check_slew_end([model("a", (5.2, 5.0))], "here")[0] == 5.2
    with pytest.raises(GridError, match="not at one slew end"):
        grids.check_slew_end([model("a", (4.0, 5.0)), model("b", (4.0, 5.0), end=5.3)],
                             "here")
    delay_only = model("a", (4.0, 5.0))
    for edge in ("rise", "fall"):
        del delay_only["arcs"][0][edge]["transition"]
    with pytest.raises(GridError, match="no transition table"):
        grids.check_slew_end([delay_only], "here")


def test_recorded_slew_end_is_kept(monkeypatch):
    def no_search(*arguments, **keywords):
        raise AssertionError("the slew end was searched again")
    monkeypatch.setattr(grids, "slew_end", no_search)
    monkeypatch.setattr(grids, "largest_transition", fake_transitions({"weak": 20.0}))
    monkeypatch.setattr(grids, "geometric_axis", lambda first, last: [first, last])
    cell = Named("weak")
    cell.inputs = ["A"]
    start, end, ends = grids.own_start(None, [cell], Corner, None, None, {"weak": 0.25},
                                       end=6.0, log=lambda text: None)
    assert end == 6.0 and start["weak"]["A"][0] == [grids.SLEW_START, 6.0]
    assert 0.95 * 6.0 <= 0.2 + 20.0 * ends["weak"] <= 0.99 * 6.0 + 1e-2


@pytest.mark.parametrize("entry, expected", [
    ({"tt_025C_1v20": {"slew_end_ns": {"prelay": 5.3}}}, 5.3),
    ({"tt_025C_1v20": {"slew_end_ns": {"prelay_hv": 3.8}}}, None),
    ({"tt_025C_1v80": {}}, None),
])
def test_recorded_slew_end(entry, expected):
    assert grids.recorded_slew_end(entry, "tt_025C_1v20", "prelay") == expected


@pytest.mark.parametrize("entry", [{"prelay": "5.3"}, {"prelay": -1}, [5.3]])
def test_garbled_slew_end_record_fails(entry):
    with pytest.raises(GridError, match="slew_end_ns"):
        grids.recorded_slew_end({"tt_025C_1v20": {"slew_end_ns": entry}}, "tt_025C_1v20",
                                "prelay")


# ---- committed grids ------------------------------------------------------

def test_committed_grids_cover_every_corner_of_the_ci_list():
    from conftest import ROOT
    from prelay import cells
    data = grids.load(ROOT / "cells" / "grids.yaml")
    listing = cells.read(ROOT / "cells" / "ci.yaml")
    for corner, found in listing.select():
        end = grids.recorded_slew_end(data, corner.name, corner.library)
        if corner.name == listing.reference(corner.library).name:
            assert end == grids.SLEW_END
        assert end >= grids.SLEW_END
        for cell in found:
            axes, _ = grids.cell_grid(data, corner.name, cell)
            assert {slews[-1] for tables in axes.values() for slews, _ in tables.values()} == {end}


@pytest.mark.parametrize("share, expected", [(0.989, 0.1), (0.991, 0.2), (0.951, 0.1),
                                             (0.949, 0.2)])
def test_load_end_band_edges(monkeypatch, share, expected):
    def largest(engine, cells, corner, header, models, loads, slew=grids.SLEW_END):
        return {"cell": (share if loads["cell"] == 0.1 else 0.97) * slew}
    monkeypatch.setattr(grids, "largest_transition", largest)
    ends = grids.load_end(None, [Named("cell")], Corner, None, None, 4.0,
                          {"cell": (0.1, 0.2)}, log=lambda text: None)
    assert ends == {"cell": expected}


# ---- record of the netlist and method -----------------------------------

NETLIST = """* prelay_inv_std_1  written by prelay netlist cells/a.yaml
.subckt prelay_inv_std_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.650 l=0.150
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.000 l=0.150
.ends
"""


class Netlisted:
    def __init__(self, path, name="prelay_inv_std_1"):
        self.name, self.netlist = name, path


def recorded(tmp_path, text=NETLIST, **changes):
    path = tmp_path / "cell.sp"
    path.write_text(text)
    cell = Netlisted(path)
    data = entry(**{**grids.record(cell), **changes})
    data["tt_025C_1v80"][cell.name] = data["tt_025C_1v80"].pop("cell_1")
    return cell, data


def test_grid_on_the_present_netlist_and_method_is_current(tmp_path):
    cell, data = recorded(tmp_path)
    assert grids.stale(data, "tt_025C_1v80", cell) is None
    grids.check_record(data, "tt_025C_1v80", cell)


def test_netlist_one_byte_different_makes_the_grid_stale(tmp_path):
    cell, data = recorded(tmp_path)
    cell.netlist.write_text(NETLIST.replace("w=0.650", "w=0.655"))
    assert "not on the present" in grids.stale(data, "tt_025C_1v80", cell)
    with pytest.raises(grids.GridError, match="prelay_inv_std_1 at tt_025C_1v80: refined on "
                                              "netlist"):
        grids.check_record(data, "tt_025C_1v80", cell)


def test_header_comment_does_not_count(tmp_path):
    cell, data = recorded(tmp_path)
    cell.netlist.write_text(NETLIST.replace("cells/a.yaml", "cells/b.yaml") + "\n* end\n")
    assert grids.stale(data, "tt_025C_1v80", cell) is None


@pytest.mark.parametrize("changes, words", [
    ({grids.METHOD_KEY: grids.METHOD - 1}, "refined by method"),
    ({grids.DIGEST: None}, "not on the present"),
])
def test_other_method_or_digest_is_stale(tmp_path, changes, words):
    cell, data = recorded(tmp_path, **changes)
    assert words in grids.stale(data, "tt_025C_1v80", cell)


def test_missing_record_or_grid_is_stale(tmp_path):
    cell, data = recorded(tmp_path)
    del data["tt_025C_1v80"][cell.name][grids.DIGEST]
    assert "no record" in grids.stale(data, "tt_025C_1v80", cell)
    assert grids.stale(data, "ss_100C_1v60", cell) == "no grid"


@pytest.mark.parametrize("text", ["", NETLIST.replace(".ends\n", ""),
                                  NETLIST.replace("prelay_inv_std_1 A", "prelay_inv_std_4 A")])
def test_missing_or_cut_subcircuit_fails(tmp_path, text):
    path = tmp_path / "cell.sp"
    path.write_text(text)
    with pytest.raises(grids.GridError, match="no complete .subckt prelay_inv_std_1"):
        grids.netlist_digest(Netlisted(path))
    with pytest.raises(grids.GridError, match="does not exist"):
        grids.netlist_digest(Netlisted(tmp_path / "absent.sp"))


def test_refinement_takes_the_stale_grid_alone(tmp_path, monkeypatch):
    from prelay import cells, netlist
    records = [{"name": name, "kind": "inv", "flavour": "std",
                "unit": {"wn_um": 0.65, "wp_um": 1.0, "l_um": 0.15}, "size": size}
               for name, size in (("prelay_inv_std_1", 1), ("prelay_inv_std_4", 4))]
    cell_list = tmp_path / "list.yaml"
    cell_list.write_text(yaml.safe_dump({
        "kit": "sky130_fd_sc_hd", "kit_cell": False,
        "corners": {"prelay": [{"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8,
                                "temp": 25}]},
        "cells": records}))
    build = tmp_path / "build"
    written = cells.read(cell_list)
    netlist.write_all(written, build, lambda text: None)
    data = {"tt_025C_1v80": {}}
    for cell in written.cells:
        data["tt_025C_1v80"].update(entry(**grids.record(cell))["tt_025C_1v80"])
        data["tt_025C_1v80"][cell.name] = data["tt_025C_1v80"].pop("cell_1")
    digest = data["tt_025C_1v80"]["prelay_inv_std_4"][grids.DIGEST]
    data["tt_025C_1v80"]["prelay_inv_std_4"][grids.DIGEST] = \
        digest[:-1] + ("0" if digest[-1] != "0" else "1")
    path = write(tmp_path, data)

    refined = []

    def start(engine, chosen, corner, header, models, log=print, **keywords):
        refined.extend(cell.name for cell in chosen)
        axes = {cell.name: {"A": (SLEWS, LOADS)} for cell in chosen}
        return axes, grids.SLEW_END, {cell.name: LOADS[-1] for cell in chosen}

    monkeypatch.setattr(grids, "own_start", start)
    monkeypatch.setattr(grids, "probe_settle",
                        lambda engine, chosen, *rest: {cell.name: (1.0, 10.0) for cell in chosen})
    monkeypatch.setattr(grids, "refine_cells", lambda engine, chosen, corner, header, models,
                        start, settle, log=print: {
                            cell.name: {"A": {edge: [SLEWS, LOADS] for edge in ("rise", "fall")}}
                            for cell in chosen})
    grids.run(cell_list, path, build, 1, log=lambda text: None)
    assert refined == ["prelay_inv_std_4"]
    after = grids.load(path)
    for cell in cells.read(cell_list).cells:
        cell.netlist = build / "netlist" / f"{cell.name}.sp"
        assert grids.stale(after, "tt_025C_1v80", cell) is None

    refined.clear()
    grids.run(cell_list, path, build, 1, log=lambda text: None)
    assert refined == []
    grids.run(cell_list, path, build, 1, log=lambda text: None, every=True)
    assert refined == ["prelay_inv_std_1", "prelay_inv_std_4"]
