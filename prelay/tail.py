# ------------------------------------------------------------------
# tail.py  energy drawn after the window, per energy table
# ------------------------------------------------------------------
from prelay import characterise, logic, measure
from prelay.characterise import Job
from prelay.decks import Part, number


class TailError(Exception):
    pass


TAIL_STEP = 10e-6        # largest step of the continued run, s
TAIL_END = 10e-3         # simulated time limit, s
TAIL_SHARE = 0.01        # settled within this share of the end state's dc current
BOUND_PCT = 2.5          # half the playback's 5 %
BOUND_FJ = 1.0           # half the playback's 2 fJ
MEASURES = ("dcafter", "vend", "tsettle", "tlast", "qtail", *measure.GUARD)
EDGES = ("rise", "fall")


# ---- rule -----------------------------------------------------------

def bound(table_fj):
    """Largest energy after the window end that a table value allows (fJ)."""
    return max(BOUND_PCT / 100 * abs(table_fj), BOUND_FJ)


def passes(tail_fj, table_fj):
    return abs(tail_fj) <= bound(table_fj)


def energy(point, values, vdd):
    """Supply energy after the window end, less the end state's dc current
    over the same time (J), and the time the current took to settle (s)."""
    if values["dcafter"] <= 0:
        raise TailError(f"dc supply current is {values['dcafter']:.4g} A at {point}")
    if values["tsettle"] >= values["tlast"]:
        raise TailError(f"supply current not within {TAIL_SHARE:.0%} of its dc level "
                        f"{values['dcafter']:.4g} A by {values['tlast'] * 1e3:g} ms at {point}")
    held = values["tsettle"] - point["tstop"]
    return vdd * (values["qtail"] - values["dcafter"] * held), held


# ---- decks ----------------------------------------------------------

def tail_job(cell, corner, header, models, settle, chosen):
    """One part of a cell at a corner, a point for each energy table:
    chosen maps (related, edge) to the (slew, load, state) of that table's
    point of least magnitude."""
    scale = header.scale
    vdd = corner.vdd
    arcs = {arc.related: arc for arc in characterise.cell_arcs(cell)
            if arc.type != "three_state_disable"}
    released = any(arc.type == "three_state_enable" for arc in arcs.values())
    names = ("ramps", "loads", "steps", "stops", "initials")
    columns = {name: [] for name in names}
    level_columns = {}
    labels = []
    for (related, edge), (slew, load, state) in sorted(chosen.items()):
        arc = arcs[related]
        in_edge, sides = characterise.arc_states(cell, arc, edge)
        side = next((side for side in sides if logic.state_name(side) == state), None)
        if side is None:
            raise TailError(f"{cell.name}: {related} {edge} has no side state {state}")
        ramp, step, stop, ramp_end = characterise.point_window(header, in_edge, settle,
                                                               slew, load)
        for name, value in (("ramps", ramp), ("loads", load * scale["capacitance"]),
                            ("steps", step), ("stops", stop),
                            ("initials", 0 if edge == "rise" else vdd)):
            columns[name].append(number(value))
        for name, value in characterise.edge_levels(cell, related, side, in_edge,
                                                    vdd).items():
            level_columns.setdefault(name, []).append(value)
        labels.append({"related": related, "edge": edge, "slew": slew, "load": load,
                       "state": state, "tstop": stop, "ramp_end": ramp_end})
    if not released:
        del columns["initials"]
    values = dict(characterise.circuit(cell, corner, models),
                  options=characterise.transient_options(cell), t0=number(characterise.T0),
                  released=released, tail_end=number(TAIL_END), tail_step=number(TAIL_STEP),
                  tail_share=number(TAIL_SHARE))
    name = f"{cell.name} energy tail {corner.name}"
    part = Part(name, "energy_tail.sp.j2", values, corner, labels,
                {**columns, **level_columns}, MEASURES)
    return Job(part, "tail", ())


def chosen_points(model):
    """(slew, load, state) of the point of least energy magnitude of each
    energy table of a model, by (related, edge)."""
    return {(arc["related"], edge): (arc[edge]["least"]["slew"], arc[edge]["least"]["load"],
                                     arc[edge]["least"]["state"])
            for arc in model["arcs"] for edge in EDGES if "energy" in arc.get(edge, {})}


def table_value(model, related, edge, slew, load):
    arc = next(arc for arc in model["arcs"] if arc["related"] == related and edge in arc
               and "energy" in arc[edge])
    table = arc[edge]
    return table["energy"][table["slews"].index(slew)][table["loads"].index(load)]


# ---- figures --------------------------------------------------------

def figures(cell, corner, header, job, output, model):
    """Tail of every energy table of a cell at a corner, by (related, edge)."""
    scale = header.scale
    found = {}
    for point, values in zip(job.part.points, output.values):
        where = f"{cell.name} {point['related']} {point['edge']} at {corner.name}"
        try:
            measure.window(point, values, point["edge"], corner.vdd)
            tail, held = energy(point, values, corner.vdd)
        except (measure.MeasureError, TailError) as error:
            raise TailError(f"energy tail of {where}: {error}") from None
        table_fj = table_value(model, point["related"], point["edge"], point["slew"],
                               point["load"]) * scale["energy"] / 1e-15
        tail_fj = tail / 1e-15
        found[(point["related"], point["edge"])] = {
            "slew": point["slew"], "load": point["load"], "state": point["state"],
            "table_fj": table_fj, "tail_fj": tail_fj, "settle_ms": held * 1e3,
            "bound_fj": bound(table_fj),
            "status": "pass" if passes(tail_fj, table_fj) else "miss"}
    return found


def apply(model, found):
    """Tails into a model's tables; a table whose tail misses its bound
    loses its energy. Lines for the log, one per miss."""
    lines = []
    for arc in model["arcs"]:
        for edge in EDGES:
            key = (arc["related"], edge)
            if key not in found or "energy" not in arc.get(edge, {}):
                continue
            figure = found[key]
            arc[edge]["tail"] = figure
            if figure["status"] != "pass":
                del arc[edge]["energy"]
                lines.append(f"{model['cell']} {arc['related']} {edge}_power left out: "
                             f"{figure['tail_fj']:.3f} fJ after the window at "
                             f"{figure['slew']:g} ns and {figure['load']:g} pF, over the "
                             f"bound of {figure['bound_fj']:.3f} fJ")
    missing = set(found) - {(arc["related"], edge) for arc in model["arcs"] for edge in EDGES
                            if "tail" in arc.get(edge, {})}
    if missing:
        raise TailError(f"{model['cell']}: tails of {sorted(missing)} match no energy table")
    return lines
