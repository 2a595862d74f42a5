# ------------------------------------------------------------------
# energy.py  energy per transition of repeated lines by length and supply
# ------------------------------------------------------------------
import datetime
import hashlib
import json
import math
from dataclasses import dataclass
from pathlib import Path

from prelay import cells, decks, full_library, grids, kit, measure, netlist, path, spice, wire
from prelay.characterise import (STEP_LIMIT, WINDOW_SETTLES, WINDOW_STEPS, _ramp_share,
                                 transient_options, window)
from prelay.decks import number


class EnergyError(Exception):
    pass


# ---- method constants -----------------------------------------------

LENGTHS_MM = (1.0, 2.0, 5.0, 10.0)
HAND_LENGTH_MM = 1.0     # length of the hand check
HAND_LIMIT = 0.25        # the simulation lies at most this share above the hand figure
EDGES = ("rise", "fall")
T0 = path.T0             # first input edge start


@dataclass(frozen=True)
class Study:
    """The repeated lines of one library: its repeater, its nominal
    corner, the corners whose supplies it runs and the wires it runs on."""
    library: str
    cell: str
    nominal: str
    corners: tuple
    wires: tuple


STUDIES = (
    Study("prelay", "prelay_rpt_std_7", "tt_025C_1v80",
          ("tt_025C_1v80", "tt_025C_1v50", "tt_025C_1v20"),
          ("wires/paper.yaml", "wires/sky130_met3.yaml")),
    Study("prelay_hv", "prelay_rpt_hv_7", "tt_025C_3v30",
          ("tt_025C_3v30", "tt_025C_2v50", "tt_025C_1v80"),
          ("wires/paper.yaml",)),
)


# ---- lines ----------------------------------------------------------

def spacing(study, wire_path, lines=path.LINES):
    """Segment length (mm) of the timed line of issue 22 of the same cell
    and wire at the study's nominal corner."""
    found = {line.segment_mm for line in lines
             if line.cell == study.cell and line.wire == wire_path
             and line.library == study.library and line.corner == study.nominal}
    if len(found) != 1:
        raise EnergyError(f"{study.library}: {len(found)} timed lines of {study.cell} on "
                          f"{wire_path} at {study.nominal}; the segment length follows one")
    return found.pop()


def segments(length_mm, segment_mm):
    """Repeater count of a line: segments no longer than the timed line's."""
    if not (isinstance(length_mm, (int, float)) and length_mm > 0):
        raise EnergyError(f"a line length must be positive, found {length_mm!r} mm")
    if not segment_mm > 0:
        raise EnergyError(f"a segment length must be positive, found {segment_mm!r} mm")
    return max(1, math.ceil(length_mm / segment_mm - 1e-9))


def study_lines(study, lengths=LENGTHS_MM, lines=path.LINES):
    found = []
    for wire_path in study.wires:
        segment_mm = spacing(study, wire_path, lines)
        for length in lengths:
            found.append(path.Line(wire_path, float(length), segments(length, segment_mm),
                                   study.cell, study.library, study.nominal))
    return found


def line_label(line):
    return f"{Path(line.wire).stem} {line.length_mm:g} mm"


def line_circuit(index, line, cell, found):
    """Instances, wire sections and output node of line index. The driver
    and repeaters draw from the line's own supply pair; the receiver draws
    from vrx, which is not measured, so that a line's energy is that of its
    driver, its repeaters, its wire and the receiver's input."""
    pin = path._single_input(cell)
    prefix = f"l{index}"

    def node(net, side):
        if net == "in":
            return "in"
        return f"{prefix}_{net}_{side}" if net.startswith("segment") else f"{prefix}_{net}"

    instances = []
    for name, source, target in path.instances(line):
        ports = {"VGND": "vgnd", "VNB": "vnb", "VPWR": f"vpwr{index}", "VPB": f"vpb{index}",
                 pin: node(source, "b"), cell.output: node(target, "a")}
        if name == "receiver":
            ports.update(VPWR="vrx", VPB="vrx")
        try:
            instances.append(f"x{prefix}_{name} {' '.join(ports[p] for p in cell.ports)} "
                             f"{cell.name}")
        except KeyError as error:
            raise EnergyError(f"{cell.name}: port {error} is not a supply, the input or the "
                              "output") from None
    elements = []
    for number_ in range(1, line.segments + 1):
        net = f"segment{number_}"
        elements += path.spice_sections(f"{prefix}_{net}", node(net, "a"), node(net, "b"),
                                        found, line.segment_mm)
    return {"index": index, "name": line_label(line), "instances": instances,
            "elements": elements, "output": node("out", "a")}


def line_measures(count):
    names = ["tinfirst", "tinsecond"]
    for index in range(count):
        names += [f"{name}{index}" for name in ("qpwr", "qpb", "toutfirst", "toutsecond",
                                                "vfirst", "vlast")]
    return names


def line_wait(lines, found_wires, settle):
    """Time (ns) after each input edge: WINDOW_SETTLES times the longest
    line's settling, its stages' settling times added in order."""
    longest = 0.0
    for line in lines:
        _, capacitance = path.segment_values(line, found_wires[line.wire])
        run = line.segments * window(settle, capacitance * 1e12) + window(settle, 0.0)
        longest = max(longest, run)
    return WINDOW_SETTLES * longest


def largest_step(wait):
    """Largest time step (s) of an energy point: the wait after an edge over
    WINDOW_STEPS, at least STEP_LIMIT. The input's corners are breakpoints
    and the truncation-error control refines the edges; against the ramp's
    step of the timing decks (6.7 ps) this moved no energy by more than
    0.36 % and no delay by more than 10.2 ps, 0.1 % (doc/method.rst,
    section 12)."""
    if not wait > 0:
        raise EnergyError(f"the wait after an edge must be positive, found {wait!r} s")
    return max(STEP_LIMIT, wait / WINDOW_STEPS)


def energy_deck(study, lines, cell, corners, found_wires, header, models, settles):
    """One session of a library's lines: each supply a point, every line a
    rising then a falling input edge."""
    circuits = [line_circuit(index, line, cell, found_wires[line.wire])
                for index, line in enumerate(lines)]
    transient = tuple(line_measures(len(lines))) + measure.GUARD
    measures = transient + tuple(f"{name}{index}" for index in range(len(lines))
                                 for name in ("istart", "imiddle"))
    columns = {name: [] for name in ("vdds", "temps", "levels", "opposites", "rampfirsts",
                                     "rampseconds", "firsts", "seconds", "halves", "ends",
                                     "stops", "steps")}
    points = []
    for corner in corners:
        wait = line_wait(lines, found_wires, settles[corner.name]) * 1e-9
        ramps = [path.SLEW * header.scale["time"] / _ramp_share(header, edge) for edge in EDGES]
        first = T0
        second = first + ramps[0] + wait
        end = second + ramps[1] + wait
        values = {"vdds": corner.vdd, "temps": corner.temp, "levels": 0.0,
                  "opposites": corner.vdd, "rampfirsts": ramps[0], "rampseconds": ramps[1],
                  "firsts": first, "seconds": second, "halves": corner.vdd / 2, "ends": end,
                  "stops": end * 1.02, "steps": largest_step(wait)}
        for key, value in values.items():
            columns[key].append(number(value))
        points.append({"library": study.library, "corner": corner.name, "end": end,
                       "edges": EDGES})
    circuit = {"models": str(models), "process": corners[0].process,
               "netlists": [str(cell.netlist)], "options": transient_options(cell),
               "lines": circuits, "transient": transient}
    if len({corner.process for corner in corners}) != 1:
        raise EnergyError(f"{study.library}: the supplies of one session share a process")
    title = f"energy {study.library} {study.cell}"
    text = decks.session_text("energy.sp.j2", title, circuit, columns, measures)
    return spice.Deck(title, text, points, measures, list(corners))


# ---- figures ----------------------------------------------------------

def _value(values, name, where):
    try:
        value = values[name]
    except (KeyError, TypeError):
        raise EnergyError(f"{where}: the run gives no {name}") from None
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise EnergyError(f"{where}: {name} is {value!r}")
    return value


def leakage_charge(start_a, middle_a, times):
    """Charge (C) of the dc supply current over the window: the start
    state's current up to the first input crossing and after the second,
    the middle state's between them."""
    first, second, end = times
    if not 0 < first < second < end:
        raise EnergyError(f"input crossings and window end out of order: {first!r}, "
                          f"{second!r}, {end!r} s")
    return start_a * first + middle_a * (second - first) + start_a * (end - second)


def transition_energy(vdd, charge, leakage):
    """Energy per transition (J): the supply energy of the two edges less
    the dc leakage over the window, halved."""
    if not vdd > 0:
        raise EnergyError(f"supply must be positive, found {vdd!r} V")
    return vdd * (charge - leakage) / 2


def line_figures(values, index, vdd, end, rails, where):
    """Energy (J) and delays (s) of line index at one supply. rails gives
    the output level (V) after the first and after the second edge."""
    tin = [_value(values, name, where) for name in ("tinfirst", "tinsecond")]
    charge = -(_value(values, f"qpwr{index}", where) + _value(values, f"qpb{index}", where))
    leakage = leakage_charge(_value(values, f"istart{index}", where),
                             _value(values, f"imiddle{index}", where), (*tin, end))
    for name, rail in zip(("vfirst", "vlast"), rails):
        level = _value(values, f"{name}{index}", where)
        if abs(level - rail) > path.RAIL_SHARE * vdd:
            raise EnergyError(f"{where}: the output is at {level:.4f} V at the "
                              f"{'second edge' if name == 'vfirst' else 'window end'}, not "
                              f"within {path.RAIL_SHARE:.0%} of {rail:g} V")
    delays = {}
    for edge, first, name in zip(EDGES, tin, ("toutfirst", "toutsecond")):
        delay = _value(values, f"{name}{index}", where) - first
        if not delay > 0:
            raise EnergyError(f"{where}: input {edge}: the output crosses before the input "
                              f"({delay * 1e9:.4f} ns)")
        delays[edge] = delay
    return transition_energy(vdd, charge, leakage), delays


def savings(energies, nominal):
    """Saving of each supply's energy against the nominal supply's, as a
    share (negative where the energy is lower)."""
    if nominal not in energies:
        raise EnergyError(f"no energy at the nominal corner {nominal}; the saving needs it")
    base = energies[nominal]
    if not base > 0:
        raise EnergyError(f"the nominal energy must be positive, found {base!r}")
    return {name: value / base - 1 for name, value in energies.items()}


def switched_capacitance(line, found, input_pf, sizes):
    """Capacitance (F) that one edge switches from the line's supply in the
    hand figure: the wire, and the gate input of every stage of the driver
    and repeaters and of the receiver's first stage, each stage's input the
    cell's input capacitance scaled by its size. Drain junctions and
    overlap of the stages' outputs are left out."""
    if not input_pf > 0:
        raise EnergyError(f"input capacitance must be positive, found {input_pf!r} pF")
    if not sizes or any(not size > 0 for size in sizes):
        raise EnergyError(f"stage sizes must be positive, found {sizes!r}")
    wire_f = found.c * line.length_mm
    gates_f = (line.segments + 1) * input_pf * 1e-12 * sum(sizes) / sizes[0]
    return {"wire_f": wire_f, "gates_f": gates_f, "total_f": wire_f + gates_f}


def switched_input(build, library, corner, cell):
    """Input charge over the whole swing over vdd (pF) of a cell's single
    input, the mean of both edges, from the model that make lib keeps. The
    written pin capacitance is the charge up to the input threshold, which
    leaves out the charge an edge draws after it."""
    model_path = Path(build) / "tables" / library / corner / f"{cell.name}.json"
    try:
        figures = json.loads(model_path.read_text())["switched"][path._single_input(cell)]
        value = (float(figures["rise"]) + float(figures["fall"])) / 2
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise EnergyError(f"{model_path}: no input charge over the whole swing ({error}); "
                          "make lib writes it") from None
    if not value > 0:
        raise EnergyError(f"{model_path}: input charge over the whole swing is {value!r} pF")
    return value


def hand_energy(capacitance_f, vdd):
    """Half the switched capacitance times vdd squared: a rising edge draws
    C vdd^2 from the supply and a falling edge none."""
    if not capacitance_f > 0 or not vdd > 0:
        raise EnergyError(f"capacitance and supply must be positive, found "
                          f"{capacitance_f!r} F and {vdd!r} V")
    return capacitance_f * vdd ** 2 / 2


def hand_check(simulated, hand):
    """The simulation lies above the hand figure by at most HAND_LIMIT."""
    share = simulated / hand - 1
    return {"share": share, "pass": 0 <= share <= HAND_LIMIT}


# ---- run ---------------------------------------------------------------

def _digest(file):
    return hashlib.sha256(Path(file).read_bytes()).hexdigest()


def _plan(study, cell_list, build, header, models, grid_data, lengths):
    matches = [cell for cell in cell_list.cells if cell.name == study.cell]
    if not matches or matches[0].library != study.library:
        raise EnergyError(f"{cell_list.path} has no cell {study.cell} of {study.library}")
    cell = matches[0]
    corners = []
    for name in study.corners:
        found = [corner for corner in cell_list.corners
                 if corner.name == name and corner.library == study.library]
        if not found:
            raise EnergyError(f"{cell_list.path} has no corner {name} of {study.library}")
        corners.append(found[0])
    if study.nominal not in study.corners:
        raise EnergyError(f"{study.library}: the nominal corner {study.nominal} is not run")
    lines = study_lines(study, lengths)
    found_wires = {name: wire.read(path.ROOT / name) for name in study.wires}
    limits, settles, libraries = {}, {}, {}
    for corner in corners:
        library_path = Path(build) / "lib" / f"{study.library}__{corner.name}.lib"
        if not library_path.is_file():
            raise EnergyError(f"{study.library} {corner.name}: no library {library_path}; "
                              "make lib writes it")
        input_pf, limit_pf = path.pin_limits(library_path, cell.name)
        for line in lines:
            _, capacitance = path.segment_values(line, found_wires[line.wire])
            path.check_loads(line, capacitance * 1e12, input_pf, limit_pf)
        limits[corner.name] = switched_input(build, study.library, corner.name, cell)
        libraries[corner.name] = library_path
        settles[corner.name] = grids.cell_grid(grid_data, corner.name, cell)[1]
    deck = energy_deck(study, lines, cell, corners, found_wires, header, models, settles)
    return {"study": study, "cell": cell, "corners": corners, "lines": lines,
            "wires": found_wires, "inputs": limits, "libraries": libraries, "deck": deck}


def study_rows(plan, output):
    study, cell = plan["study"], plan["cell"]
    rows = []
    for corner, point, values in zip(plan["corners"], plan["deck"].points, output.values):
        end = point["end"]
        for index, line in enumerate(plan["lines"]):
            rails = [corner.vdd if path.output_edge(cell, line, edge) == "rise" else 0.0
                     for edge in EDGES]
            where = f"{study.library} {corner.name} {line_label(line)}"
            energy, delays = line_figures(values, index, corner.vdd, end, rails, where)
            rows.append({"library": study.library, "cell": study.cell,
                         "corner": corner.name, "vdd": corner.vdd,
                         "wire": Path(line.wire).stem, "length_mm": line.length_mm,
                         "segments": line.segments, "energy_pj": energy * 1e12,
                         "rise_ns": delays["rise"] * 1e9, "fall_ns": delays["fall"] * 1e9})
    for _, _, group in _lines_by_length(rows):
        shares = savings({name: row["energy_pj"] for name, row in group.items()},
                         study.nominal)
        base = group[study.nominal]
        for name, row in group.items():
            row["saving"] = shares[name]
            row["slowdown"] = (max(row["rise_ns"], row["fall_ns"])
                               / max(base["rise_ns"], base["fall_ns"]) - 1)
    return rows


def hand_rows(plan, rows):
    """Hand figure at HAND_LENGTH_MM and the nominal supply of each wire."""
    study = plan["study"]
    corner = next(corner for corner in plan["corners"] if corner.name == study.nominal)
    found = []
    for line in plan["lines"]:
        if line.length_mm != HAND_LENGTH_MM:
            continue
        capacitance = switched_capacitance(line, plan["wires"][line.wire],
                                           plan["inputs"][corner.name],
                                           plan["cell"].design.sizes)
        hand = hand_energy(capacitance["total_f"], corner.vdd)
        row = next(row for row in rows if row["corner"] == corner.name
                   and row["wire"] == Path(line.wire).stem and row["length_mm"] == line.length_mm)
        check = hand_check(row["energy_pj"] * 1e-12, hand)
        found.append({"library": study.library, "cell": study.cell, "corner": corner.name,
                      "vdd": corner.vdd, "wire": row["wire"], "length_mm": line.length_mm,
                      "segments": line.segments, "input_pf": plan["inputs"][corner.name],
                      "sizes": list(plan["cell"].design.sizes),
                      "wire_pf": capacitance["wire_f"] * 1e12,
                      "gates_pf": capacitance["gates_f"] * 1e12,
                      "hand_pj": hand * 1e12, "energy_pj": row["energy_pj"], **check})
    return found


def run(cell_list_path, build, jobs, output, studies=STUDIES, lengths=LENGTHS_MM, log=print):
    """Every study's lines at every supply in one ngspice session a
    library; the hand check fails the run after the figures are written."""
    for length in lengths:
        segments(length, 1.0)
    cell_list = cells.read(cell_list_path)
    if cell_list.kit_cell:
        raise EnergyError(f"{cell_list_path}: the line cells are own cells")
    netlist.write_all(cell_list, build, log)
    header = kit.kit_header(cell_list.kit)
    models = kit.models(cell_list.kit)
    grid_data = grids.load(cells.grid_path(cell_list))
    plans = [_plan(study, cell_list, build, header, models, grid_data, lengths)
             for study in studies]
    decks_ = [plan["deck"] for plan in plans]
    log(f"energy: {len(decks_)} sessions, {sum(len(plan['lines']) for plan in plans)} lines, "
        f"{sum(len(deck.points) for deck in decks_)} points")
    outputs = spice.Engine(build, jobs, log).run_all(decks_, [plan["cell"].name
                                                              for plan in plans])
    rows, hands, inputs = [], [], {}
    for plan, result in zip(plans, outputs):
        found = study_rows(plan, result)
        rows += found
        hands += hand_rows(plan, found)
        inputs[Path(plan["cell"].netlist).name] = _digest(plan["cell"].netlist)
        for library_path in plan["libraries"].values():
            inputs[library_path.name] = _digest(library_path)
        for found_wire in plan["wires"].values():
            inputs[found_wire.path.name] = _digest(found_wire.path)
    commit, changed = full_library.source_state(path.ROOT)
    summary = {"commit": commit, "changed": changed,
               "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
               "slew_ns": path.SLEW, "sections": path.SECTIONS, "hand_limit": HAND_LIMIT,
               "window_settles": WINDOW_SETTLES, "ngspice": path.ngspice_name(),
               "inputs": inputs, "nominal": {study.library: study.nominal for study in studies},
               "rows": rows, "hand": hands}
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(json.dumps(summary, indent=1) + "\n")
    log(f"wrote {output}")
    missed = [row for row in hands if not row["pass"]]
    for row in hands:
        log(f"hand check {row['library']} {row['corner']} {row['wire']} "
            f"{row['length_mm']:g} mm: {row['energy_pj']:.4f} pJ against "
            f"{row['hand_pj']:.4f} pJ ({row['share']:+.1%})")
    if missed:
        raise EnergyError("line energy outside 0 to +{:.0%} of half C*vdd^2: ".format(HAND_LIMIT)
                          + "; ".join(f"{row['library']} {row['corner']} {row['wire']} "
                                      f"{row['length_mm']:g} mm {row['share']:+.1%}"
                                      for row in missed))
    return rows, hands


# ---- report ---------------------------------------------------------------

# The paper's Table 3 savings as printed (section 4): xi_5 is 1.8 V against
# 2.5 V and xi_6 is 1.5 V against 2.5 V, in %, one value a wire length. The
# copy read lacks the lengths of the table's columns.
PAPER_XI5 = (-51, -44, -32, -46, -28, -46)
PAPER_XI6 = (-67, -60, -94, -65, -64, -64)
PAPER_XI1 = (0.76, 1.84, 5.75, 10.6, 13.8, 29.3)
PAPER_XI3 = (0.25, 0.75, 2.96, 3.7, 4.94, 10.3)
ROW_KEYS = ("library", "cell", "corner", "vdd", "wire", "length_mm", "segments", "energy_pj",
            "rise_ns", "fall_ns", "saving", "slowdown")
HAND_KEYS = ("library", "corner", "vdd", "wire", "length_mm", "segments", "input_pf", "sizes",
             "wire_pf", "gates_pf", "hand_pj", "energy_pj", "share", "pass")
SUMMARY_KEYS = ("commit", "changed", "date", "slew_ns", "sections", "hand_limit",
                "window_settles", "ngspice", "inputs", "nominal", "rows", "hand")


def read_figures(figures_path):
    """Figures of an energy run, every key present, the nominal supply of
    each library and every length of each wire at every supply."""
    try:
        data = json.loads(Path(figures_path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise EnergyError(f"{figures_path}: {error}; prelay energy writes it") from None
    if not isinstance(data, dict):
        raise EnergyError(f"{figures_path}: not a figures file of prelay energy")
    missing = [key for key in SUMMARY_KEYS if key not in data]
    if missing:
        raise EnergyError(f"{figures_path}: no {', '.join(missing)}")
    if not data["rows"] or not data["hand"]:
        raise EnergyError(f"{figures_path}: no lines or no hand check")
    for kind, keys, items in (("row", ROW_KEYS, data["rows"]), ("hand row", HAND_KEYS,
                                                                 data["hand"])):
        for index, row in enumerate(items):
            gaps = [key for key in keys if key not in row]
            if gaps:
                raise EnergyError(f"{figures_path}: {kind} {index + 1} has no "
                                  f"{', '.join(gaps)}")
    for library, nominal in data["nominal"].items():
        rows = [row for row in data["rows"] if row["library"] == library]
        corners = {row["corner"] for row in rows}
        if nominal not in corners:
            raise EnergyError(f"{figures_path}: {library} has no row at its nominal corner "
                              f"{nominal}")
        for wire_name in {row["wire"] for row in rows}:
            lengths = {corner: {row["length_mm"] for row in rows
                                if row["wire"] == wire_name and row["corner"] == corner}
                       for corner in corners}
            if len({tuple(sorted(found)) for found in lengths.values()}) != 1:
                raise EnergyError(f"{figures_path}: {library} {wire_name}: the supplies do not "
                                  "share their lengths")
    return data


def _lines_by_length(rows):
    """(wire, length, rows of that line by corner), by wire name and then length."""
    for wire_name in sorted({row["wire"] for row in rows}):
        for length in sorted({row["length_mm"] for row in rows if row["wire"] == wire_name}):
            yield wire_name, length, {row["corner"]: row for row in rows
                                      if row["wire"] == wire_name
                                      and row["length_mm"] == length}


def _corners(rows, nominal):
    """Corners of a library's rows, the nominal first, then by falling vdd."""
    found = {row["corner"]: row["vdd"] for row in rows}
    return sorted(found, key=lambda name: (name != nominal, -found[name]))


def write_report(figures_path, output):
    data = read_figures(figures_path)
    changed = ("" if not data["changed"] else
               f", with {', '.join(data['changed'])} changed from it")
    lines = ["# Energy per transition of repeated lines", "",
             "Generated by `make report` (prelay report-energy) from the figures of "
             "`make energy` named below; do not edit.", "",
             "## 1 Run", "",
             f"The figures come from the run of commit {data['commit']}{changed}, on "
             f"{data['date']} ({data['ngspice']}). Each library runs in one ngspice session "
             "holding every line side by side, all driven from one input, each line a "
             "driver, equal wire segments with a repeater after each, and a receiver; a "
             "segment is a chain of "
             f"{data['sections']} pi sections written from the wire file, and the repeater "
             "count of a length keeps each segment no longer than that of the timed line "
             "of the same cell and wire (reports/timed_paths.md). Each line's driver and "
             "repeaters draw from a supply pair of their own (VPWR and VPB), which ammeters "
             "integrate; the receiver draws from a separate supply, so a line's energy holds "
             "its driver, repeaters, wire and the receiver's input. The input rises and then "
             "falls, each edge a linear ramp of "
             f"{data['slew_ns'] * 1e3:g} ps transition, each followed by {data['window_settles']} "
             "times the longest line's settling time (the sum of its stages' settling times "
             "from the grids). Energy per transition is the supply energy over both edges, "
             "less the dc supply current of the start state before the first input "
             "crossing and after the second and of the other state between them (each from "
             "an operating point of the same circuit), halved. Each output must reach its "
             "rail within 1 % before the second edge and at the window end.", "",
             "The run read the files below, with the SHA-256 digests given.", "",
             "| File | SHA-256 |", "|------|---------|"]
    for name, digest in sorted(data["inputs"].items()):
        lines.append(f"| {name} | {digest[:16]} |")

    lines += ["", "## 2 Energy by length and supply", "",
              "Energy per transition in pJ and in pJ/mm, and the saving against the "
              "library's nominal supply; (vdd/vdd_nominal)^2 - 1 is given for each supply as "
              "the saving of a switched capacitance alone. The trend is reported and not "
              "gated.", ""]
    for library, nominal in data["nominal"].items():
        rows = [row for row in data["rows"] if row["library"] == library]
        corners = _corners(rows, nominal)
        vdds = {row["corner"]: row["vdd"] for row in rows}
        lines += [f"### {library}, {rows[0]['cell']}, nominal {nominal}", "",
                  "| Wire | Length (mm) | Segments | "
                  + " | ".join(f"{name} pJ | pJ/mm | Saving" for name in corners) + " |",
                  "|---|--:|--:|" + "--:|--:|--:|" * len(corners)]
        for wire_name, length, group in _lines_by_length(rows):
            cells_ = []
            for name in corners:
                row = group[name]
                cells_.append(f"{row['energy_pj']:.4f} | {row['energy_pj'] / length:.4f} | "
                              + ("-" if name == nominal else f"{row['saving']:+.1%}"))
            lines.append(f"| {wire_name} | {length:g} | {group[nominal]['segments']} | "
                         + " | ".join(cells_) + " |")
        ratio = ["(vdd/vdd_nominal)^2 - 1", "", ""]
        for name in corners:
            ratio += ["", "", "-" if name == nominal
                      else f"{(vdds[name] / vdds[nominal]) ** 2 - 1:+.1%}"]
        lines.append("| " + " | ".join(ratio) + " |")
        lines.append("")

    lines += ["## 3 Delay at the nominal supply's repeater spacing", "",
              "Every supply runs the same repeater count. The delay is the later of the "
              "rising and the falling input's 50 % delay from the driver input to the "
              "receiver input, in ns, with its increase over the nominal supply's. A "
              "reduced supply whose delay exceeds the nominal one misses the nominal line's "
              "delay at that spacing; more repeaters at the reduced supply were not run, so "
              "no claim is made here on how many it would need.", ""]
    misses = []
    for library, nominal in data["nominal"].items():
        rows = [row for row in data["rows"] if row["library"] == library]
        corners = _corners(rows, nominal)
        lines += [f"| {library} wire | Length (mm) | "
                  + " | ".join(f"{name} ns | Increase" for name in corners) + " |",
                  "|---|--:|" + "--:|--:|" * len(corners)]
        for wire_name, length, group in _lines_by_length(rows):
            cells_ = []
            for name in corners:
                row = group[name]
                delay = max(row["rise_ns"], row["fall_ns"])
                cells_.append(f"{delay:.4f} | "
                              + ("-" if name == nominal else f"{row['slowdown']:+.1%}"))
                if name != nominal and row["slowdown"] > 0:
                    misses.append(row)
            lines.append(f"| {wire_name} | {length:g} | " + " | ".join(cells_) + " |")
        lines.append("")
    total = sum(1 for row in data["rows"] if row["corner"] != data["nominal"][row["library"]])
    lines += [f"{len(misses)} of {total} reduced-supply lines miss the delay of the nominal "
              "supply's line of the same length and repeater count.", ""]

    lines += ["## 4 Hand check", "",
              "Half the switched capacitance times vdd^2, since a rising edge draws C vdd^2 "
              "from the supply and a falling edge none. The capacitance is the wire's and the "
              "gate input of every stage of the driver and the repeaters and of the "
              "receiver's first stage: the cell's input charge over the whole swing over "
              "vdd, which make lib keeps beside the model of the corner (the written pin "
              "capacitance is the charge up to the input threshold), times the sum of the "
              "stage sizes over the first "
              "stage's size, once for each of the segments + 1 cells that drive. The stages' "
              "drain junctions and overlap are left out, so the simulation lies above the "
              "hand figure by them and by the short-circuit share; it must lie from 0 to "
              f"{data['hand_limit']:.0%} above it.", "",
              "| Library | Corner | Wire | Length (mm) | Segments | Input (pF) | Sizes | "
              "Wire (pF) | Gates (pF) | Hand (pJ) | ngspice (pJ) | Above | Check |",
              "|---|---|---|--:|--:|--:|---|--:|--:|--:|--:|--:|---|"]
    for row in data["hand"]:
        lines.append(f"| {row['library']} | {row['corner']} | {row['wire']} | "
                     f"{row['length_mm']:g} | {row['segments']} | {row['input_pf']:.5f} | "
                     f"{', '.join(f'{size:.3g}' for size in row['sizes'])} | "
                     f"{row['wire_pf']:.4f} | {row['gates_pf']:.4f} | {row['hand_pj']:.4f} | "
                     f"{row['energy_pj']:.4f} | {row['share']:+.1%} | "
                     f"{'pass' if row['pass'] else 'missed'} |")

    lines += ["", "## 5 The paper's Table 3", "",
              "\"Energy Efficient Signaling in Deep Submicron CMOS Technology\", section 4, "
              "Table 3, gives the savings of 1.8 V (row xi_5) and 1.5 V (row xi_6) against "
              "2.5 V in a 0.25 um process, in %, one column a wire length. The copy in the "
              "project's references lacks the wire lengths of the columns, so the columns "
              "are given by their order alone and are not set against the lengths above. "
              "The rows are quoted as printed; in the third column xi_6 reads -94 % where "
              "the table's own energies (xi_3 against xi_1, 2.96 and 5.75 pJ) give "
              f"{PAPER_XI3[2] / PAPER_XI1[2] - 1:+.0%}.", "",
              "| Row | " + " | ".join(f"Column {index}" for index in range(1, 7)) + " |",
              "|---|" + "--:|" * 6,
              "| xi_5, 1.8 V against 2.5 V (%) | " + " | ".join(str(value) for value in PAPER_XI5)
              + " |",
              "| xi_6, 1.5 V against 2.5 V (%) | " + " | ".join(str(value) for value in PAPER_XI6)
              + " |", "",
              "The paper's savings are those of supplies at 72 % and 60 % of its nominal, "
              f"where (vdd/vdd_nominal)^2 - 1 gives {(1.8 / 2.5) ** 2 - 1:+.0%} and "
              f"{(1.5 / 2.5) ** 2 - 1:+.0%}. The savings of section 2 are set beside them "
              "by that ratio only; the paper's lines, repeater sizes and process differ "
              "from these."]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines) + "\n")
