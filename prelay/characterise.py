# ------------------------------------------------------------------
# characterise.py  decks, runs and tables for one cell and corner
# ------------------------------------------------------------------
import itertools
from dataclasses import dataclass, field

import numpy as np

from prelay import decks, logic, measure
from prelay.decks import number
from prelay.spice import Deck

# ---- method constants -----------------------------------------------

T0 = 0.1e-9              # ramp start after the initial operating point
MAX_POINTS = 100         # points per ngspice session
STEP_SHARE = 25          # time step is the ramp over this, within the bounds below
STEP_MIN = 1e-12
STEP_LIMIT = 10e-12      # largest step, or the window over WINDOW_STEPS if longer
WINDOW_STEPS = 400
CAP_SLEW = 0.1e-9        # 20-80% time of the capacitance ramp
CAP_LOAD = 1e-15
GMIN = 1e-15
TRANSIENT_OPTIONS = f"gmin={GMIN:g} reltol=1e-4 trtol=1"

DELAY_MEASURES = ("tin", "tout", "tlo", "thi", "qpwr", "qpb", "ipwr0", "ipb0",
                  "ipwr1", "ipb1", "vend")
CAP_MEASURES = ("qrise", "qfall", "vmid", "vend")
LEAKAGE_MEASURES = ("ipwr", "ipb", "vout")
OPPOSITE = {"rise": "fall", "fall": "rise"}


class CharacteriseError(Exception):
    pass


@dataclass
class Job:
    deck: object
    kind: str
    key: tuple
    indices: list = field(default_factory=list)


def _ramp_share(header, edge):
    lower = header.thresholds[f"slew_lower_threshold_pct_{edge}"]
    upper = header.thresholds[f"slew_upper_threshold_pct_{edge}"]
    return (upper - lower) / 100.0 * header.derate


def _common(cell, corner, models):
    return {"models": str(models), "netlist": str(cell.netlist), "corner": corner,
            "cell": cell.name, "ports": cell.ports, "output": cell.output}


def time_step(ramp, window):
    return min(max(ramp / STEP_SHARE, STEP_MIN), max(STEP_LIMIT, window / WINDOW_STEPS))


def input_edge(sense, output_edge):
    return output_edge if sense == "positive_unate" else OPPOSITE[output_edge]


# ---- delay decks ----------------------------------------------------

def window(settle, load):
    """Settling time after the ramp: a floor plus a time per unit of load."""
    return settle[0] + settle[1] * load


def delay_jobs(cell, corner, header, models, points, settle):
    """Decks for the (slew, load) points of every arc and output edge, in
    library units, with every sensitising side state."""
    scale = header.scale
    jobs = []
    for related in cell.inputs:
        sense = logic.timing_sense(cell.function, related, cell.inputs)
        if sense == "non_unate":
            raise CharacteriseError(f"{cell.name}: arc from {related} is non-unate, "
                                    "which this characteriser does not time yet")
        for edge in ("rise", "fall"):
            pairs = list(points[related].get(edge, []))
            if not pairs:
                continue
            in_edge = input_edge(sense, edge)
            share = _ramp_share(header, in_edge)
            for side in logic.side_states(cell.function, related, cell.inputs):
                state = logic.state_name(side)
                levels = {pin: number(corner.vdd * side.get(pin, 0)) for pin in cell.inputs}
                for start in range(0, len(pairs), MAX_POINTS):
                    chunk = pairs[start:start + MAX_POINTS]
                    deck_points, steps, stops, ends = [], [], [], []
                    for slew, load in chunk:
                        ramp = slew * scale["time"] / share
                        settle_time = window(settle, load) * scale["time"]
                        stop = T0 + ramp + settle_time
                        step = time_step(ramp, settle_time)
                        deck_points.append({"slew": slew * scale["time"],
                                            "load": load * scale["capacitance"],
                                            "tstop": stop})
                        steps.append(step)
                        stops.append(stop)
                        ends.append(stop - step / 2)
                    name = (f"{cell.name} {related} {in_edge} to {cell.output} {edge} "
                            f"{state} {start // MAX_POINTS}")
                    vdd = corner.vdd
                    text = decks.render(
                        "delay.sp.j2", title=f"delay {name}", **_common(cell, corner, models),
                        options=TRANSIENT_OPTIONS,
                        t0=number(T0), ramp_share=number(share), levels=levels,
                        related=related,
                        start=number(0 if in_edge == "rise" else vdd),
                        end=number(vdd if in_edge == "rise" else 0),
                        slews=[number(p["slew"]) for p in deck_points],
                        loads=[number(p["load"]) for p in deck_points],
                        steps=[number(s) for s in steps], stops=[number(s) for s in stops],
                        ends=[number(s) for s in ends],
                        indices=range(len(deck_points)),
                        input_level=number(header.level("input_threshold", in_edge, vdd)),
                        input_edge=in_edge,
                        output_level=number(header.level("output_threshold", edge, vdd)),
                        output_edge=edge,
                        lower_level=number(header.level("slew_lower_threshold", edge, vdd)),
                        upper_level=number(header.level("slew_upper_threshold", edge, vdd)),
                        measures=DELAY_MEASURES)
                    deck = Deck(name, text, deck_points, DELAY_MEASURES)
                    jobs.append(Job(deck, "delay", (related, edge, state), chunk))
    return jobs


def delay_values(corner, header, jobs, outputs):
    """Slowest side state at every point: (related, edge) to {(slew, load): figures}."""
    scale = header.scale
    found = {}
    for job, output in zip(jobs, outputs):
        if job.kind != "delay":
            continue
        related, edge, state = job.key
        store = found.setdefault((related, edge), {}).setdefault(state, {})
        for pair, point, values in zip(job.indices, job.deck.points, output.values):
            try:
                figures = measure.timing(point, values, edge, corner.vdd, header.derate)
            except measure.MeasureError as error:
                raise measure.MeasureError(f"{job.deck.name}: {error}") from None
            store[pair] = (figures["delay"] / scale["time"],
                           figures["transition"] / scale["time"],
                           figures["energy"] / scale["energy"])

    chosen = {}
    for arc, states in found.items():
        pairs = sorted(next(iter(states.values())))
        arrays = {}
        for state, store in states.items():
            if sorted(store) != pairs:
                raise CharacteriseError(f"side states of {arc} were run on different points")
            arrays[state] = {figure: np.array([store[pair][index] for pair in pairs])
                             for index, figure in enumerate(("delay", "transition", "energy"))}
        slowest = measure.slowest(arrays)
        chosen[arc] = {pair: {figure: float(slowest[figure][n])
                              for figure in ("delay", "transition", "energy")}
                       | {"state": slowest["state"][n]}
                       for n, pair in enumerate(pairs)}
    return chosen


# ---- capacitance and leakage decks ----------------------------------

def capacitance_jobs(cell, corner, header, models, settle):
    share = _ramp_share(header, "rise")
    ramp = CAP_SLEW / share
    settle_time = settle[0] * header.scale["time"]
    t1 = T0 + ramp + settle_time
    stop = t1 + ramp + settle_time
    step = time_step(ramp, settle_time)
    jobs = []
    for pin in cell.inputs:
        sides = [name for name in cell.inputs if name != pin]
        states = logic.side_states(cell.function, pin, cell.inputs)
        points = [{"pin": pin, "state": logic.state_name(side)} for side in states]
        side_levels = {name: [number(corner.vdd * side[name]) for side in states]
                       for name in sides}
        name = f"{cell.name} {pin} capacitance"
        text = decks.render(
            "capacitance.sp.j2", title=f"capacitance {name}", **_common(cell, corner, models),
            options=TRANSIENT_OPTIONS,
            pin=pin, side_pins=sides, side_levels=side_levels, t0=number(T0),
            ramp=number(ramp), t1=number(t1), stop=number(stop), end=number(stop - step / 2),
            step=number(step), load=number(CAP_LOAD), indices=range(len(points)),
            measures=CAP_MEASURES)
        jobs.append(Job(Deck(name, text, points, CAP_MEASURES), "capacitance", (pin,), states))
    return jobs


def leakage_states(cell):
    return [dict(zip(cell.inputs, levels))
            for levels in itertools.product((0, 1), repeat=len(cell.inputs))]


def when(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def leakage_job(cell, corner, models):
    states = leakage_states(cell)
    points = [{"when": when(state)} for state in states]
    levels = {pin: [number(corner.vdd * state[pin]) for state in states] for pin in cell.inputs}
    name = f"{cell.name} leakage"
    text = decks.render(
        "leakage.sp.j2", title=f"leakage {name}", **_common(cell, corner, models),
        inputs=cell.inputs, levels=levels, gmin=number(GMIN),
        indices=range(len(points)), measures=LEAKAGE_MEASURES)
    return Job(Deck(name, text, points, LEAKAGE_MEASURES), "leakage", ())


def grid_points(grid):
    return {related: {edge: list(itertools.product(*grid[related][edge]))
                      for edge in ("rise", "fall")} for related in grid}


def jobs_for(cell, corner, header, models, grid, settle):
    return (delay_jobs(cell, corner, header, models, grid_points(grid), settle)
            + capacitance_jobs(cell, corner, header, models, settle)
            + [leakage_job(cell, corner, models)])


# ---- tables ---------------------------------------------------------

def _settled(vdd, value, level, where):
    if abs(value - level) > 0.01 * vdd:
        raise measure.MeasureError(f"{where}: output at {value:.4g} V, expected {level:.4g} V")


def tables(cell, corner, header, grid, jobs, outputs):
    """Model of one cell in library units from the finished runs."""
    scale = header.scale
    vdd = corner.vdd
    timing = delay_values(corner, header, jobs, outputs)
    capacitance = {pin: {"rise": [], "fall": []} for pin in cell.inputs}
    leakage = []

    for job, output in zip(jobs, outputs):
        deck = job.deck
        if job.kind == "capacitance":
            (pin,) = job.key
            for side, point, values in zip(job.indices, deck.points, output.values):
                level_high = cell.function({**side, pin: 1}) * vdd
                level_low = vdd - level_high
                _settled(vdd, values["vmid"], level_high, f"{deck.name} {point['state']}")
                _settled(vdd, values["vend"], level_low, f"{deck.name} {point['state']}")
                figures = measure.capacitance(point, values, vdd)
                for edge in ("rise", "fall"):
                    capacitance[pin][edge].append(figures[edge] / scale["capacitance"])
        elif job.kind == "leakage":
            for state, point, values in zip(leakage_states(cell), deck.points, output.values):
                _settled(vdd, values["vout"], cell.function(state) * vdd,
                         f"{deck.name} {point['when']}")
                power = measure.leakage(point, values, vdd) / scale["power"]
                leakage.append({"when": point["when"], "value": power})

    arcs = []
    for related in cell.inputs:
        arc = {"related": related,
               "sense": logic.timing_sense(cell.function, related, cell.inputs)}
        for edge in ("rise", "fall"):
            slews, loads = grid[related][edge]
            values = timing[(related, edge)]
            arc[edge] = {"slews": list(slews), "loads": list(loads),
                         "states": sorted({values[pair]["state"] for pair in values})}
            for figure in ("delay", "transition", "energy"):
                arc[edge][figure] = [[values[(slew, load)][figure] for load in loads]
                                     for slew in slews]
        arcs.append(arc)

    pins = {pin: {edge: max(values) for edge, values in capacitance[pin].items()}
            for pin in cell.inputs}
    return {"cell": cell.name, "output": cell.output, "function": cell.function.text,
            "inputs": cell.inputs, "pins": pins, "arcs": arcs, "leakage": leakage,
            "cell_leakage": float(np.mean([entry["value"] for entry in leakage]))}

