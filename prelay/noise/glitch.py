# ------------------------------------------------------------------
# glitch.py  glitch deck parts and output flips
# ------------------------------------------------------------------
from dataclasses import dataclass

from prelay import characterise, logic, measure
from prelay.decks import Part, number


class GlitchError(Exception):
    pass


MEASURES = ("quiet", "lowest", "highest", *measure.GUARD)
LEVELS = ("low", "high")     # input rail the glitch starts from
T0 = 0.1e-9                  # glitch start after the initial operating point
STEPS_PER_WIDTH = 25         # largest time step is the width over this
QUIET_SHARE = 0.1            # output at the glitch start within this share of vdd of its rail
FLIP_SHARE = 0.5             # the output flips when it crosses this share of vdd


@dataclass(frozen=True)
class Arc:
    """One glitch arc of a cell: the input that is glitched, the rail it
    rests on, and the levels of the other inputs."""
    cell: object
    related: str
    level: str
    side: tuple

    @property
    def state(self):
        return logic.state_name(dict(self.side))

    def quiet(self):
        """Rail (0 or 1) of the output while the input rests."""
        rest = 0 if self.level == "low" else 1
        driven = self.cell.drive({**dict(self.side), self.related: rest})
        if driven is None:
            raise GlitchError(f"{self.cell.name}: {self.related} at {self.level} releases "
                              f"{self.cell.output}")
        return driven


def arcs(cell, related, level):
    """A glitch arc per side state in which the output follows related."""
    if level not in LEVELS:
        raise GlitchError(f"glitch level must be low or high, found {level!r}")
    if related not in cell.inputs:
        raise GlitchError(f"{cell.name} has no input {related}")
    states = logic.side_states(cell.function, related, cell.inputs, cell.three_state)
    return [Arc(cell, related, level, tuple(sorted(side.items()))) for side in states]


def step_and_stop(width, settle_time):
    """Largest time step and stop time of one point, in seconds. The stop
    lies half a step off the step's multiples, because ngspice-45 failed
    with a time step too small at a stop that was one (5.288 ns at 1.6 ps,
    after shorter glitches in the same session)."""
    step = width / STEPS_PER_WIDTH
    return step, T0 + 2 * width + settle_time + step / 2


def part(arc, corner, models, settle, scale, points, tag=""):
    """Part of one arc at one corner. Each point is (width, load, height) in
    library units (time, capacitance, voltage)."""
    cell, vdd = arc.cell, corner.vdd
    rest = 0.0 if arc.level == "low" else vdd
    toward = 1.0 if arc.level == "low" else -1.0
    columns = {name: [] for name in ("rests", "apexes", "widths", "loads", "steps", "stops")}
    labels = []
    for width, load, height in points:
        if not 0 < height <= vdd * (1 + 1e-9):
            raise GlitchError(f"{cell.name}: glitch height {height:g} V outside 0 to {vdd:g} V")
        seconds = width * scale["time"]
        settle_time = characterise.window(settle, load) * scale["time"]
        step, stop = step_and_stop(seconds, settle_time)
        for name, value in (("rests", rest), ("apexes", rest + toward * height),
                            ("widths", seconds), ("loads", load * scale["capacitance"]),
                            ("steps", step), ("stops", stop)):
            columns[name].append(number(value))
        labels.append({"width": width, "load": load, "height": height})
    sides = [pin for pin in cell.inputs if pin != arc.related]
    for pin in sides:
        columns[f"side_{pin.lower()}"] = [number(vdd * dict(arc.side)[pin])] * len(points)
    values = dict(characterise.circuit(cell, corner, models),
                  options=characterise.transient_options(cell), t0=number(T0),
                  related=arc.related, sides=sides)
    name = f"{cell.name} {arc.related} {arc.level} {arc.state} {corner.name}{tag}"
    return Part(name, "glitch.sp.j2", values, corner, labels, columns, MEASURES)


def flipped(arc, found, vdd, where):
    """Whether the output crossed FLIP_SHARE of vdd, from one point's
    measures; the output must rest at its rail when the glitch starts."""
    quiet = arc.quiet()
    if abs(found["quiet"] - quiet * vdd) > QUIET_SHARE * vdd:
        raise GlitchError(f"{where}: output rests at {found['quiet']:.4f} V, not at "
                          f"{quiet * vdd:g} V")
    if quiet:
        return found["lowest"] < FLIP_SHARE * vdd
    return found["highest"] > FLIP_SHARE * vdd
