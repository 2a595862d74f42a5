# ------------------------------------------------------------------
# test_tail.py  energy after the window, its bound and its deck
# ------------------------------------------------------------------
from pathlib import Path

import pytest

from prelay import characterise, liberty, spice, tail
from prelay.cells import Corner
from prelay.decks import Part, number

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "tail"
CORNER = Corner("tt_025C_1v80", "tt", 1.8, 25.0, "prelay")


# ---- bound ------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_bound_is_two_and_a_half_percent_of_a_large_value(sign):
    value = sign * 100.0
    assert tail.passes(2.499, value) and tail.passes(-2.499, value)
    assert not tail.passes(2.501, value) and not tail.passes(-2.501, value)


@pytest.mark.parametrize("value", [0.3, 0.0, -0.3, -39.0])
def test_bound_is_one_fj_near_zero_and_for_negative_values(value):
    assert tail.passes(0.999, value) and tail.passes(-0.999, value)
    assert not tail.passes(1.001, value) and not tail.passes(-1.001, value)


def test_least_energy_in_both_orders_and_on_a_tie():
    first = {(0.1, 0.01): {"energy": -0.002}, (0.2, 0.01): {"energy": 0.005}}
    second = {(0.1, 0.01): {"energy": 0.005}, (0.2, 0.01): {"energy": -0.002}}
    assert characterise.least_energy(first) == (0.1, 0.01)
    assert characterise.least_energy(second) == (0.2, 0.01)
    tie = {(0.2, 0.01): {"energy": 0.003}, (0.1, 0.01): {"energy": -0.003}}
    assert characterise.least_energy(tie) == (0.1, 0.01)
    with pytest.raises(characterise.CharacteriseError):
        characterise.least_energy({})


# ---- figures ------------------------------------------------------------------

POINT = {"related": "B", "edge": "rise", "slew": 0.01, "load": 0.0005, "state": "A",
         "tstop": 3e-9, "ramp_end": 1.2e-10}


def values(**changes):
    found = {"dcafter": 2e-13, "vend": 1.8, "tsettle": 0.5e-3 + 3e-9, "tlast": 10e-3,
             "qtail": 4e-16, "celsius": 25.0, "supply": 1.8}
    found.update(changes)
    return found


def test_tail_energy_by_hand():
    # 1.8 V times (0.4 fC less 0.2 pA over 0.5 ms) is 0.54 fJ
    energy, held = tail.energy(POINT, values(), 1.8)
    assert held == pytest.approx(0.5e-3)
    assert energy == pytest.approx(1.8 * (4e-16 - 2e-13 * 0.5e-3))


def test_unsettled_or_garbled_tail_fails():
    with pytest.raises(tail.TailError, match="by 10 ms"):
        tail.energy(POINT, values(tsettle=10e-3), 1.8)
    with pytest.raises(tail.TailError, match="dc supply current"):
        tail.energy(POINT, values(dcafter=-1e-13), 1.8)


class Job:
    def __init__(self, points):
        self.part = Part("tail", "energy_tail.sp.j2", {}, CORNER, points, {}, tail.MEASURES)


class Output:
    def __init__(self, found):
        self.values = found


def model(energy):
    edge = {"slews": [0.01, 0.1], "loads": [0.0005, 0.01],
            "delay": [[0.1, 0.2], [0.3, 0.4]], "transition": [[0.1, 0.2], [0.3, 0.4]],
            "energy": energy, "least": {"slew": 0.01, "load": 0.0005, "state": "A"}}
    return {"cell": "cell_a", "arcs": [{"related": "B", "sense": "negative_unate",
                                        "type": "combinational", "rise": dict(edge),
                                        "fall": dict(edge)}]}


def test_never_settled_run_names_the_arc(header):
    found = model([[0.0171, 0.02], [0.03, 0.04]])
    with pytest.raises(tail.TailError, match="cell_a B rise at tt_025C_1v80.*by 10 ms"):
        tail.figures(type("Cell", (), {"name": "cell_a"}), CORNER, header, Job([POINT]),
                     Output([values(tsettle=10e-3)]), found)


def test_missed_tail_leaves_the_table_out(header):
    found = model([[0.0171, 0.02], [0.03, 0.04]])
    cell = type("Cell", (), {"name": "cell_a"})
    kept = tail.figures(cell, CORNER, header, Job([POINT]), Output([values()]), found)
    assert kept[("B", "rise")]["table_fj"] == pytest.approx(17.1)
    assert kept[("B", "rise")]["status"] == "pass"
    over = tail.figures(cell, CORNER, header, Job([POINT]), Output([values(qtail=9e-16)]),
                        found)
    assert over[("B", "rise")]["tail_fj"] == pytest.approx(1.8 * (9e-16 - 1e-16) / 1e-15)
    lines = tail.apply(found, over)
    assert "B rise_power left out" in lines[0]
    assert "energy" not in found["arcs"][0]["rise"] and "energy" in found["arcs"][0]["fall"]
    assert found["arcs"][0]["rise"]["tail"]["status"] == "miss"
    with pytest.raises(tail.TailError, match="match no energy table"):
        tail.apply(model([[1.0, 1.0], [1.0, 1.0]]), {("C", "rise"): over[("B", "rise")]})


# ---- deck against a hand figure ------------------------------------------------

def test_tail_deck_gives_the_charging_energy_of_a_known_tail(tmp_path):
    """tailcell's VPWR charges 1 pF through 500 Mohm once A rises: vdd^2 C
    is 3.24 pJ after the edge, settled to 1 % of its 1.8 pA dc current in
    about 6.1 ms (12.2 time constants)."""
    ramp, stop = 0.1e-9 / 0.6, 3e-9
    circuit = {"models": str(CASE / "models.lib"), "netlist": str(CASE / "tailcell.sp"),
               "process": "tt", "cell": "tailcell",
               "ports": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], "output": "Y",
               "inputs": ["A"], "options": characterise.TRANSIENT_OPTIONS,
               "t0": number(characterise.T0), "released": False,
               "tail_end": number(tail.TAIL_END), "tail_step": number(tail.TAIL_STEP),
               "tail_share": number(tail.TAIL_SHARE)}
    columns = {"ramps": [number(ramp)], "loads": ["1e-15"], "steps": ["1e-12"],
               "stops": [number(stop)], "start_a": ["0"], "end_a": ["1.8"]}
    point = dict(POINT, edge="fall", tstop=stop, ramp_end=characterise.T0 + ramp)
    part = Part("tailcell A rise", "energy_tail.sp.j2", circuit, CORNER, [point], columns,
                tail.MEASURES)
    (output,) = spice.Engine(tmp_path, jobs=1).run_parts([part])
    found = output.values[0]
    assert found["dcafter"] == pytest.approx(1.8e-12, rel=1e-3)
    energy, held = tail.energy(point, found, 1.8)
    assert energy == pytest.approx(1.8 ** 2 * 1e-12, rel=0.01)
    assert held == pytest.approx(6.1e-3, rel=0.03)
