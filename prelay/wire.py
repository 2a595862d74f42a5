# ------------------------------------------------------------------
# wire.py  wire files, the paper's line model and the ladder
# ------------------------------------------------------------------
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from prelay import cells, decks, liberty, measure, spice
from prelay.cells import Corner
from prelay.decks import number


class WireError(Exception):
    pass


# ---- units ----------------------------------------------------------

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
LENGTHS = {"mm": 1.0, "um": 1e-3}         # in mm
UNITS = {"F": "capacitance", "H": "inductance", "ohm": "resistance"}
QUANTITY = re.compile(r"^\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*"
                      r"([a-zA-Z]*?)(F|H|ohm)\s*/\s*([a-z]+)\s*$")

FILE_KEYS = {"name": True, "source": True, "inductance_reading": False, "values": True}
VALUE_KEYS = {"value": True, "source": True}
KEYS = {"r": ("resistance", True), "l": ("inductance", False), "c": ("capacitance", True),
        "c_coupling": ("capacitance", False), "c_self": ("capacitance", False)}


def quantity(text, kind, where):
    """A per-length value in SI units per mm, from a string such as
    '624 fF/mm'. The unit must be of the kind that the key needs."""
    if not isinstance(text, str):
        raise WireError(f"{where}: expected a value with its unit as a string, found "
                        f"{text!r}")
    match = QUANTITY.match(text)
    if not match:
        raise WireError(f"{where}: {text!r} is not a number with a unit per length "
                        "(such as 624 fF/mm)")
    value, prefix, unit, length = match.groups()
    if prefix not in PREFIXES:
        raise WireError(f"{where}: unknown prefix {prefix!r} in {text!r} (accepted: "
                        f"{', '.join(name for name in PREFIXES if name)})")
    if length not in LENGTHS:
        raise WireError(f"{where}: {text!r} is not per mm or per um")
    if UNITS[unit] != kind:
        needed = next(name for name, found in UNITS.items() if found == kind)
        raise WireError(f"{where}: {text!r} is in {unit}, the key needs a {kind} in "
                        f"{needed}")
    found = float(value) * PREFIXES[prefix] / LENGTHS[length]
    if not found > 0:
        raise WireError(f"{where}: {text!r} must be positive")
    return found


# ---- wire files -----------------------------------------------------

@dataclass(frozen=True)
class Wire:
    """Per-mm values of a line in SI units; l, c_coupling and c_self are
    None where the file gives none."""
    name: str
    path: Path
    r: float
    c: float
    l: float = None
    c_coupling: float = None
    c_self: float = None
    texts: dict = field(default_factory=dict)
    sources: dict = field(default_factory=dict)
    inductance_reading: str = ""


def read(path):
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as error:
        raise WireError(f"{path}: {error}") from None
    cells.check_keys(data, FILE_KEYS, str(path), WireError)
    values = data["values"]
    cells.check_keys(values, {key: required for key, (_, required) in KEYS.items()},
                     f"{path}: values", WireError)
    found, texts, sources = {}, {}, {}
    for key, record in values.items():
        where = f"{path}: key {key!r}"
        cells.check_keys(record, VALUE_KEYS, where, WireError)
        found[key] = quantity(record["value"], KEYS[key][0], where)
        texts[key], sources[key] = record["value"], str(record["source"])
    if "l" in found and not data.get("inductance_reading"):
        raise WireError(f"{path}: key 'inductance_reading' must say how the inductance "
                        "unit is read")
    return Wire(str(data["name"]), path, texts=texts, sources=sources,
                inductance_reading=str(data.get("inductance_reading", "")), **found)


# ---- line model -----------------------------------------------------

BETA = 0.8


def _check(length_mm, beta):
    if not length_mm > 0:
        raise WireError(f"length must be positive, found {length_mm!r} mm")
    if not 0 < beta < 1:
        raise WireError(f"beta must lie between 0 and 1, found {beta!r}")


def coefficients(wire, length_mm):
    """a = d^2 R C (s) and b = d^2 L C (s^2) of Eq. 1 for a line of d mm."""
    _check(length_mm, BETA)
    a = length_mm ** 2 * wire.r * wire.c
    b = length_mm ** 2 * (wire.l or 0.0) * wire.c
    return a, b


def magnitude(a, b, omega):
    """|H(j omega)| of Eq. 1, H(s) = 1 / (b s^2 + a s + 1)."""
    return 1.0 / math.sqrt((1.0 - b * omega ** 2) ** 2 + (a * omega) ** 2)


def tau_oci(a, b, beta=BETA):
    """Delay at which |H(j 2 pi / tau)| = beta: the positive root x = omega^2
    of b^2 x^2 + (a^2 - 2 b) x + 1 - 1/beta^2 = 0.

    Where a^2 > 2 b the root is taken as 2 (1/beta^2 - 1) / (B + D), with
    B = a^2 - 2 b and D the root of the discriminant, which equals the
    closed form and holds its digits as b goes to zero, where the closed
    form cancels to nothing."""
    if not 0 < beta < 1:
        raise WireError(f"beta must lie between 0 and 1, found {beta!r}")
    if not (a > 0 and b >= 0):
        raise WireError(f"a must be positive and b not negative, found a={a!r}, b={b!r}")
    excess = 1.0 / beta ** 2 - 1.0
    linear = a ** 2 - 2 * b
    root = math.sqrt(linear ** 2 + 4 * b ** 2 * excess)
    if linear >= 0:
        x = 2 * excess / (linear + root)
    else:
        x = (root - linear) / (2 * b ** 2)
    return 2 * math.pi / math.sqrt(x)


def meets(a, b, tau_specified, beta=BETA):
    """Lemma 2: a specified delay is met when |H(j 2 pi / tau)| >= beta."""
    if not 0 < beta < 1:
        raise WireError(f"beta must lie between 0 and 1, found {beta!r}")
    if not tau_specified > 0:
        raise WireError(f"the specified delay must be positive, found {tau_specified!r}")
    return magnitude(a, b, 2 * math.pi / tau_specified) >= beta


def elmore(wire, length_mm, source_ohm):
    """First moment of the far end of an RC line of d mm behind a source
    resistance, with its inductance left out."""
    _check(length_mm, BETA)
    resistance, capacitance = wire.r * length_mm, wire.c * length_mm
    return source_ohm * capacitance + resistance * capacitance / 2


# ---- repeater output resistance --------------------------------------------

def output_resistance(path, cell):
    """Output resistance of a cell from its Liberty delay tables: the slope
    of the mean of cell_rise and cell_fall over the last load interval at
    the least slew, over ln 2, the 50 % delay of an RC step."""
    library = liberty.parse_file(path)
    found = [group for group in library.get_groups("cell") if liberty.text(group.args[0]) == cell]
    if len(found) != 1:
        raise WireError(f"{path}: {len(found)} cells named {cell}")
    slopes = []
    for pin in found[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for name in ("cell_rise", "cell_fall"):
                for table in timing.get_groups(name):
                    try:
                        slews, loads, values = liberty.read_table(table, f"{path} {cell} {name}")
                    except liberty.LibertyError as error:
                        raise WireError(str(error)) from None
                    slopes.append((values[0][-1] - values[0][-2]) / (loads[-1] - loads[-2]))
    if len(slopes) != 2:
        raise WireError(f"{path}: {cell} has {len(slopes)} cell_rise and cell_fall tables, "
                        "not one of each")
    scale = liberty_scale(library, path)
    return sum(slopes) / 2 * scale / math.log(2)


def liberty_scale(library, path):
    """Ohm per unit of (time unit / capacitance unit)."""
    time_text = liberty.text(library["time_unit"])
    load = library["capacitive_load_unit"]
    times = {"1ns": 1e-9, "1ps": 1e-12}
    loads = {"pf": 1e-12, "ff": 1e-15}
    try:
        return times[time_text] / (float(load[0]) * loads[liberty.text(load[1]).lower()])
    except (KeyError, TypeError, ValueError, IndexError):
        raise WireError(f"{path}: cannot read time_unit {time_text!r} and "
                        f"capacitive_load_unit") from None


# ---- ladder ---------------------------------------------------------

LADDER_LENGTHS = (0.5, 1.0, 2.0, 5.0, 10.0)      # mm
SECTIONS_PER_MM = 50
T0 = 1e-12               # step start
RISE = 0.1e-12           # step rise time, much faster than any line here
LEAST_OHM = 1e-12        # a source resistance of 0, which ngspice holds at this value
RUN_MOMENTS = 8          # run end in Elmore delays of the longest line
RUN_FLIGHTS = 4          # or in its times of flight, if longer
RUN_STEPS = 4000         # largest time step is the run over this
LADDER_MEASURES = tuple(f"delay{index}" for index in range(len(LADDER_LENGTHS))) + \
    measure.GUARD


@dataclass(frozen=True)
class Case:
    wire: Wire
    source_ohm: float
    inductive: bool

    @property
    def label(self):
        inductance = "with l" if self.inductive else "l = 0"
        return f"{self.wire.name}, source {self.source_ohm:g} ohm, {inductance}"


def cases(wires, source_ohm):
    """Each wire at no source resistance and at source_ohm, with its
    inductance and without it where it has one."""
    found = []
    for wire in wires:
        for resistance in (0.0, source_ohm):
            for inductive in ((False, True) if wire.l else (False,)):
                found.append(Case(wire, resistance, inductive))
    return found


def run_times(case):
    longest = max(LADDER_LENGTHS)
    flight = longest * math.sqrt(case.wire.l * case.wire.c) if case.inductive else 0.0
    stop = max(RUN_MOMENTS * elmore(case.wire, longest, case.source_ohm),
               RUN_FLIGHTS * flight)
    return stop, stop / RUN_STEPS


def ladder_deck(chosen):
    """One session: the five lines in one deck, a point for each case."""
    corner = Corner("nominal", "tt", 1.0, 27.0, "")
    count = len(chosen)
    columns = {"vdds": ["1"] * count, "temps": ["27"] * count,
               "rsources": [], "rsections": [], "lsections": [], "csections": [],
               "stops": [], "steps": []}
    for case in chosen:
        wire = case.wire
        stop, step = run_times(case)
        columns["rsources"].append(number(max(case.source_ohm, LEAST_OHM)))
        columns["rsections"].append(number(wire.r / SECTIONS_PER_MM))
        columns["lsections"].append(number((wire.l if case.inductive else 0.0) /
                                           SECTIONS_PER_MM))
        columns["csections"].append(number(wire.c / SECTIONS_PER_MM))
        columns["stops"].append(number(stop))
        columns["steps"].append(number(step))
    lines = [{"index": index, "length": length, "sections": round(length * SECTIONS_PER_MM)}
             for index, length in enumerate(LADDER_LENGTHS)]
    circuit = {"lines": lines, "rise": number(RISE), "t0": number(T0)}
    title = f"ladder, {len(LADDER_LENGTHS)} lines, {SECTIONS_PER_MM} sections a mm"
    text = decks.session_text("ladder.sp.j2", title, circuit, columns, LADDER_MEASURES)
    return spice.Deck(title, text, [{"case": case.label} for case in chosen],
                      LADDER_MEASURES, [corner] * count)


def ladder_delays(output):
    """50 % delay of each line's far end (s) for each case."""
    return [[values[f"delay{index}"] for index in range(len(LADDER_LENGTHS))]
            for values in output.values]


# ---- report ---------------------------------------------------------

def farthest(rows, key):
    """The row whose ratio lies farthest from 1, above or below it."""
    if not rows:
        raise WireError("no rows to pick the farthest ratio from")
    for row in rows:
        if not row[key] > 0:
            raise WireError(f"ratio {key} must be positive, found {row[key]!r}")
    return max(rows, key=lambda row: abs(math.log(row[key])))


def model_rows(wires, chosen, delays):
    """One row per wire and length: the line model, the ladder delay of
    every case of that wire, and their ratios."""
    rows = []
    for wire in wires:
        for index, length in enumerate(LADDER_LENGTHS):
            a, b = coefficients(wire, length)
            row = {"wire": wire.name, "length": length, "a": a, "b": b,
                   "tau_oci": tau_oci(a, b), "cases": []}
            for case, found in zip(chosen, delays):
                if case.wire is not wire:
                    continue
                moment = elmore(wire, length, case.source_ohm)
                row["cases"].append({"case": case, "delay": found[index], "elmore": moment,
                                     "to_tau": found[index] / row["tau_oci"],
                                     "to_elmore": found[index] / moment})
            rows.append(row)
    return rows


def _ps(value):
    return f"{value * 1e12:.3f}"


def report_lines(wires, chosen, delays, deck, resistance, liberty_path, cell):
    rows = model_rows(wires, chosen, delays)
    lines = ["# Wire model", "",
             "Generated by `make report` (prelay wire-model) from the ladder run named "
             "below; do not edit.", "",
             "## 1 Lines", "",
             "The per-length values below are read from the wire files as written.", "",
             "| Wire | Key | Value | Source |", "|------|-----|-------|--------|"]
    for wire in wires:
        for key, text in wire.texts.items():
            lines.append(f"| {wire.name} | {key} | {text} | {wire.sources[key]} |")
    for wire in wires:
        if wire.inductance_reading:
            lines += ["", f"Inductance of {wire.name}: {wire.inductance_reading}."]
    lines += ["", f"The source resistance of the ladder's second case is the output "
              f"resistance of {cell}, {resistance:.1f} ohm, from its cell_rise and cell_fall "
              f"tables in {liberty_path}: the mean slope over the last load interval at the "
              "least slew, over ln 2.", "",
              "## 2 Line model", "",
              "Eq. 1 of the paper is taken as H(s) = 1 / (b s^2 + a s + 1) with a = d^2 R C "
              f"and b = d^2 L C, and tau_oci solves |H(j 2 pi / tau_oci)| = {BETA:g} "
              "(doc/wire.rst). A line without inductance takes the b = 0 limit.", "",
              "| Wire | d (mm) | a (ps) | b (s^2) | tau_oci (ps) |",
              "|------|-------:|-------:|--------:|-------------:|"]
    for row in rows:
        lines.append(f"| {row['wire']} | {row['length']:g} | {_ps(row['a'])} | "
                     f"{row['b']:.4g} | {_ps(row['tau_oci'])} |")

    lines += ["", "## 3 Ladder", "",
              f"`decks/ladder.sp.j2` holds one line of {SECTIONS_PER_MM} RLC sections a mm "
              f"for each length, all driven by one step of {RISE * 1e12:g} ps through the "
              "source resistance of the case, and measures each far end's first 50 % "
              "crossing from the step's own. The session's deck had the SHA-256 "
              f"{spice.deck_key(deck.text)[:16]}. The Elmore figure is the first moment of "
              "the far end with the inductance left out. The ratios are the ladder's delay "
              "over tau_oci and over the Elmore figure. The step's rise is not small against "
              "the shortest RC lines, whose figures it lengthens. This comparison is "
              "reported and never gated, because the paper's Fig. 7 is compared in trend "
              "only.", "",
              "| Wire | d (mm) | Case | Ladder (ps) | tau_oci (ps) | Elmore (ps) | "
              "Ladder / tau_oci | Ladder / Elmore |",
              "|------|-------:|------|------------:|-------------:|------------:|"
              "-----------------:|----------------:|"]
    flat = []
    for row in rows:
        for entry in row["cases"]:
            case = entry["case"]
            inductance = "with l" if case.inductive else "l = 0"
            lines.append(f"| {row['wire']} | {row['length']:g} | {case.source_ohm:.1f} ohm, "
                         f"{inductance} | {_ps(entry['delay'])} | {_ps(row['tau_oci'])} | "
                         f"{_ps(entry['elmore'])} | {entry['to_tau']:.3f} | "
                         f"{entry['to_elmore']:.3f} |")
            flat.append({"wire": row["wire"], "length": row["length"], "label": case.label,
                         "to_tau": entry["to_tau"], "to_elmore": entry["to_elmore"]})
    lines += ["", "## 4 Summary", "", "The rows whose ratio lies farthest from 1 are these.",
              ""]
    for key, name in (("to_tau", "tau_oci"), ("to_elmore", "the Elmore figure")):
        worst = farthest(flat, key)
        lines.append(f"* Ladder over {name}: {worst[key]:.3f} ({worst['label']}, "
                     f"{worst['length']:g} mm).")
    return lines


def run(wire_paths, liberty_path, cell, build, output, log=print):
    """Line model and ladder of each wire file, into reports/wire_model.md."""
    wires = [read(path) for path in wire_paths]
    resistance = output_resistance(liberty_path, cell)
    chosen = cases(wires, resistance)
    deck = ladder_deck(chosen)
    log(f"ladder: 1 session, {len(chosen)} cases of {len(LADDER_LENGTHS)} lines")
    (found,) = spice.Engine(Path(build), 1, log).run_all([deck])
    lines = report_lines(wires, chosen, ladder_delays(found), deck, resistance,
                         liberty_path, cell)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines) + "\n")
