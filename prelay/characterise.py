# ------------------------------------------------------------------
# characterise.py  decks, runs and tables for one cell and corner
# ------------------------------------------------------------------
import itertools
from dataclasses import dataclass, field

import numpy as np

from prelay import logic, measure
from prelay.decks import Part, number

# ---- method constants -----------------------------------------------

T0 = 0.1e-9              # ramp start after the initial operating point
STEP_SHARE = 25          # time step is the ramp over this, within the bounds below
STEP_MIN = 1e-12
EDGE_FLOOR = 0.1e-12     # least step of an output edge, against a garbled edge time
STEP_LIMIT = 10e-12      # largest step, or the window over WINDOW_STEPS if longer
WINDOW_STEPS = 400
OUTPUT_CAP_SLEW = 0.1e-9  # 20-80% time of the ramp on a released output
CAP_LOAD = 1e-15
GMIN = 1e-15
R_PULL = 50e3            # disable arcs: pull to the opposite rail, ohm
DISABLE_MOVE = 0.1       # disable arcs: output move that ends the delay, share of vdd
DISABLE_HELD = 0.2       # disable arcs: held level must lie this near its rail, share of vdd
WINDOW_SETTLES = 3       # delay decks run for this many settling times after the ramp
TRANSIENT_OPTIONS = f"gmin={GMIN:g} reltol=1e-4 trtol=1 method=gear"

DELAY_MEASURES = ("tin", "tout", "tlo", "thi", "qpwr", "qpb", "vend", "tedge", "hstep",
                  *measure.GUARD)
DISABLE_MEASURES = ("tin", "held", "tout", *measure.GUARD)
CAP_MEASURES = ("qrise", "qfall", "qrise_all", "qfall_all", "orise", "ofall", "vmid", "vend",
                *measure.GUARD)
LEAKAGE_MEASURES = ("ipwr", "ipb", "vout", *measure.GUARD)
OPPOSITE = {"rise": "fall", "fall": "rise"}


class CharacteriseError(Exception):
    pass


@dataclass
class Job:
    part: Part
    kind: str
    key: tuple
    indices: list = field(default_factory=list)
    states: tuple = ()     # input levels before and after the edge


def _swing_share(header, edge):
    lower = header.thresholds[f"slew_lower_threshold_pct_{edge}"]
    upper = header.thresholds[f"slew_upper_threshold_pct_{edge}"]
    return (upper - lower) / 100.0


def _ramp_share(header, edge):
    return _swing_share(header, edge) * header.derate


def circuit(cell, corner, models):
    """Deck values that the parts of one session share."""
    return {"models": str(models), "netlist": str(cell.netlist), "process": corner.process,
            "cell": cell.name, "ports": cell.ports, "output": cell.output,
            "inputs": list(cell.inputs)}


def edge_levels(cell, related, side, in_edge, vdd):
    """Start and end level of every input, by list name: the related pin
    ramps and the others hold their side state."""
    columns = {}
    for pin in cell.inputs:
        if pin == related:
            start, end = (0, vdd) if in_edge == "rise" else (vdd, 0)
        else:
            start = end = vdd * side.get(pin, 0)
        columns[f"start_{pin.lower()}"] = number(start)
        columns[f"end_{pin.lower()}"] = number(end)
    return columns


def repeat(values, count):
    """Lists of a part whose values are equal at each of its points."""
    return {name: [value] * count for name, value in values.items()}


def transient_options(cell):
    """Transient options of every deck, with those that the cell's flavour
    sets in their place."""
    settings = dict(item.split("=") for item in TRANSIENT_OPTIONS.split())
    if cell.design is not None:
        settings.update(item.split("=") for item in cell.design.flavour.options.split())
    return " ".join(f"{name}={value}" for name, value in settings.items())


def time_step(ramp, window):
    return min(max(ramp / STEP_SHARE, STEP_MIN), max(STEP_LIMIT, window / WINDOW_STEPS))


def point_step(step, edge):
    """Largest time step of a delay point's edge: the ramp's step, or the
    output edge's where that is finer. edge is the output's full swing time
    as the first transient of the point measures it.

    The edge's step has no floor at STEP_MIN. A step of exactly 1 ps after a
    slow ramp left the run's last time point a whole number of steps and a
    half from the ramp's end, where ngspice stopped with "timestep too
    small" (doc/method.rst, section 3)."""
    return min(step, max(EDGE_FLOOR, edge / STEP_SHARE))


def input_edge(sense, output_edge):
    return output_edge if sense == "positive_unate" else OPPOSITE[output_edge]


# ---- arcs -----------------------------------------------------------

@dataclass
class Arc:
    related: str
    type: str
    sense: str
    tables: dict          # grid key to output edge


def cell_arcs(cell):
    """Timing arcs of a cell: combinational arcs from the function's pins,
    enable and disable arcs from the three-state condition's pins."""
    arcs = []
    enable_pins = cell.three_state.pins if cell.three_state is not None else []
    for related in cell.inputs:
        if related in cell.function.pins and related in enable_pins:
            raise CharacteriseError(f"{cell.name}: {related} is both a data and an enable pin, "
                                    "which this characteriser does not time")
        if related in cell.function.pins:
            sense = logic.timing_sense(cell.function, related, cell.inputs, cell.three_state)
            if sense == "non_unate":
                raise CharacteriseError(f"{cell.name}: arc from {related} is non-unate, "
                                        "which this characteriser does not time yet")
            arcs.append(Arc(related, "combinational", sense, {"rise": "rise", "fall": "fall"}))
        elif related in enable_pins:
            enabling = {level for _, _, level in
                        logic.enable_states(cell.function, cell.three_state, related, cell.inputs)}
            if len(enabling) != 1:
                raise CharacteriseError(f"{cell.name}: {related} does not enable {cell.output} "
                                        "at one level")
            high = enabling.pop() == 1
            arcs.append(Arc(related, "three_state_enable",
                            "positive_unate" if high else "negative_unate",
                            {"rise": "rise", "fall": "fall"}))
            arcs.append(Arc(related, "three_state_disable",
                            "negative_unate" if high else "positive_unate",
                            {"disable_rise": "rise", "disable_fall": "fall"}))
    return arcs


def arc_states(cell, arc, edge):
    """Input edge and side states of one arc and output edge.

    A disable arc's rise is the output leaving a driven 0 and its fall the
    output leaving a driven 1, as Liberty reads cell_rise and cell_fall of a
    three_state_disable arc."""
    if arc.type == "combinational":
        sides = logic.side_states(cell.function, arc.related, cell.inputs, cell.three_state)
        return input_edge(arc.sense, edge), sides
    driven = 1 if edge == "rise" else 0
    if arc.type == "three_state_disable":
        driven = 1 - driven
    found = logic.enable_states(cell.function, cell.three_state, arc.related, cell.inputs)
    sides = [side for side, level, _ in found if level == driven]
    if not sides:
        raise CharacteriseError(f"{cell.name}: no state drives {cell.output} to {driven} "
                                f"from {arc.related}")
    enabling = "rise" if found[0][2] == 1 else "fall"
    return (enabling if arc.type == "three_state_enable" else OPPOSITE[enabling]), sides


# ---- delay decks ----------------------------------------------------

def window(settle, load):
    """Settling time after the ramp: a floor plus a time per unit of load."""
    return settle[0] + settle[1] * load


def delay_window(ramp, settle_time):
    """Time step, window end and ramp end of a delay point (s).

    The window runs for WINDOW_SETTLES settling times after the ramp,
    because the supply current needs up to about three times as long as
    the output to come within 1 % of its dc level. The step follows one
    settling time, so that the longer window does not coarsen the edge."""
    return time_step(ramp, settle_time), T0 + ramp + WINDOW_SETTLES * settle_time, T0 + ramp


def point_window(header, in_edge, settle, slew, load):
    """Ramp, time step, window end and ramp end (s) of a delay point given
    in library units, as the tables run it."""
    ramp = slew * header.scale["time"] / _ramp_share(header, in_edge)
    return (ramp, *delay_window(ramp, window(settle, load) * header.scale["time"]))


def tail_split(ramp, settle_time, step, stop):
    """Coarse step, split time and whether a delay point runs as two
    transients: one over the whole window at the coarse step, whose supply
    charge after the split and whose window-end figures are taken, and one
    at the point's step up to the split, one settling time after the ramp,
    which gives the edge and the charge before the split. Two transients
    are run only where they take fewer time points than one."""
    coarse = max(STEP_LIMIT, settle_time / WINDOW_STEPS)
    split = T0 + ramp + settle_time
    return coarse, split, split / step + stop / coarse < stop / step


def run_end(stop, step):
    """End of the transient of a delay point: half a step past its window,
    because Gear runs that ended on the window stopped at their last point."""
    return stop + step / 2


def delay_jobs(cell, corner, header, models, points, settle, fixed_step=None):
    """Parts for the (slew, load) points of every arc and table, in library
    units, with every sensitising side state. A fixed step, at most
    STEP_MIN, runs every point as one transient at that step (a reference
    run for method studies and tests)."""
    if fixed_step is not None and not 0 < fixed_step <= STEP_MIN:
        raise CharacteriseError(f"a fixed step must lie in (0, {STEP_MIN:g}] s, not "
                                f"{fixed_step:g} s")
    scale = header.scale
    vdd = corner.vdd
    jobs = []
    for arc in cell_arcs(cell):
        for table, edge in arc.tables.items():
            pairs = list(points.get(arc.related, {}).get(table, []))
            if not pairs:
                continue
            in_edge, sides = arc_states(cell, arc, edge)
            share = _ramp_share(header, in_edge)
            disable = arc.type == "three_state_disable"
            released = arc.type == "three_state_enable"
            measures = DISABLE_MEASURES if disable else DELAY_MEASURES
            for side in sides:
                state = logic.state_name(side)
                names = ("ramps", "loads", "steps", "stops", "runs", "ends")
                if not disable:
                    names += ("coarses", "coarse_runs", "splits", "split_runs", "twos",
                              "edge_shares")
                labels, columns = [], {name: [] for name in names}
                for slew, load in pairs:
                    ramp = slew * scale["time"] / share
                    capacitance = load * scale["capacitance"]
                    settle_time = window(settle, load) * scale["time"]
                    if disable:
                        settle_time += R_PULL * capacitance
                        stop = T0 + ramp + settle_time
                        step = time_step(ramp, settle_time)
                    else:
                        step, stop, _ = delay_window(ramp, settle_time)
                        step = step if fixed_step is None else fixed_step
                    labels.append({"slew": slew * scale["time"], "load": capacitance,
                                   "tstop": stop, "ramp_end": T0 + ramp, "step": step})
                    for name, value in (("ramps", ramp), ("loads", capacitance),
                                        ("steps", step), ("stops", stop),
                                        ("runs", run_end(stop, step)),
                                        ("ends", stop - step / 2)):
                        columns[name].append(number(value))
                    if not disable:
                        coarse, split, two = tail_split(ramp, settle_time, step, stop)
                        for name, value in (("coarses", coarse),
                                            ("coarse_runs", run_end(stop, coarse)),
                                            ("splits", split),
                                            ("split_runs", run_end(split, step)),
                                            ("edge_shares",
                                             _swing_share(header, edge) * STEP_SHARE)):
                            columns[name].append(number(value))
                        columns["twos"].append("1" if two and fixed_step is None else "0")
                fixed = {**edge_levels(cell, arc.related, side, in_edge, vdd),
                         "related": arc.related,
                         "input_levels": number(header.level("input_threshold", in_edge, vdd)),
                         "input_edges": in_edge, "output_edges": edge}
                values = dict(circuit(cell, corner, models), options=transient_options(cell),
                              t0=number(T0), edge_floor=number(EDGE_FLOOR))
                if disable:
                    template = "disable.sp.j2"
                    values["pull"] = number(R_PULL)
                    fixed.update(pull_levels=number(vdd if edge == "rise" else 0),
                                 moves=number((1 if edge == "rise" else -1) * DISABLE_MOVE * vdd))
                else:
                    template = "delay.sp.j2"
                    values["released"] = released
                    fixed.update(
                        output_levels=number(header.level("output_threshold", edge, vdd)),
                        lower_levels=number(header.level("slew_lower_threshold", edge, vdd)),
                        upper_levels=number(header.level("slew_upper_threshold", edge, vdd)))
                    if released:
                        fixed["initials"] = number(0 if edge == "rise" else vdd)
                columns.update(repeat(fixed, len(pairs)))
                name = (f"{cell.name} {arc.related} {in_edge} to {cell.output} {table} "
                        f"{state} {corner.name}")
                part = Part(name, template, values, corner, labels, columns, measures)
                before = {pin: side.get(pin, int(in_edge == "fall")) for pin in cell.inputs}
                after = {pin: side.get(pin, int(in_edge == "rise")) for pin in cell.inputs}
                jobs.append(Job(part, "disable" if disable else "delay",
                                (arc.related, table, state), pairs, (before, after)))
    return jobs


def delay_values(corner, header, jobs, outputs, dc=None):
    """Slowest side state at every point: (related, table) to {(slew, load): figures}.

    With dc (the leakage deck's figures by ``when``, power and current in
    SI units) the internal energy is taken too."""
    scale = header.scale
    found = {}
    for job, output in zip(jobs, outputs):
        if job.kind not in ("delay", "disable"):
            continue
        related, table, state = job.key
        edge = table.removeprefix("disable_")
        store = found.setdefault((related, table), {}).setdefault(state, {})
        for pair, point, values in zip(job.indices, job.part.points, output.values):
            try:
                if job.kind == "disable":
                    figures = measure.disable(point, values, edge, corner.vdd, DISABLE_HELD)
                else:
                    figures = measure.timing(point, values, edge, corner.vdd, header.derate)
                    measure.window(point, values, edge, corner.vdd)
                    measure.step_used(point, values["hstep"], point_step(
                        point["step"], values["tedge"] / _swing_share(header, edge)))
                    if dc is not None:
                        before, after = (when(state) for state in job.states)
                        figures["energy"] = measure.internal_energy(
                            point, values, edge, corner.vdd,
                            measure.state_leakage(dc, before)[0],
                            measure.state_leakage(dc, after)[0])
            except measure.MeasureError as error:
                raise measure.MeasureError(f"{job.part.name}: {error}") from None
            store[pair] = {"delay": figures["delay"] / scale["time"]}
            if job.kind == "delay":
                store[pair]["transition"] = figures["transition"] / scale["time"]
                if dc is not None:
                    store[pair]["energy"] = figures["energy"] / scale["energy"]

    chosen = {}
    for arc, states in found.items():
        pairs = sorted(next(iter(states.values())))
        names = list(next(iter(states.values()))[pairs[0]])
        arrays = {}
        for state, store in states.items():
            if sorted(store) != pairs:
                raise CharacteriseError(f"side states of {arc} were run on different points")
            arrays[state] = {figure: np.array([store[pair][figure] for pair in pairs])
                             for figure in names}
        slowest = measure.slowest(arrays)
        chosen[arc] = {pair: {figure: float(slowest[figure][n]) for figure in names}
                       | {"state": slowest["state"][n]}
                       for n, pair in enumerate(pairs)}
    return chosen


# ---- capacitance and leakage decks ----------------------------------

def capacitance_states(cell, pin):
    """Levels of the other inputs at which a pin's capacitance is taken: the
    sensitising states of a data pin, every state of an enable pin, and the
    released states of a three-state output."""
    if pin == cell.output:
        return [state for state in leakage_states(cell) if cell.drive(state) is None]
    if pin in cell.function.pins:
        return logic.side_states(cell.function, pin, cell.inputs, cell.three_state)
    return [side for side, _, _ in
            logic.enable_states(cell.function, cell.three_state, pin, cell.inputs)]


def capacitance_pins(cell):
    return list(cell.inputs) + ([cell.output] if cell.three_state is not None else [])


def capacitance_swings(cell, pin, header):
    """Share of vdd over which the charge of a rising and a falling pin is
    taken: for an input, a rising pin up to the upper slew threshold and a
    falling pin down to the input threshold (method section 4); the full
    swing to the settled state for a released output."""
    if pin == cell.output:
        return 1.0, 1.0
    return (header.level("slew_upper_threshold", "rise", 1.0),
            1.0 - header.level("input_threshold", "fall", 1.0))


def slew_end(grid, pin):
    """End of the slew axes of the arcs related to a pin, the pin's
    max_transition (library time units)."""
    ends = [axes[0][-1] for axes in grid.get(pin, {}).values()]
    if not ends:
        raise CharacteriseError(f"no arc is related to pin {pin}, so it has no max_transition")
    return max(ends)


def capacitance_ramp(cell, pin, header, grid):
    """20-80 % time (s) of the ramp that drives a pin in the capacitance
    deck: the pin's max_transition for an input, the slowest edge that the
    library lets a net carry into it, and OUTPUT_CAP_SLEW for a released
    output, whose charge over the whole swing does not depend on it."""
    if pin == cell.output:
        return OUTPUT_CAP_SLEW
    return slew_end(grid, pin) * header.scale["time"]


def capacitance_jobs(cell, corner, header, models, settle, grid):
    share = _ramp_share(header, "rise")
    settle_time = settle[0] * header.scale["time"]
    jobs = []
    for pin in capacitance_pins(cell):
        ramp = capacitance_ramp(cell, pin, header, grid) / share
        t1 = T0 + ramp + settle_time
        stop = t1 + ramp + settle_time
        step = time_step(ramp, settle_time)
        sources = list(cell.inputs) + ([pin] if pin == cell.output else [])
        states = capacitance_states(cell, pin)
        points = [{"pin": pin, "state": logic.state_name(side)} for side in states]
        rise_swing, fall_swing = capacitance_swings(cell, pin, header)
        ends = ((t1, stop) if pin == cell.output
                else (T0 + ramp * rise_swing, t1 + ramp * fall_swing))
        columns = repeat({"ramps": number(ramp), "t1s": number(t1), "stops": number(stop),
                          "ends": number(stop - step / 2), "steps": number(step), "pins": pin,
                          "rise_ends": number(ends[0]), "fall_ends": number(ends[1])},
                         len(states))
        for source in sources:
            columns[f"low_{source.lower()}"] = [
                "0" if source == pin else number(corner.vdd * side[source]) for side in states]
            columns[f"high_{source.lower()}"] = [
                number(corner.vdd if source == pin else corner.vdd * side[source])
                for side in states]
        values = dict(circuit(cell, corner, models), options=transient_options(cell),
                      sources=sources, t0=number(T0),
                      load=None if pin == cell.output else number(CAP_LOAD))
        name = f"{cell.name} {pin} capacitance {corner.name}"
        part = Part(name, "capacitance.sp.j2", values, corner, points, columns, CAP_MEASURES)
        jobs.append(Job(part, "capacitance", (pin,), states))
    return jobs


def leakage_states(cell):
    return [dict(zip(cell.inputs, levels))
            for levels in itertools.product((0, 1), repeat=len(cell.inputs))]


def when(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def leakage_job(cell, corner, models):
    states = leakage_states(cell)
    points = [{"when": when(state)} for state in states]
    columns = {f"level_{pin.lower()}": [number(corner.vdd * state[pin]) for state in states]
               for pin in cell.inputs}
    name = f"{cell.name} leakage {corner.name}"
    part = Part(name, "leakage.sp.j2", dict(circuit(cell, corner, models), gmin=number(GMIN)),
                corner, points, columns, LEAKAGE_MEASURES)
    return Job(part, "leakage", ())


def grid_points(grid):
    return {related: {table: list(itertools.product(*axes))
                      for table, axes in grid[related].items()} for related in grid}


def jobs_for(cell, corner, header, models, grid, settle):
    return (delay_jobs(cell, corner, header, models, grid_points(grid), settle)
            + capacitance_jobs(cell, corner, header, models, settle, grid)
            + [leakage_job(cell, corner, models)])


# ---- tables ---------------------------------------------------------

def _settled(vdd, value, level, where):
    if abs(value - level) > 0.01 * vdd:
        raise measure.MeasureError(f"{where}: output at {value:.4g} V, expected {level:.4g} V")


def leakage_figures(cell, corner, job, output):
    """dc power and current of every input state by ``when``, and the
    (when, power) list in the deck's order, from the leakage deck (SI units)."""
    dc, powers = {}, []
    for state, point, values in zip(leakage_states(cell), job.part.points, output.values):
        driven = cell.drive(state)
        if driven is not None:
            _settled(corner.vdd, values["vout"], driven * corner.vdd,
                     f"{job.part.name} {point['when']}")
        power = measure.leakage(point, values, corner.vdd)
        dc[point["when"]] = (power, power / corner.vdd)
        powers.append((point["when"], power))
    return dc, powers


def least_energy(values):
    """(slew, load) of least energy magnitude among a table's points, the
    first in axis order where two are equal."""
    if not values:
        raise CharacteriseError("no table point to choose from")
    return min(sorted(values), key=lambda pair: abs(values[pair]["energy"]))


def tables(cell, corner, header, grid, jobs, outputs):
    """Model of one cell in library units from the finished runs."""
    scale = header.scale
    vdd = corner.vdd
    capacitance = {pin: {"rise": [], "fall": []} for pin in capacitance_pins(cell)}
    switched = {pin: {"rise": [], "fall": []} for pin in capacitance_pins(cell)}
    leakage = []
    dc = {}

    for job, output in zip(jobs, outputs):
        part = job.part
        if job.kind == "capacitance":
            (pin,) = job.key
            for side, point, values in zip(job.indices, part.points, output.values):
                if pin != cell.output:
                    where = f"{part.name} {point['state']}"
                    for name, level in (("vmid", 1), ("vend", 0)):
                        driven = cell.drive({**side, pin: level})
                        if driven is not None:
                            _settled(vdd, values[name], driven * vdd, where)
                figures = measure.capacitance(point, values, vdd,
                                              capacitance_swings(cell, pin, header))
                whole = measure.capacitance(point, {"qrise": values["qrise_all"],
                                                    "qfall": values["qfall_all"]}, vdd)
                for edge in ("rise", "fall"):
                    capacitance[pin][edge].append(figures[edge] / scale["capacitance"])
                    switched[pin][edge].append(whole[edge] / scale["capacitance"])
        elif job.kind == "leakage":
            dc, powers = leakage_figures(cell, corner, job, output)
            leakage += [{"when": when, "value": power / scale["power"]}
                        for when, power in powers]
    timing = delay_values(corner, header, jobs, outputs, dc)

    arcs = []
    for arc in cell_arcs(cell):
        entry = {"related": arc.related, "sense": arc.sense, "type": arc.type}
        for table, edge in arc.tables.items():
            slews, loads = grid[arc.related][table]
            values = timing[(arc.related, table)]
            figures = [name for name in ("delay", "transition", "energy")
                       if name in next(iter(values.values()))]
            entry[edge] = {"slews": list(slews), "loads": list(loads),
                           "states": sorted({values[pair]["state"] for pair in values})}
            for figure in figures:
                entry[edge][figure] = [[values[(slew, load)][figure] for load in loads]
                                       for slew in slews]
            if "energy" in figures:
                slew, load = least_energy(values)
                entry[edge]["least"] = {"slew": slew, "load": load,
                                        "state": values[(slew, load)]["state"]}
        arcs.append(entry)

    pins = {pin: {edge: max(values) for edge, values in capacitance[pin].items()}
            for pin in capacitance_pins(cell)}
    whole = {pin: {edge: max(values) for edge, values in switched[pin].items()}
             for pin in capacitance_pins(cell)}
    return {"cell": cell.name, "output": cell.output, "function": cell.function.text,
            "three_state": cell.three_state.text if cell.three_state is not None else None,
            "inputs": cell.inputs, "pins": pins, "switched": whole, "arcs": arcs,
            "leakage": leakage,
            "cell_leakage": float(np.mean([entry["value"] for entry in leakage]))}
