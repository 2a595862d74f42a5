# ------------------------------------------------------------------
# margins.py  noise margins from dc transfer sweeps
# ------------------------------------------------------------------
import csv
import hashlib
import json
import re
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from prelay import cells, decks, kit, logic, measure, netlist, spice
from prelay.characterise import GMIN
from prelay.decks import number
from prelay.logic import Function


class NoiseError(Exception):
    pass


# ---- method constants -----------------------------------------------

STEP = 0.001             # V, sweep that the margins come from
RELTOL = 1e-6
CHECK_STEP = 0.00025     # V, second sweep of the margin check
CHECK_RELTOL = 1e-5
RAIL_SHARE = 0.01        # output at each end of a sweep within this share of vdd of its rail
UNITY = -1.0
CHECK_LIMIT = 0.005      # V, margin check against the second sweep
MARGINS = Path("noise/margins.json")
CHECK_CSV = Path("check/noise_margins.csv")

SWEEP_MEASURES = ("rows", *measure.GUARD)
CHECK_MEASURES = ("vm", "vil", "voh", "vih", "vol", *measure.GUARD)
LEVELS = ("low", "high")


@dataclass(frozen=True)
class Stage:
    """One swept input of a single-stage inverting cell."""
    name: str
    cell: str
    pin: str
    source: str
    output: str
    ports: tuple


@dataclass(frozen=True)
class Levels:
    vm: float
    vil: float
    vih: float
    vol: float
    voh: float


@dataclass(frozen=True)
class Margins:
    high: float
    low: float


@dataclass
class Sweep:
    """One session of transfer sweeps: a flavour's unit stages at a corner."""
    flavour: str
    corner: object
    unit: object
    stages: list
    deck: object
    netlists: list


# ---- swept cells ----------------------------------------------------

def stages_of(cell, tag, name=None):
    """A stage for each input of a cell, the other inputs tied to the
    first side state in which the output follows that input."""
    found = []
    for pin in cell.inputs:
        side = logic.side_states(cell.function, pin, cell.inputs, cell.three_state)[0]
        if cell.function({**side, pin: 1}):
            raise NoiseError(f"{cell.name}: output does not fall as {pin} rises, so its "
                             "transfer curve has no inverting switching point")
        source = f"{tag}_{pin.lower()}"
        ports = []
        for port in cell.ports:
            if port == pin:
                ports.append(source)
            elif port in cell.inputs:
                ports.append("vpwr" if side[port] else "vgnd")
            elif port == cell.output:
                ports.append(f"{source}_out")
            else:
                ports.append(port.lower())
        if name is None:
            label = f"{cell.name} {pin}"
        else:
            label = name if len(cell.inputs) == 1 else f"{name}_{pin}"
        found.append(Stage(label, cell.name, pin, source, f"{source}_out", tuple(ports)))
    return found


def flavour_units(cell_list):
    """The unit design of each flavour of an own list. Every cell of a
    flavour must share one unit, because the flavour's margins come from
    its unit inverter and unit NAND2."""
    units = {}
    for cell in cell_list.cells:
        design = cell.design
        unit = (design.wn_um, design.wp_um, design.l_um)
        name = design.flavour.name
        if name in units and units[name][0] != unit:
            raise NoiseError(f"{cell_list.path}: {cell.name} has unit {unit} um, "
                             f"{units[name][1]} has {units[name][0]} um; the margins of "
                             f"flavour {name} need one unit inverter")
        units.setdefault(name, (unit, cell.name, design))
    return {name: design for name, (_, _, design) in units.items()}


def unit_cells(design):
    """Unit inverter and unit NAND2 of a flavour, as own cells."""
    flavour = design.flavour
    made = []
    for kind, inputs, function in (("inv", ["A"], "!A"), ("nand2", ["A", "B"], "!(A&B)")):
        stages = None if kind == "nand2" else {"rule": "geometric", "first": 1, "count": 1}
        unit = cells.Design("nand2" if kind == "nand2" else "rpt", flavour, design.wn_um,
                            design.wp_um, design.l_um, design.finger_um, [1.0], stages)
        ports = inputs + list(cells.SUPPLIES) + ["Y"]
        made.append(cells.Cell(f"noise_{kind}_{flavour.name}", inputs, "Y", Function(function),
                               None, ports, False, None, flavour.library, unit))
    return made


def flavour_stages(design, folder):
    """Stages of a flavour's unit inverter and NAND2 inputs, with their
    netlists written under folder."""
    inverter, nand2 = unit_cells(design)
    paths = [netlist.write(cell, folder, "prelay (noise margins)") for cell in (inverter, nand2)]
    stages = stages_of(inverter, "inv", "inverter") + stages_of(nand2, "nand2", "nand2")
    return stages, [str(path.resolve()) for path in paths]


# ---- decks ----------------------------------------------------------

def sweep_deck(title, template, stages, netlists, models, corner, step, reltol, measures):
    """One session: a dc sweep of each stage's input from 0 to vdd."""
    count = len(stages)
    circuit = {"models": str(models), "process": corner.process, "netlists": netlists,
               "options": f"gmin={GMIN:g} reltol={reltol:g}",
               "stages": [asdict(stage) for stage in stages]}
    columns = {"vdds": [number(corner.vdd)] * count, "temps": [number(corner.temp)] * count,
               "sources": [stage.source for stage in stages],
               "outputs": [stage.output for stage in stages],
               "steps": [number(step)] * count}
    text = decks.session_text(template, title, circuit, columns, measures)
    return spice.Deck(title, text, [{"stage": stage.name} for stage in stages], measures,
                      [corner] * count)


BEGIN = re.compile(r"^vtc begin (\d+)$")
END = re.compile(r"^vtc end (\d+)$")
ROW = re.compile(r"^(\d+)\t(\S+)\t(\S+)\t(\S+)\t?$")
HEADING = re.compile(r"^(-+|Index\s+v-sweep\s+\S+\s+\S+|DC transfer characteristic\b.*)$")


def curves(text, deck, values):
    """vin and vout of each point's sweep, from its printed table. A line
    inside a table that is neither a heading nor a row is an error, as is a
    table cut short or missing."""
    title = deck.text.splitlines()[0].strip().lower()
    found, current, rows = {}, None, []
    for line_number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        begin, end = BEGIN.match(stripped), END.match(stripped)
        if begin:
            if current is not None:
                raise NoiseError(f"{deck.name}: line {line_number}: a table starts inside the "
                                 f"table of point {current}")
            current, rows = int(begin.group(1)), []
            if current >= len(deck.points):
                raise NoiseError(f"{deck.name}: line {line_number}: a table for point "
                                 f"{current} of a deck with {len(deck.points)} points")
            continue
        if end:
            if current is None or int(end.group(1)) != current:
                raise NoiseError(f"{deck.name}: line {line_number}: table end without its start")
            found[current] = rows
            current = None
            continue
        if current is None or not stripped or stripped.lower() == title or HEADING.match(stripped):
            continue
        row = ROW.match(line.rstrip("\n"))
        if not row:
            raise NoiseError(f"{deck.name}: line {line_number} of the sweep of "
                             f"{deck.points[current]['stage']} is not a table row: "
                             f"{stripped!r}")
        if int(row.group(1)) != len(rows):
            raise NoiseError(f"{deck.name}: line {line_number}: row {row.group(1)} follows "
                             f"{len(rows)} rows")
        try:
            sweep, vin, vout = (float(row.group(index)) for index in (2, 3, 4))
        except ValueError:
            raise NoiseError(f"{deck.name}: line {line_number}: garbled row {stripped!r}") from None
        if not all(np.isfinite((sweep, vin, vout))) or abs(sweep - vin) > 1e-9:
            raise NoiseError(f"{deck.name}: line {line_number}: garbled row {stripped!r}")
        rows.append((vin, vout))
    if current is not None:
        raise NoiseError(f"{deck.name}: output ends inside the table of point {current}")
    result = []
    for index, point in enumerate(deck.points):
        if index not in found:
            raise NoiseError(f"{deck.name}: no table for {point['stage']}")
        if len(found[index]) != values[index]["rows"]:
            raise NoiseError(f"{deck.name}: {point['stage']}: {len(found[index])} rows "
                             f"printed of {values[index]['rows']:g}")
        data = np.array(found[index])
        result.append((data[:, 0], data[:, 1]))
    return result


# ---- unity-gain points ------------------------------------------------

def levels(vin, vout, vdd, where):
    """Switching point and the unity-gain levels that bracket it.

    The unity-gain points are the slope -1 crossings nearest the switching
    point (vout = vin) on either side, so a numerical slope of -1 near a
    rail is passed over. V_OH is the output at V_IL and V_OL the output at
    V_IH, each interpolated linearly in the slope."""
    vin, vout = np.asarray(vin, float), np.asarray(vout, float)
    if len(vin) < 3 or len(vin) != len(vout) or np.any(np.diff(vin) <= 0):
        raise NoiseError(f"{where}: the sweep input does not rise over three points or more")
    step = float(np.median(np.diff(vin)))
    if abs(vin[0]) > 1e-9 or abs(vin[-1] - vdd) > step / 2:
        raise NoiseError(f"{where}: the sweep runs from {vin[0]:g} to {vin[-1]:g} V, "
                         f"not from 0 to {vdd:g} V")
    if vout[0] < (1 - RAIL_SHARE) * vdd or vout[-1] > RAIL_SHARE * vdd:
        raise NoiseError(f"{where}: the sweep ends at {vout[0]:.4g} V and {vout[-1]:.4g} V, "
                         f"not within {RAIL_SHARE:.0%} of the rails")

    gain = np.gradient(vout, vin)
    above = vout - vin
    crossings = [index for index in range(len(vin) - 1)
                 if above[index] > 0 >= above[index + 1]]
    if len(crossings) != 1:
        raise NoiseError(f"{where}: the output crosses vout = vin {len(crossings)} times")
    low = crossings[0]
    high = low + 1
    vm = vin[low] + (vin[high] - vin[low]) * above[low] / (above[low] - above[high])
    if not (gain[low] < UNITY and gain[high] < UNITY):
        raise NoiseError(f"{where}: no unity-gain pair brackets the switching point "
                         f"{vm:.4f} V, where the slope is {gain[low]:.3g}")

    lower = low
    while lower >= 0 and gain[lower] < UNITY:
        lower -= 1
    upper = high
    while upper < len(vin) and gain[upper] < UNITY:
        upper += 1
    if lower < 0 or upper == len(vin):
        raise NoiseError(f"{where}: the slope stays below -1 to the end of the sweep, so no "
                         f"unity-gain pair brackets the switching point {vm:.4f} V")

    def crossing(first, second):
        share = (gain[first] - UNITY) / (gain[first] - gain[second])
        return (vin[first] + share * (vin[second] - vin[first]),
                vout[first] + share * (vout[second] - vout[first]))

    vil, voh = crossing(lower, lower + 1)
    vih, vol = crossing(upper - 1, upper)
    return Levels(float(vm), float(vil), float(vih), float(vol), float(voh))


def margins(found, where):
    """NM_H and NM_L of the paper's Definition 1; either at or below zero
    is an error."""
    high = found.voh - found.vih
    low = found.vil - found.vol
    for name, value in (("NM_H", high), ("NM_L", low)):
        if not value > 0:
            raise NoiseError(f"{where}: {name} is {value * 1e3:.3f} mV, at or below zero")
    return Margins(high, low)


# ---- margins of a cell list -----------------------------------------

SWEEPS = {"margins": ("vtc", "vtc.sp.j2", STEP, RELTOL, SWEEP_MEASURES),
          "check": ("vtc check", "vtc_check.sp.j2", CHECK_STEP, CHECK_RELTOL, CHECK_MEASURES)}


def margin_sessions(cell_list, models, build, sweep="margins", corner_name=None,
                    library=None, flavours=None):
    """A Sweep of each library corner and flavour, or of the flavours
    given, for the sweep that the margins come from or for the check's."""
    label, template, step, reltol, measures = SWEEPS[sweep]
    sessions = []
    folder = Path(build) / "noise" / "netlist"
    units = flavour_units(cell_list)
    for name in flavours or ():
        if name not in units:
            raise NoiseError(f"{cell_list.path} has no cell of flavour {name}")
    for corner, corner_cells in cell_list.select(corner_name, library):
        for flavour in sorted({cell.design.flavour.name for cell in corner_cells}):
            if flavours and flavour not in flavours:
                continue
            stages, netlists = flavour_stages(units[flavour], folder)
            deck = sweep_deck(f"{label} {flavour} {corner.name}", template, stages, netlists,
                              models, corner, step, reltol, measures)
            sessions.append(Sweep(flavour, corner, units[flavour], stages, deck, netlists))
    return sessions


def margin_records(sessions, outputs):
    """Levels and margins of each flavour, corner and stage."""
    table = {}
    for sweep, output in zip(sessions, outputs):
        flavour, corner, unit = sweep.flavour, sweep.corner, sweep.unit
        swept = curves(output.text, sweep.deck, output.values)
        entry = {"library": corner.library, "vdd": corner.vdd, "temp": corner.temp,
                 "unit": {"wn_um": unit.wn_um, "wp_um": unit.wp_um, "l_um": unit.l_um},
                 "netlists": {Path(path).stem: hashlib.sha256(Path(path).read_bytes())
                              .hexdigest() for path in sweep.netlists},
                 "stages": {}}
        for stage, (vin, vout) in zip(sweep.stages, swept):
            where = f"{flavour} {corner.name} {stage.name}"
            found = levels(vin, vout, corner.vdd, where)
            margin = margins(found, where)
            entry["stages"][stage.name] = {**asdict(found), "nm_high": margin.high,
                                           "nm_low": margin.low}
        held = table.setdefault(flavour, {}).get(corner.name)
        if held is not None and held != entry:
            raise NoiseError(f"two cell lists give flavour {flavour} at {corner.name} "
                             "different unit stages")
        table[flavour][corner.name] = entry
    return table


def write(table, path, generator):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"generator": generator, "step_v": STEP, "reltol": RELTOL,
                                "margins": table}, indent=1, sort_keys=True) + "\n")


def planned_sessions(cell_list_paths, build, sweep, flavours=None):
    """Margin sessions of every own list at its corners."""
    planned = []
    for path in cell_list_paths:
        cell_list = cells.read(path)
        if cell_list.kit_cell:
            raise NoiseError(f"{path}: a kit cell list has no flavours to take margins of")
        planned += margin_sessions(cell_list, kit.models(cell_list.kit), build, sweep,
                                   flavours=flavours)
    return planned


def run(cell_list_paths, build, jobs, flavours=None, log=print):
    """Margins of every own list at its corners, or of the flavours given,
    into build/noise/margins.json."""
    engine = spice.Engine(Path(build), jobs, log)
    planned = planned_sessions(cell_list_paths, build, "margins", flavours)
    log(f"noise margins: {len(planned)} sweep sessions, "
        f"{sum(len(sweep.deck.points) for sweep in planned)} sweeps")
    outputs = engine.run_all([sweep.deck for sweep in planned])
    table = margin_records(planned, outputs)
    target = Path(build) / MARGINS
    chosen = "".join(f" --flavour {name}" for name in flavours or ())
    write(table, target,
          f"prelay margins {' '.join(str(p) for p in cell_list_paths)}{chosen}")
    log(f"wrote {target}")
    return table


# ---- lookup ---------------------------------------------------------

FILE_KEYS = ("generator", "step_v", "reltol", "margins")


def read(path):
    """A margins file whole: its generator, sweep settings and margins."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no noise margins at {path}; make lib writes them")
    try:
        data = json.loads(path.read_text())
        missing = [key for key in FILE_KEYS if key not in data]
    except (ValueError, TypeError) as error:
        raise NoiseError(f"{path}: not a margins file ({error})") from None
    if missing:
        raise NoiseError(f"{path}: not a margins file (no {', '.join(missing)})")
    if not isinstance(data["margins"], dict) or not data["margins"]:
        raise NoiseError(f"{path}: holds no margins")
    return data


def load(path):
    return read(path)["margins"]


def margin(table, flavour, corner, level, stage="inverter"):
    """Noise margin of a receiver: NM_L for a victim held low, NM_H for a
    victim held high, at the receiver's flavour and corner."""
    if level not in LEVELS:
        raise NoiseError(f"victim level must be low or high, found {level!r}")
    try:
        entry = table[flavour][corner]["stages"][stage]
    except KeyError:
        raise NoiseError(f"no noise margin of {flavour} {stage} at {corner}") from None
    return entry["nm_low"] if level == "low" else entry["nm_high"]


# ---- Liberty groups ---------------------------------------------------

def voltage_groups(table, flavours, corner):
    """input_voltage and output_voltage groups of a library corner: one of
    each per flavour's inverter, one input group per NAND2 input and one
    output group for the NAND2 output, whose levels are the worse of its
    two inputs' sweeps."""
    inputs, outputs = [], []
    for flavour in sorted(flavours):
        try:
            entry = table[flavour][corner.name]
        except KeyError:
            raise NoiseError(f"no noise margins of {flavour} at {corner.name}") from None
        stages = entry["stages"]
        rails = {"vimin": 0.0, "vimax": corner.vdd}
        out_rails = {"vomin": 0.0, "vomax": corner.vdd}
        for name, stage in sorted(stages.items()):
            inputs.append({"name": f"{flavour}_{name}", "vil": stage["vil"],
                           "vih": stage["vih"], **rails})
        outputs.append({"name": f"{flavour}_inverter", "vol": stages["inverter"]["vol"],
                        "voh": stages["inverter"]["voh"], **out_rails})
        nand2 = [stages["nand2_A"], stages["nand2_B"]]
        outputs.append({"name": f"{flavour}_nand2", "vol": max(s["vol"] for s in nand2),
                        "voh": min(s["voh"] for s in nand2), **out_rails})
    return inputs, outputs


def pin_groups(cell):
    """Group names of an own cell's input pins and of its output pin."""
    flavour = cell.design.flavour.name
    if cell.design.kind == "nand2":
        return ({pin: f"{flavour}_nand2_{pin}" for pin in cell.inputs}, f"{flavour}_nand2")
    return ({pin: f"{flavour}_inverter" for pin in cell.inputs}, f"{flavour}_inverter")


# ---- margin check -----------------------------------------------------

def compare(table, flavour, corner, stage, measured):
    """NM_H and NM_L formed from the levels that the second sweep measured,
    each against the margin as the crosstalk flags read it."""
    formed = {"high": measured["voh"] - measured["vih"],
              "low": measured["vil"] - measured["vol"]}
    rows = []
    for level in LEVELS:
        written = margin(table, flavour, corner, level, stage)
        difference = written - formed[level]
        rows.append({"flavour": flavour, "corner": corner, "stage": stage,
                     "margin": "NM_H" if level == "high" else "NM_L",
                     "written_v": f"{written:.6f}", "second_sweep_v": f"{formed[level]:.6f}",
                     "difference_mv": f"{difference * 1e3:.3f}",
                     "pass": abs(difference) <= CHECK_LIMIT})
    return rows


def check(cell_list_paths, build, jobs, flavours=None, log=print):
    """Margins as the crosstalk flags read them against NM_H and NM_L
    formed here from levels that ngspice measures in a second sweep with
    another step and tolerance."""
    planned = planned_sessions(cell_list_paths, build, "check", flavours)
    table = load(Path(build) / MARGINS)
    engine = spice.Engine(Path(build), jobs, log)
    log(f"noise margin check: {len(planned)} sweep sessions, "
        f"{sum(len(sweep.deck.points) for sweep in planned)} sweeps")
    outputs = engine.run_all([sweep.deck for sweep in planned])

    rows = [row for sweep, output in zip(planned, outputs)
            for stage, found in zip(sweep.stages, output.values)
            for row in compare(table, sweep.flavour, sweep.corner.name, stage.name, found)]
    misses = [f"{row['flavour']} {row['corner']} {row['stage']} {row['margin']}: "
              f"{float(row['written_v']) * 1e3:.1f} mV written, "
              f"{float(row['second_sweep_v']) * 1e3:.1f} mV from the second sweep"
              for row in rows if not row["pass"]]
    target = Path(build) / CHECK_CSV
    target.parent.mkdir(parents=True, exist_ok=True)
    with target.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    log(f"wrote {target}")
    if misses:
        raise NoiseError(f"noise margin check: {len(misses)} of {len(rows)} margins differ "
                         f"from the second sweep by more than {CHECK_LIMIT * 1e3:g} mV: "
                         + "; ".join(misses))
    log(f"noise margin check: {len(rows)} margins within {CHECK_LIMIT * 1e3:g} mV of the "
        "second sweep")
    return rows


# ---- report ---------------------------------------------------------

def _check_rows(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no margin check at {path}; make check-noise writes it")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise NoiseError(f"{path}: holds no rows")
    try:
        return [(row["flavour"], row["corner"], row["stage"], row["margin"],
                 float(row["difference_mv"]), row["pass"] == "True") for row in rows]
    except (KeyError, ValueError) as error:
        raise NoiseError(f"{path}: garbled row ({error})") from None


def _tolerance(value):
    return f"{value:.0e}".replace("e-0", "e-")


def write_report(margins_path, output, check_path=None):
    """reports/noise_margins.md from the margins of one run."""
    margins_path = Path(margins_path)
    data = read(margins_path)
    table = data["margins"]
    order = {"std": 0, "lvt": 1, "hvt": 2, "hv": 3}
    flavours = sorted(table, key=lambda name: (order.get(name, 9), name))

    def corners(flavour):
        return sorted(table[flavour], key=lambda name: (-table[flavour][name]["vdd"], name))

    lines = ["# Noise margins", "",
             "Generated by `make report` (prelay report-noise) from the margins file of one "
             "run; do not edit.", "",
             "## 1 Run", "",
             f"The margins come from `{data['generator']}`, which swept each flavour's unit "
             f"inverter and each input of its unit NAND2 in ngspice at every library corner, "
             f"with a {data['step_v'] * 1e3:g} mV step and "
             f"reltol={_tolerance(data['reltol'])}. The margins file had the SHA-256 "
             f"{hashlib.sha256(margins_path.read_bytes()).hexdigest()[:16]}, and the unit "
             "stages swept are named below by the SHA-256 of their netlists "
             "(build/noise/netlist).", "",
             "| Flavour | Unit wn / wp / l (um) | Corners | Inverter netlist | NAND2 netlist |",
             "|---------|-----------------------|--------:|------------------|---------------|"]
    for flavour in flavours:
        entries = [table[flavour][corner] for corner in corners(flavour)]
        unit = entries[0]["unit"]
        digests = {name: {entry["netlists"][name] for entry in entries}
                   for name in (f"noise_inv_{flavour}", f"noise_nand2_{flavour}")}
        if any(len(found) != 1 for found in digests.values()):
            raise NoiseError(f"{margins_path}: the corners of {flavour} were swept on "
                             "different netlists")
        inverter, nand2 = (next(iter(found))[:16] for found in digests.values())
        lines.append(f"| {flavour} | {unit['wn_um']:g} / {unit['wp_um']:g} / "
                     f"{unit['l_um']:g} | {len(entries)} | {inverter} | {nand2} |")

    heading = ("| Flavour | Corner | V_IL (V) | V_IH (V) | V_OL (V) | V_OH (V) | VM (V) | "
               "NM_H (mV) | NM_L (mV) |")
    rule = ("|---------|--------|---------:|---------:|---------:|---------:|-------:|"
            "----------:|----------:|")

    def row(flavour, corner, stage):
        found = table[flavour][corner]["stages"][stage]
        return (f"| {flavour} | {corner} | {found['vil']:.4f} | {found['vih']:.4f} | "
                f"{found['vol']:.4f} | {found['voh']:.4f} | {found['vm']:.4f} | "
                f"{found['nm_high'] * 1e3:.1f} | {found['nm_low'] * 1e3:.1f} |")

    lines += ["", "## 2 Unit inverter", "",
              "The levels are the unity-gain points nearest the switching point VM, and the "
              "margins follow the paper's Definition 1 (NM_H = V_OH - V_IH, NM_L = V_IL - "
              "V_OL). These are the margins that the crosstalk flags read for a receiver of "
              "the flavour: NM_L for a victim held low and NM_H for one held high.", "",
              heading, rule]
    lines += [row(flavour, corner, "inverter") for flavour in flavours
              for corner in corners(flavour)]
    for pin in ("A", "B"):
        lines += ["", f"## {3 if pin == 'A' else 4} Unit NAND2, input {pin}", "",
                  f"Input {pin} is swept with the other input held at vdd.", "",
                  heading, rule]
        lines += [row(flavour, corner, f"nand2_{pin}") for flavour in flavours
                  for corner in corners(flavour)]

    if check_path is not None:
        checked = _check_rows(check_path)
        worst = max(checked, key=lambda item: abs(item[4]))
        failed = [item for item in checked if not item[5]]
        lines += ["", "## 5 Margin check", "",
                  f"`make check-noise` swept every stage again with a {CHECK_STEP * 1e3:g} mV "
                  f"step and reltol={_tolerance(CHECK_RELTOL)}, took the four levels with "
                  "ngspice `meas`, "
                  "formed NM_H and NM_L from them and compared them with the margins above, "
                  f"within {CHECK_LIMIT * 1e3:g} mV. Of {len(checked)} margins, "
                  f"{len(checked) - len(failed)} passed. The largest difference was "
                  f"{worst[4]:+.3f} mV ({worst[0]} {worst[1]} {worst[2]} {worst[3]})."]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines) + "\n")
