# ------------------------------------------------------------------
# measure.py  delay, slew, charge and energy from ngspice output
# ------------------------------------------------------------------
import re

import numpy as np


class MeasureError(Exception):
    pass


VALUE = re.compile(r"^(\w+)_(\d+) = (.*)$")
POINT = re.compile(r"^point = (\d+)\s*$")
DONE = "prelay points done"
ERRORS = re.compile(r"^\s*error\b|timestep too small|aborted|failed!|singular matrix"
                    r"|no such vector|stepping failed|too many iterations|fatal",
                    re.I)


def first_error(text):
    for line in text.splitlines():
        if ERRORS.search(line):
            return line.strip()
    return "no error line printed"


def _label(deck, index):
    if 0 <= index < len(deck.points):
        return ", ".join(f"{key}={value}" for key, value in deck.points[index].items())
    return f"point {index}"


# ---- raw output -----------------------------------------------------

def parse(text, deck):
    """Measures of every point, checked for errors, gaps and garbling."""
    count = len(deck.points)
    values = [dict() for _ in range(count)]
    current = None
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if ERRORS.search(line):
            where = "before the first point" if current is None else _label(deck, current)
            raise MeasureError(f"{deck.name}: ngspice error at {where}: {line.strip()}")
        marker = POINT.match(line)
        if marker:
            current = int(marker.group(1))
            if current >= count:
                raise MeasureError(f"{deck.name}: line {number} names point {current} "
                                   f"of a deck with {count} points")
            continue
        if line.strip() == DONE:
            finished = True
            continue
        match = VALUE.match(line)
        if not match:
            continue
        name, index, raw = match.group(1), int(match.group(2)), match.group(3).strip()
        if name not in deck.measures:
            continue
        if index >= count:
            raise MeasureError(f"{deck.name}: line {number} gives {name} for point {index} "
                               f"of a deck with {count} points")
        if not raw:
            raise MeasureError(f"{deck.name}: measure {name} missing at {_label(deck, index)}")
        try:
            value = float(raw)
        except ValueError:
            raise MeasureError(f"{deck.name}: measure {name} garbled at "
                               f"{_label(deck, index)}: {raw!r}") from None
        if not np.isfinite(value):
            raise MeasureError(f"{deck.name}: measure {name} is {raw} at {_label(deck, index)}")
        if name in values[index]:
            raise MeasureError(f"{deck.name}: measure {name} printed twice at "
                               f"{_label(deck, index)}")
        values[index][name] = value

    if not finished:
        raise MeasureError(f"{deck.name}: output ends before the last point")
    for index, found in enumerate(values):
        for name in deck.measures:
            if name not in found:
                raise MeasureError(f"{deck.name}: measure {name} missing at "
                                   f"{_label(deck, index)}")
    return values


# ---- corner guard ---------------------------------------------------

GUARD = ("celsius", "supply")
CELSIUS_TOLERANCE = 0.001    # C
SUPPLY_TOLERANCE = 1e-4      # V


def guard(deck, values):
    """Each point must have run at its corner's temperature and supply, as
    the deck's temperature sensor and supply node report them."""
    if len(deck.corners) != len(values):
        raise MeasureError(f"{deck.name}: {len(deck.corners)} corners for {len(values)} points")
    for index, (found, corner) in enumerate(zip(values, deck.corners)):
        where = f"{deck.name}: {_label(deck, index)}"
        if abs(found["celsius"] - corner.temp) > CELSIUS_TOLERANCE:
            raise MeasureError(f"{where}: the circuit ran at {found['celsius']:g} C, the "
                               f"corner {corner.name} is at {corner.temp:g} C")
        if abs(found["supply"] - corner.vdd) > SUPPLY_TOLERANCE:
            raise MeasureError(f"{where}: the supply ran at {found['supply']:g} V, the corner "
                               f"{corner.name} is at {corner.vdd:g} V")


# ---- timing point ---------------------------------------------------

RAIL_SHARE = 0.001       # output within this share of vdd of its rail at the window end
STEP_TOLERANCE = 2e-5    # deck's step against the rule, from values printed to six digits


def timing(point, values, output_edge, vdd, derate):
    """Delay and transition of one delay-deck point (SI units)."""
    delay = values["tout"] - values["tin"]
    if output_edge == "rise":
        transition = (values["thi"] - values["tlo"]) * derate
    else:
        transition = (values["tlo"] - values["thi"]) * derate
    if transition <= 0:
        raise MeasureError(f"output {output_edge} transition is {transition:.4g} s at {point}")
    return {"delay": delay, "transition": transition}


def window(point, values, output_edge, vdd):
    """The window of a point must end after the input ramp, with the output
    within 0.1 % of vdd of its rail."""
    if point["tstop"] <= point["ramp_end"]:
        raise MeasureError(f"window ends at {point['tstop']:.4g} s, before the input ramp "
                           f"ends at {point['ramp_end']:.4g} s at {point}")
    rail = vdd if output_edge == "rise" else 0.0
    if abs(values["vend"] - rail) > RAIL_SHARE * vdd:
        raise MeasureError(f"output not settled at {point}: {values['vend']:.6g} V at the "
                           f"end of the window, rail {rail} V")


def step_used(point, used, rule):
    """The step that a delay deck chose for the edge must be the rule's,
    from the output edge of the point's first transient."""
    if not used > 0 or abs(used - rule) > STEP_TOLERANCE * rule:
        raise MeasureError(f"edge ran at a step of {used:.6g} s, the step rule gives "
                           f"{rule:.6g} s at {point}")


def state_leakage(leakage, state):
    """dc leakage power of one input state from the leakage deck."""
    if state not in leakage:
        raise MeasureError(f"no dc leakage for state {state}")
    return leakage[state]


def internal_energy(point, values, output_edge, vdd, start_leakage, end_leakage):
    """Supply energy over the window less the dc leakage of the start state
    before the input's 50 % crossing and of the end state after it, and less
    the load's C*vdd^2 on a rising output (SI units).

    The leakage is never a sample of the transient supply current, which
    still rings at the end of a window."""
    supplied = -vdd * (values["qpwr"] + values["qpb"])
    leakage = start_leakage * values["tin"] + end_leakage * (point["tstop"] - values["tin"])
    load = point["load"] * vdd ** 2 if output_edge == "rise" else 0.0
    return supplied - leakage - load


def held_level(held, output_edge, vdd, held_share, where):
    """A disable point's output before the release must lie near its driven
    rail against the pull: 0 for a rising (0 to Z) table, vdd for a falling one."""
    rail = 0.0 if output_edge == "rise" else vdd
    if abs(held - rail) > held_share * vdd:
        raise MeasureError(f"held level {held:.4g} V lies more than {held_share:g} vdd "
                           f"from the {rail} V rail at {where}")


def disable(point, values, output_edge, vdd, held_share):
    """Delay of a disable point: the output, held near its driven rail against
    the pull, moves by the deck's share of vdd toward the pull (SI units)."""
    held_level(values["held"], output_edge, vdd, held_share, point)
    return {"delay": values["tout"] - values["tin"]}


def slowest(states):
    """Pointwise slowest side state: states maps a state name to arrays of
    figures of equal shape, delay among them."""
    if not states:
        raise MeasureError("no side state to choose from")
    names = sorted(states)
    delays = np.stack([states[name]["delay"] for name in names])
    pick = np.argmax(delays, axis=0)
    chosen = {}
    for figure in states[names[0]]:
        stack = np.stack([states[name][figure] for name in names])
        chosen[figure] = np.take_along_axis(stack, pick[None, ...], axis=0)[0]
    chosen["state"] = np.array(names, dtype=object)[pick]
    return chosen


# ---- capacitance and leakage ----------------------------------------

def capacitance(point, values, vdd, swings=(1.0, 1.0)):
    """Charge of the rising and the falling pin over the share of vdd that
    it was taken over."""
    rise = -values["qrise"] / (vdd * swings[0])
    fall = values["qfall"] / (vdd * swings[1])
    for name, value in (("rise", rise), ("fall", fall)):
        if value <= 0:
            raise MeasureError(f"{name} capacitance is {value:.4g} F at {point}")
    return {"rise": rise, "fall": fall}


def leakage(point, values, vdd):
    power = -vdd * (values["ipwr"] + values["ipb"])
    if power <= 0:
        raise MeasureError(f"leakage is {power:.4g} W at {point}")
    return power
