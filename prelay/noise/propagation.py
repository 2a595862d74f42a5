# ------------------------------------------------------------------
# propagation.py  output peak and width of a propagated glitch
# ------------------------------------------------------------------
import re
from dataclasses import dataclass

import numpy as np


class PropagationError(Exception):
    pass


BEGIN = re.compile(r"^wave begin (\d+)$")
END = re.compile(r"^wave end (\d+)$")
ROW = re.compile(r"^(\d+)\s+(\S+)\s+(\S+)\s*$")
HEADING = re.compile(r"^(Index\s+time\s+|-{10,}|Transient Analysis)", re.I)


@dataclass(frozen=True)
class Propagated:
    """Signed peak of the output from its quiet rail toward the other rail
    (V) and the pulse's width at half that peak (s)."""
    peak: float
    width: float


# ---- waveforms ---------------------------------------------------

def waves(text, title, count):
    """time and voltage arrays of each point's printed output waveform. A
    line inside a waveform that is neither a heading nor a row is an error,
    as is a waveform cut short, given twice or missing."""
    title = title.strip().lower()
    found, current, rows = {}, None, []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        begin, end = BEGIN.match(stripped), END.match(stripped)
        if begin:
            if current is not None:
                raise PropagationError(f"line {number}: a waveform starts inside that of "
                                       f"point {current}")
            current, rows = int(begin.group(1)), []
            if current >= count or current in found:
                raise PropagationError(f"line {number}: waveform of point {current} is not "
                                       f"expected")
            continue
        if end:
            if current is None or int(end.group(1)) != current:
                raise PropagationError(f"line {number}: waveform end without its start")
            if len(rows) < 3:
                raise PropagationError(f"line {number}: waveform of point {current} has "
                                       f"{len(rows)} rows")
            found[current] = np.array(rows).T
            current = None
            continue
        if current is None or not stripped or stripped.lower() == title or HEADING.match(stripped):
            continue
        row = ROW.match(stripped)
        try:
            if not row or int(row.group(1)) != len(rows):
                raise ValueError
            time, volts = float(row.group(2)), float(row.group(3))
        except ValueError:
            raise PropagationError(f"line {number}: garbled waveform row {stripped!r} of "
                                   f"point {current}") from None
        if not (np.isfinite(time) and np.isfinite(volts)) or (rows and time <= rows[-1][0]):
            raise PropagationError(f"line {number}: garbled waveform row {stripped!r} of "
                                   f"point {current}")
        rows.append((time, volts))
    if current is not None:
        raise PropagationError(f"the waveform of point {current} is cut short")
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise PropagationError(f"no waveform of point {', '.join(map(str, missing))}")
    return [found[index] for index in range(count)]


# ---- peak and width ----------------------------------------------

def deviation(volts, quiet, toward):
    """Signed deviation from the quiet level, positive toward the other rail
    (toward is +1 for an output resting low, -1 for one resting high)."""
    return toward * (np.asarray(volts) - quiet)


def peak(volts, quiet, toward):
    """Greatest deviation toward the other rail and the index of its sample.
    A kick beyond the rail through the Miller capacitance is not a peak,
    whatever its size or order."""
    shifted = deviation(volts, quiet, toward)
    index = int(np.argmax(shifted))
    return float(shifted[index]), index


def crossing(times, shifted, level, start, step):
    """Time where shifted crosses level, walking from index start by step
    (+1 or -1), linearly interpolated, or None."""
    index = start
    while 0 <= index + step < len(shifted):
        here, there = shifted[index], shifted[index + step]
        if (here - level) * (there - level) <= 0 and here != there:
            share = (level - here) / (there - here)
            return float(times[index] + share * (times[index + step] - times[index]))
        index += step
    return None


def measure(times, volts, quiet, toward, where):
    """Propagated peak and half-peak width of one waveform."""
    height, top = peak(volts, quiet, toward)
    if height <= 0:
        raise PropagationError(f"{where}: the output never leaves its rail toward the "
                               "other, so no width exists")
    shifted = deviation(volts, quiet, toward)
    rise = crossing(times, shifted, height / 2, top, -1)
    fall = crossing(times, shifted, height / 2, top, 1)
    if rise is None:
        raise PropagationError(f"{where}: the output starts above half its peak")
    if fall is None:
        raise PropagationError(f"{where}: the run ends before the output returns to half "
                               f"its peak of {height * 1e3:.1f} mV")
    return Propagated(height, fall - rise)
