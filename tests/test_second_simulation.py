# ------------------------------------------------------------------
# test_second_simulation.py  inv_1 figures against other analyses
# ------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from prelay import characterise, decks, liberty, measure
from prelay.decks import number
from prelay.spice import Deck, Engine

CELL = "sky130_fd_sc_hd__inv_1"
# The slew axis ends at 1.5 ns and the settling times are those of inv_1 at
# tt_025C_1v80 in cells/grids.yaml, so the capacitance deck is the one that
# wrote the committed library's figures.
SLEWS = [0.0531329, 1.5]
LOADS = [0.00133517, 0.00356533]
SETTLE = (1.0, 64.0)
COMMITTED = Path(__file__).resolve().parent.parent / "liberty" / "calibration__tt_025C_1v80.lib"
TOLERANCE = 0.10


@pytest.fixture(scope="module")
def setting(tmp_path_factory, calibration, header, models):
    """inv_1 characterised on a 2x2 grid, written as Liberty and read back."""
    cell = next(c for c in calibration.cells if c.name == CELL)
    corner = calibration.corners[0]
    grid = {"A": {"rise": (SLEWS, LOADS), "fall": (SLEWS, LOADS)}}
    engine = Engine(tmp_path_factory.mktemp("build"), jobs=2)
    jobs = characterise.jobs_for(cell, corner, header, models, grid, SETTLE)
    outputs = engine.run_parts([job.part for job in jobs])
    model = characterise.tables(cell, corner, header, grid, jobs, outputs)
    model.update(area=1.0, area_note="")
    text = liberty.render("check", "check", header, corner, [model], "test")
    library = parse_liberty(text)
    written = library.get_groups("cell")[0]
    capacitance = [output for job, output in zip(jobs, outputs) if job.kind == "capacitance"]
    return {"cell": cell, "corner": corner, "engine": engine, "written": written,
            "models": models, "header": header, "capacitance": capacitance[0].values,
            "model": model}


def common(setting):
    cell = setting["cell"]
    return {"models": str(setting["models"]), "netlist": str(cell.netlist),
            "corner": setting["corner"], "cell": cell.name, "ports": cell.ports,
            "output": cell.output}


def pin(written, name):
    return next(p for p in written.get_groups("pin") if p.args[0] == name)


def charge_path(setting, pin_from, pin_to, output_from, output_to, count=181):
    """Charge (C) drawn by pin A from (pin_from, output_from) to (pin_to,
    output_to): the pin's small-signal capacitance along a sweep of the pin
    with the output held, then its transcapacitance to the output along a
    sweep of the output with the pin held."""
    pins = np.linspace(pin_from, pin_to, count)
    outputs = np.linspace(output_from, output_to, count)
    pin_levels = list(pins) + [pin_to] * count
    output_levels = [output_from] * count + list(outputs)
    acs = [1] * count + [0] * count
    measures = ("cin", *measure.GUARD)
    text = decks.render("charge_path.sp.j2", title="charge path inv_1 A", **common(setting),
                        gmin=number(characterise.GMIN), pin="A", frequency="1e6",
                        pin_levels=[number(v) for v in pin_levels],
                        output_levels=[number(v) for v in output_levels],
                        pin_acs=acs, output_acs=[1 - ac for ac in acs],
                        indices=range(2 * count))
    output = setting["engine"].run(Deck("charge path", text,
                                        [{"pin": a, "output": y}
                                         for a, y in zip(pin_levels, output_levels)],
                                        measures, [setting["corner"]] * (2 * count)))
    cin = np.array([point["cin"] for point in output.values])
    return np.trapezoid(cin[:count], pins) + np.trapezoid(cin[count:], outputs)


def test_capacitance_against_ac_charge_path(setting):
    """The charge of a rising pin up to the upper slew threshold and of a
    falling pin down to the input threshold is a function of the pin and
    output voltages alone in inv_1, so the small-signal capacitances
    integrated from the start state to the state that the transient reached
    at that level give it again."""
    vdd = setting["corner"].vdd
    upper = setting["header"].level("slew_upper_threshold", "rise", vdd)
    threshold = setting["header"].level("input_threshold", "fall", vdd)
    states = setting["capacitance"]
    assert len(states) == 1
    figures = states[0]
    scale = setting["header"].scale["capacitance"]
    rise = charge_path(setting, 0.0, upper, vdd, figures["orise"]) / upper / scale
    fall = -charge_path(setting, vdd, threshold, 0.0, figures["ofall"]) / (vdd - threshold) / scale
    settled = charge_path(setting, 0.0, vdd, vdd, 0.0) / vdd / scale

    written = pin(setting["written"], "A")
    print(f"capacitance rise {float(written['rise_capacitance']):.5g} pF, "
          f"fall {float(written['fall_capacitance']):.5g} pF, ac rise {rise:.5g} pF, "
          f"ac fall {fall:.5g} pF, ac over the whole swing {settled:.5g} pF")
    assert float(written["rise_capacitance"]) == pytest.approx(rise, rel=0.03)
    assert float(written["fall_capacitance"]) == pytest.approx(fall, rel=0.03)
    assert abs(rise - fall) > 2 * 0.03 * fall
    assert abs(settled - fall) > 2 * 0.03 * fall
    for edge in ("rise", "fall"):
        assert setting["model"]["switched"]["A"][edge] == pytest.approx(settled, rel=0.03)

    committed = next(cell for cell in liberty.parse_file(COMMITTED).get_groups("cell")
                     if liberty.text(cell.args[0]) == CELL)
    for name in ("rise_capacitance", "fall_capacitance"):
        assert float(pin(committed, "A")[name]) == pytest.approx(float(written[name]), rel=1e-3)


def test_leakage_against_held_transient(setting):
    vdd = setting["corner"].vdd
    written = {str(group["when"]).strip('"'): float(group["value"])
               for group in setting["written"].get_groups("leakage_power")}
    assert set(written) == {"A", "!A"}
    for when, levels in (("A", ["0", number(vdd)]), ("!A", [number(vdd), "0"])):
        text = decks.render("leakage_transient.sp.j2", title=f"leakage transient {when}",
                            **common(setting), gmin=number(characterise.GMIN),
                            inputs={"A": levels}, hold="150n", stop="200n")
        deck = Deck(f"leakage {when}", text, [{"when": when}], ("ipwr", "ipb", *measure.GUARD),
                    [setting["corner"]])
        values = setting["engine"].run(deck).values[0]
        second = measure.leakage({}, values, vdd) / setting["header"].scale["power"]
        print(f"leakage {when}: {written[when]:.5g} nW, transient {second:.5g} nW")
        assert written[when] == pytest.approx(second, rel=TOLERANCE), when
    assert written["A"] > 3 * written["!A"]


def test_internal_energy_per_edge_against_load_ammeter(setting):
    """rise_power and fall_power read back each against supply charge less
    the charge that went into the load and less leakage."""
    vdd = setting["corner"].vdd
    scale = setting["header"].scale
    slew, load = SLEWS[0], LOADS[0]
    ramp = slew * scale["time"] / 0.6
    t0, settle = 0.1e-9, 2e-9
    t1, t2 = t0 + ramp, t0 + ramp + settle
    t3, stop = t2 + ramp, t2 + ramp + settle
    measures = ("ileak", "qsupply1", "qbody1", "qload1", "qsupply2", "qbody2", "qload2",
                "isecond", "ibodysecond", *measure.GUARD)
    text = decks.render("supply_energy.sp.j2", title="supply energy inv_1", **common(setting),
                        options=characterise.TRANSIENT_OPTIONS, pin="A", side_levels={},
                        first=number(vdd), second="0", t0=number(t0), t1=number(t1),
                        t2=number(t2), t3=number(t3), stop=number(stop), step="1e-12",
                        held=number(t2 - 0.1e-9),
                        load=number(load * scale["capacitance"]), measures=measures)
    values = setting["engine"].run(Deck("supply energy", text, [{}], measures,
                                        [setting["corner"]])).values[0]

    leak_first = values["ileak"]
    leak_second = -(values["isecond"] + values["ibodysecond"])
    assert values["qload1"] == pytest.approx(load * scale["capacitance"] * vdd, rel=0.01)
    rise = (-vdd * (values["qsupply1"] + values["qbody1"]) - vdd * values["qload1"]
            - vdd * (leak_first * t0 + leak_second * (t2 - t0)))
    fall = (-vdd * (values["qsupply2"] + values["qbody2"])
            - vdd * (leak_second * (t3 - t2) + leak_first * (stop - t3)))

    power = pin(setting["written"], "Y").get_groups("internal_power")[0]
    written = {}
    for group in ("rise_power", "fall_power"):
        table = power.get_groups(group)[0]
        written[group] = float(table.get_array("values")[0][0]) * scale["energy"]
        assert float(table.get_array("index_1")[0][0]) == pytest.approx(slew)
        assert float(table.get_array("index_2")[0][0]) == pytest.approx(load)

    print(f"rise_power {written['rise_power']:.4g} J, second {rise:.4g} J; "
          f"fall_power {written['fall_power']:.4g} J, second {fall:.4g} J")
    assert written["rise_power"] == pytest.approx(rise, rel=TOLERANCE)
    assert written["fall_power"] == pytest.approx(fall, rel=TOLERANCE)
    # the two edges differ by more than twice the tolerance, so a swap fails
    assert abs(rise - fall) > 2 * TOLERANCE * max(abs(rise), abs(fall))


# ---- released three-state output ----------------------------------------

EBUFN = "sky130_fd_sc_hd__ebufn_2"
Z_TOLERANCE = 0.05


@pytest.fixture(scope="module")
def ebufn_written(tmp_path_factory, calibration, header, models):
    """ebufn_2 characterised on a 2x2 grid, written as Liberty and read back."""
    cell = next(c for c in calibration.cells if c.name == EBUFN)
    corner = calibration.corners[0]
    axes = ([0.0531329, 0.122474], [0.0040093800, 0.0106732])
    grid = {"A": {"rise": axes, "fall": axes},
            "TE_B": {table: axes for table in ("rise", "fall", "disable_rise", "disable_fall")}}
    engine = Engine(tmp_path_factory.mktemp("build"), jobs=2)
    jobs = characterise.jobs_for(cell, corner, header, models, grid, (2.0, 67.0))
    outputs = engine.run_parts([job.part for job in jobs])
    model = characterise.tables(cell, corner, header, grid, jobs, outputs)
    model.update(area=1.0, area_note="")
    written = parse_liberty(liberty.render("check", "check", header, corner, [model], "test"))
    return cell, corner, engine, written.get_groups("cell")[0]


def ac_capacitance(cell, corner, engine, models, levels):
    """Charge over swing of Z from the small-signal capacitance along a dc
    sweep of Z, the other pins held at levels."""
    vdd = corner.vdd
    biases = np.linspace(0.0, vdd, 181)
    text = decks.render("admittance.sp.j2", title=f"admittance Z {levels}",
                        models=str(models), netlist=str(cell.netlist), corner=corner,
                        cell=cell.name, ports=cell.ports, output=cell.output,
                        gmin=number(characterise.GMIN), pin="Z", side_pins=list(levels),
                        side_levels={pin: number(vdd * level) for pin, level in levels.items()},
                        load=None, frequency="1e6", biases=[number(b) for b in biases],
                        indices=range(len(biases)), measures=("cin", *measure.GUARD))
    output = engine.run(Deck(f"admittance Z {levels}", text, [{"bias": b} for b in biases],
                             ("cin", *measure.GUARD), [corner] * len(biases)))
    cin = np.array([point["cin"] for point in output.values])
    return np.trapezoid(cin, biases) / vdd / 1e-12


def test_released_output_capacitance_against_ac_admittance(ebufn_written, models):
    """Z is written with the driver off, the largest of the released states,
    and differs from the value with the driver on by more than the limit."""
    cell, corner, engine, written = ebufn_written
    released = max(ac_capacitance(cell, corner, engine, models, {"A": a, "TE_B": 1})
                   for a in (0, 1))
    driven = max(ac_capacitance(cell, corner, engine, models, {"A": a, "TE_B": 0})
                 for a in (0, 1))
    z = pin(written, "Z")
    print(f"Z rise {float(z['rise_capacitance']):.5g} pF, fall {float(z['fall_capacitance']):.5g} pF, "
          f"ac released {released:.5g} pF, ac driven {driven:.5g} pF")
    for name in ("rise_capacitance", "fall_capacitance"):
        assert float(z[name]) == pytest.approx(released, rel=Z_TOLERANCE), name
    assert abs(driven - released) > 2 * Z_TOLERANCE * released
    assert str(z["three_state"]).strip('"') == "TE_B"
