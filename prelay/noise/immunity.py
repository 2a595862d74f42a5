# ------------------------------------------------------------------
# immunity.py  flip heights by bisection and immunity tables
# ------------------------------------------------------------------
import math
import threading
from dataclasses import dataclass

from prelay import measure, spice
from prelay.noise import glitch


class ImmunityError(Exception):
    pass


STEPS = 10                   # bisection steps after the full-rail run
TABLES = {"low": "noise_immunity_low", "high": "noise_immunity_high"}


class Bisection:
    """Least glitch height that flips the output, between low (0 unless
    given, known not to flip) and top. The top is run first; where it does
    not flip, the point is a bound and no height below it is run. A top
    already run is given as top_flips."""

    def __init__(self, top, steps=STEPS, low=0.0, top_flips=None):
        self.top = top
        self.steps = steps
        self.low, self.high = low, top
        self.runs = 0
        self.bound = None
        if top_flips is not None:
            self.bound = not top_flips
            self.runs = 1

    @property
    def done(self):
        return self.bound is True or self.runs == self.steps + 1

    def next(self):
        if self.done:
            return None
        if self.runs == 0:
            return self.top
        return (self.low + self.high) / 2

    def record(self, flips):
        height = self.next()
        if height is None:
            raise ImmunityError("bisection is done, no further run can be recorded")
        if self.runs == 0:
            self.bound = not flips
        elif flips:
            self.high = height
        else:
            self.low = height
        self.runs += 1

    @property
    def height(self):
        """Least height known to flip, or the top where it does not."""
        if not self.done:
            raise ImmunityError(f"bisection has run {self.runs} of {self.steps + 1} heights")
        return self.high


def steps_for(span, vdd):
    """Bisection steps that narrow a bracket of span to the step of a full
    bisection between 0 and vdd."""
    return max(1, math.ceil(math.log2(span / (vdd / 2 ** STEPS)) - 1e-9))


@dataclass
class Request:
    """One flip height: an arc at a corner, a width and a load in library units."""
    arc: object
    corner: object
    models: object
    settle: tuple
    scale: dict
    width: float
    load: float


def bisect_all(engine, requests, log=print, label="immunity", states=None, cancel=None):
    """Bisection of every request (from 0 to vdd unless states are given),
    one ngspice round a step for all of them. A set cancel event stops it
    before its next round."""
    if states is None:
        states = [Bisection(request.corner.vdd) for request in requests]
    rounds = max((state.steps + 1 - state.runs for state in states), default=0)
    for round_number in range(rounds):
        waiting = [index for index, state in enumerate(states) if not state.done]
        if not waiting:
            break
        if cancel is not None and cancel.is_set():
            raise ImmunityError(f"{label}: cancelled before height {round_number + 1}")
        groups = {}
        for index in waiting:
            request = requests[index]
            arc = request.arc
            key = (arc.cell.name, arc.related, arc.level, arc.side, request.corner.name)
            groups.setdefault(key, []).append(index)
        parts, members = [], []
        for indices in groups.values():
            first = requests[indices[0]]
            arc = first.arc
            points = [(requests[index].width, requests[index].load, states[index].next())
                      for index in indices]
            parts.append(glitch.part(arc, first.corner, first.models, first.settle, first.scale,
                                     points, f" {label} step {round_number}"))
            members.append(indices)
        log(f"{label}: height {round_number + 1} of {rounds}, {len(waiting)} points "
            f"in {len(parts)} parts")
        try:
            outputs = engine.run_parts(parts)
        except (spice.RunError, measure.MeasureError) as error:
            raise ImmunityError(str(error)) from None
        for part, indices, output in zip(parts, members, outputs):
            for index, point, found in zip(indices, part.points, output.values):
                request = requests[index]
                where = (f"{part.name} width {point['width']:g} load {point['load']:g} "
                         f"height {point['height']:.6g}")
                try:
                    flips = glitch.flipped(request.arc, found, request.corner.vdd, where)
                except glitch.GlitchError as error:
                    raise ImmunityError(str(error)) from None
                states[index].record(flips)
    return states


def worst(found):
    """Least flip height over side states as (height, bound); a point is a
    bound only where no side state flips."""
    flipping = [state.height for state in found if not state.bound]
    if flipping:
        return min(flipping), False
    return min(state.height for state in found), True


# ---- tables ---------------------------------------------------------

@dataclass
class Spec:
    """Immunity tables of one cell at one corner on its noise grid."""
    cell: object
    corner: object
    models: object
    settle: tuple
    scale: dict
    grid: dict               # related pin -> level -> (widths, loads)


def table_requests(spec):
    requests, places = [], []
    for related, levels in spec.grid.items():
        for level, (widths, loads) in levels.items():
            for arc in glitch.arcs(spec.cell, related, level):
                for i, width in enumerate(widths):
                    for j, load in enumerate(loads):
                        requests.append(Request(arc, spec.corner, spec.models, spec.settle,
                                                spec.scale, width, load))
                        places.append((related, level, i, j))
    return requests, places


def tables(engine, specs, log=print, cancel=None):
    """Immunity tables of every spec: related -> level -> widths, loads,
    values (V) and bounds."""
    requests, places, owners = [], [], []
    for number, spec in enumerate(specs):
        found, where = table_requests(spec)
        requests += found
        places += where
        owners += [number] * len(found)
    log(f"immunity tables: {len(specs)} cell corners, {len(requests)} flip heights")
    states = bisect_all(engine, requests, log, cancel=cancel)

    collected = [{} for _ in specs]
    for owner, (related, level, i, j), state in zip(owners, places, states):
        collected[owner].setdefault((related, level, i, j), []).append(state)
    results = []
    for spec, found in zip(specs, collected):
        result = {}
        for related, levels in spec.grid.items():
            for level, (widths, loads) in levels.items():
                values = [[None] * len(loads) for _ in widths]
                bounds = [[False] * len(loads) for _ in widths]
                for i in range(len(widths)):
                    for j in range(len(loads)):
                        values[i][j], bounds[i][j] = worst(found[(related, level, i, j)])
                result.setdefault(related, {})[level] = {
                    "widths": list(widths), "loads": list(loads), "values": values,
                    "bounds": bounds}
        results.append(result)
    return results


class Beside(threading.Thread):
    """Immunity tables in a thread of their own, beside other runs on the
    same engine, whose run folders keep the workers to their number."""

    def __init__(self, engine, specs, log=print):
        super().__init__(daemon=True)
        self.engine, self.specs, self.log = engine, specs, log
        self.cancel = threading.Event()
        self.result = self.error = None

    def run(self):
        try:
            self.result = tables(self.engine, self.specs, self.log, self.cancel)
        except BaseException as error:
            self.error = error

    def results(self):
        self.join()
        if self.error is not None:
            raise self.error
        return self.result


def attach(model, result):
    """Immunity tables into the timing arcs of a cell's model, by Liberty
    group name."""
    for arc in model["arcs"]:
        for level, data in result.get(arc["related"], {}).items():
            arc.setdefault("noise", {})[TABLES[level]] = dict(
                data, bounded=any(any(row) for row in data["bounds"]))
