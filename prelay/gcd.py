# ------------------------------------------------------------------
# gcd.py  gcd mapped onto own logic and timed
# ------------------------------------------------------------------
import hashlib
import json
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

from liberty.parser import parse_liberty

from prelay import kit, mapping, path
from prelay.mapping import MappingError
from prelay.path import PathError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "synth" / "map_gcd.tcl"
STA_SCRIPT = ROOT / "sta" / "time_gcd.tcl"
FIXTURE = ROOT / "tests" / "fixtures" / "gcd"
DESIGN = FIXTURE / "gcd.v"
CONSTRAINTS = FIXTURE / "constraint.sdc"
TOP = "gcd"
KIT = "sky130_fd_sc_hd"
KIT_CORNER = "tt_025C_1v80"

SECTIONS = ("max", "min", "checks", "worst_max", "worst_min", "tns", "end")
ROUNDING = 1e-4          # ns, last digit of the reports


class GcdError(Exception):
    pass


# ---- libraries --------------------------------------------------------

KIT_CELL = re.compile(r'^\s*cell\s*\(\s*"([^"]+)"\s*\)', re.M)


def own_cells(liberty):
    try:
        return mapping.library_cells(liberty)
    except MappingError as error:
        raise GcdError(str(error)) from None


def kit_cells(liberty):
    """Cell names of the kit Liberty. The whole file takes seconds to parse,
    so the names are scanned and only the cells used are parsed."""
    try:
        text = Path(liberty).read_text()
    except OSError as error:
        raise GcdError(f"cannot read the kit Liberty {liberty}: {error}") from None
    names = set(KIT_CELL.findall(text))
    if not names:
        raise GcdError(f"{liberty} has no cell")
    return names


def is_flip_flop(liberty, cell):
    try:
        group = parse_liberty("library (kit) {\n" + kit.cell_text(liberty, cell) + "\n}\n")
    except kit.KitError as error:
        raise GcdError(str(error)) from None
    except Exception as error:
        raise GcdError(f"{liberty}: cannot parse cell {cell}: {error}") from None
    return bool(group.get_groups("cell")[0].get_groups("ff"))


def _library(liberty):
    return {"name": Path(liberty).stem, "path": str(liberty),
            "sha256": hashlib.sha256(Path(liberty).read_bytes()).hexdigest()}


# ---- netlist ----------------------------------------------------------

def netlist_types(netlist):
    try:
        modules = json.loads(Path(netlist).read_text())["modules"]
        types = Counter(instance["type"] for instance in modules[TOP]["cells"].values())
    except OSError as error:
        raise GcdError(f"cannot read the netlist {netlist}: {error}") from None
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        raise GcdError(f"{netlist} is not a Yosys JSON netlist of {TOP}: {error!r}") from None
    if not types:
        raise GcdError(f"netlist {netlist} holds no cell")
    return types


def split_cells(types, own, kit_names, kit_liberty):
    """Cell counts of own cells and of kit cells. Every kit cell must be a
    flip-flop, and every other cell an own cell."""
    neither = sorted(name for name in types if name not in own and name not in kit_names)
    if neither:
        raise GcdError(f"netlist holds cell type {', '.join(neither)}, which is in neither "
                       "library")

    # OpenSTA links a cell name found in both libraries to the kit, which it reads first.
    both = sorted(name for name in types if name in own and name in kit_names)
    if both:
        raise GcdError(f"netlist holds cell type {', '.join(both)}, which is in both "
                       "libraries")
    used = sorted(name for name in types if name not in own)
    logic = [name for name in used if not is_flip_flop(kit_liberty, name)]
    if logic:
        raise GcdError(f"netlist holds kit cell {', '.join(logic)}, which is not a flip-flop; "
                       "logic must come from the own library")
    return ({name: types[name] for name in sorted(types) if name in own},
            {name: types[name] for name in used})


# ---- timing paths -----------------------------------------------------

COLUMNS = ("Cap", "Slew", "Delay", "Time", "Description")
NUMBER = re.compile(r"-?\d+\.\d+")
POINT = re.compile(r"^(\S+) \(([\w$]+)\)$")
CLOCK_EDGE = re.compile(r"^clock \S+ \((rise|fall) edge\)$")
SLACK = re.compile(r"^slack \((MET|VIOLATED)\)$")
LABELS = {"clock network delay (ideal)", "clock network delay (propagated)",
          "input external delay", "output external delay", "clock reconvergence pessimism",
          "clock uncertainty", "library setup time", "library hold time"}
ARRIVAL = "data arrival time"
REQUIRED = "data required time"


def _header(line, where, number):
    words = [(match.group(), match.start(), match.end()) for match in re.finditer(r"\S+", line)]
    if tuple(word for word, _, _ in words) != COLUMNS:
        raise GcdError(f"{where}: line {number}: cannot read the header {line.strip()!r}")
    ends = {end: word for word, _, end in words[:-1]}
    return ends, words[-1][1]


def _row(line, columns, where, number):
    ends, start = columns
    head, description = line[:start].rstrip(), line[start:].strip()
    edge = None
    if head[-2:] in (" ^", " v"):
        edge = path.EDGE_MARK[head[-1]]
        head = head[:-2]
    figures = {}
    for match in re.finditer(r"\S+", head):
        column = ends.get(match.end())
        if not NUMBER.fullmatch(match.group()) or column is None or column in figures:
            raise GcdError(f"{where}: line {number}: cannot read {line.strip()!r}")
        figures[column] = float(match.group())
    if not description or "Time" not in figures:
        raise GcdError(f"{where}: line {number}: cannot read {line.strip()!r}")
    return description, edge, figures


def _point(description, edge, figures, where, number):
    match = POINT.match(description)
    if description in LABELS or CLOCK_EDGE.match(description):
        name, cell = description, None
    elif match:
        name, cell = match.groups()
    else:
        raise GcdError(f"{where}: line {number}: cannot read the point {description!r}")
    return {"point": name, "cell": cell, "edge": edge, "increment": figures.get("Delay"),
            "time": figures["Time"], "slew": figures.get("Slew"), "cap": figures.get("Cap")}


def _chain(points, where):
    time = 0.0
    for point in points:
        if point["increment"] is None:
            time = point["time"]
            continue
        time += point["increment"]
        if abs(point["time"] - time) > 2 * ROUNDING:
            raise GcdError(f"{where}: {point['point']} at {point['time']:.4f} ns does not "
                           f"follow from the increments ({time:.4f} ns)")
        time = point["time"]


def read_path(lines, kind, where):
    """One path of report_checks: its ends, the points of the data path, the
    arrival, required time and slack."""
    found = {"points": [], "required_points": []}
    columns, stage = None, "data"
    for number, line in lines:
        stripped = line.strip()
        if not stripped or set(stripped) == {"-"}:
            continue
        for label, key in (("Startpoint: ", "startpoint"), ("Endpoint: ", "endpoint"),
                           ("Path Group: ", "group"), ("Path Type: ", "type")):
            if stripped.startswith(label):
                if key in found:
                    raise GcdError(f"{where}: line {number}: a second {label.strip()}")
                found[key] = stripped[len(label):].split(" (")[0]
                break
        else:
            if columns is None:
                columns = _header(line, where, number)
                continue
            description, edge, figures = _row(line, columns, where, number)
            if description == ARRIVAL:
                if stage == "data":
                    found["arrival"], stage = figures["Time"], "required"
                elif stage != "summary" or abs(figures["Time"] + found["arrival"]) > ROUNDING:
                    raise GcdError(f"{where}: line {number}: {ARRIVAL} out of place")
                continue
            if description == REQUIRED:
                if stage == "required":
                    found["required"], stage = figures["Time"], "summary"
                elif stage != "summary" or abs(figures["Time"] - found["required"]) > ROUNDING:
                    raise GcdError(f"{where}: line {number}: {REQUIRED} out of place")
                continue
            match = SLACK.match(description)
            if match:
                if stage != "summary" or "slack" in found:
                    raise GcdError(f"{where}: line {number}: slack out of place")
                found["slack"], found["met"] = figures["Time"], match.group(1) == "MET"
                continue
            if stage == "summary":
                raise GcdError(f"{where}: line {number}: cannot read {stripped!r}")
            point = _point(description, edge, figures, where, number)
            found["points" if stage == "data" else "required_points"].append(point)

    missing = [key for key in ("startpoint", "endpoint", "group", "type", "arrival",
                               "required", "slack") if key not in found]
    if missing:
        raise GcdError(f"{where}: the path has no {', '.join(missing)}")
    if found["type"] != kind:
        raise GcdError(f"{where}: a {found['type']} path in the {kind} report")
    if not found["points"]:
        raise GcdError(f"{where}: the path has no points")
    gaps = [point["point"] for point in found["points"] if point["increment"] is None]
    if gaps:
        raise GcdError(f"{where}: {', '.join(gaps)} of the data path has no increment")
    _chain(found["points"], where)
    _chain(found["required_points"], where)
    last = found["points"][-1]["time"]
    if abs(last - found["arrival"]) > ROUNDING:
        raise GcdError(f"{where}: the arrival {found['arrival']:.4f} ns is not the time of the "
                       f"last point ({last:.4f} ns)")
    slack = found["required"] - found["arrival"]
    if kind == "min":
        slack = -slack
    met = found["slack"] >= 0 if abs(found["slack"]) > ROUNDING else found["met"]
    if abs(slack - found["slack"]) > 2 * ROUNDING or found["met"] != met:
        raise GcdError(f"{where}: the slack {found['slack']:.4f} ns does not follow from the "
                       "arrival and required times")
    return {"group": found["group"], "startpoint": found["startpoint"],
            "endpoint": found["endpoint"], "arrival_ns": found["arrival"],
            "required_ns": found["required"], "slack_ns": found["slack"],
            "points": found["points"]}


def read_paths(lines, kind, where):
    """Every path of a report_checks section, split at its startpoints."""
    blocks = []
    for number, line in lines:
        if line.startswith("Startpoint: "):
            blocks.append([])
        elif not blocks:
            if line.strip():
                raise GcdError(f"{where}: line {number}: {line.strip()!r} before any path")
            continue
        blocks[-1].append((number, line))
    if not blocks:
        raise GcdError(f"{where}: the {kind} report holds no path")
    return [read_path(block, kind, f"{where}, {kind} path {index}")
            for index, block in enumerate(blocks, 1)]


def worst(paths):
    if not paths:
        raise GcdError("no path to pick the worst from")
    return min(paths, key=lambda found: found["slack_ns"])


# ---- limits and totals ------------------------------------------------

CHECKS = {"max slew": "max_slew", "max capacitance": "max_capacitance"}
CHECK_HEADER = re.compile(r"^Pin\s+Limit\s+(Slew|Cap)\s+Slack$")
VIOLATOR = re.compile(r"^(\S+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \(VIOLATED\)$")


def read_checks(lines, where):
    """Violators of report_check_types by check; an empty report has none."""
    found, current = {key: [] for key in CHECKS.values()}, None
    for number, line in lines:
        stripped = line.strip()
        if not stripped or set(stripped) == {"-"} or CHECK_HEADER.match(stripped):
            continue
        if stripped in CHECKS:
            current = CHECKS[stripped]
            continue
        match = VIOLATOR.match(stripped)
        if not match or current is None:
            raise GcdError(f"{where}: line {number}: cannot read {stripped!r}")
        pin, limit, value, slack = match.groups()
        found[current].append({"pin": pin, "limit": float(limit), "value": float(value),
                               "slack": float(slack)})
    return found


def read_total(lines, label, where):
    pattern = re.compile(rf"^{label} (-?\d+\.\d+)$")
    values = []
    for number, line in lines:
        if not line.strip():
            continue
        match = pattern.match(line.strip())
        if not match:
            raise GcdError(f"{where}: line {number}: cannot read {line.strip()!r}")
        values.append(float(match.group(1)))
    if len(values) != 1:
        raise GcdError(f"{where}: {len(values)} lines of {label}, expected one")
    return values[0]


def read_log(text, where="gcd"):
    """Paths, limit violators and totals of the STA log; the worst paths
    must agree with report_worst_slack."""
    try:
        found = path.report_sections(text, SECTIONS, where)
    except PathError as error:
        raise GcdError(str(error)) from None

    maximum = worst(read_paths(found["max"], "max", where))
    minimum = worst(read_paths(found["min"], "min", where))
    totals = {"worst_max": read_total(found["worst_max"], "worst slack max", where),
              "worst_min": read_total(found["worst_min"], "worst slack min", where),
              "tns": read_total(found["tns"], "tns max", where)}
    for found_path, kind in ((maximum, "max"), (minimum, "min")):
        if abs(found_path["slack_ns"] - totals[f"worst_{kind}"]) > ROUNDING:
            raise GcdError(f"{where}: the worst {kind} path has a slack of "
                           f"{found_path['slack_ns']:.4f} ns, report_worst_slack gives "
                           f"{totals[f'worst_{kind}']:.4f} ns")
    return {"max_path": maximum, "min_path": minimum,
            "checks": read_checks(found["checks"], where), "tns_ns": totals["tns"]}


# ---- tools ------------------------------------------------------------

def yosys_version():
    if shutil.which("yosys") is None:
        raise GcdError("yosys is not on PATH")
    done = subprocess.run(["yosys", "-V"], capture_output=True, text=True)
    found = done.stdout.strip()
    if done.returncode != 0 or not found:
        raise GcdError(f"yosys -V printed no version: {done.stderr.strip()!r}")
    return found


def run_yosys(own_liberty, kit_liberty, folder):
    log_path = folder / "yosys.log"
    command = ["yosys", "-q", "-l", str(log_path), "-c", str(SCRIPT), "--",
               str(kit_liberty), str(own_liberty), str(DESIGN), str(folder)]
    try:
        code = mapping._yosys(command, folder, log_path, TOP)
        text = log_path.read_text(errors="replace")
    except MappingError as error:
        raise GcdError(str(error)) from None
    except OSError as error:
        raise GcdError(f"yosys wrote no log at {log_path}: {error}") from None
    if code != 0:
        problems = list(dict.fromkeys(line.strip() for line in text.splitlines()
                                      if mapping.PROBLEM.match(line)))
        errors = [line for line in problems if "Warning" not in line]
        reason = "; ".join(errors or problems) or f"see {log_path}"
        raise GcdError(f"yosys exited with {code}: {reason}")
    try:
        mapping.check_log(text, TOP)
    except MappingError as error:
        raise GcdError(str(error)) from None


def run_sta(own_liberty, kit_liberty, folder):
    environment = {"PRELAY_KIT_LIBERTY": str(kit_liberty), "PRELAY_LIBERTY": str(own_liberty),
                   "PRELAY_VERILOG": "gcd.v", "PRELAY_SDC": str(CONSTRAINTS)}
    try:
        text = path.run_sta(STA_SCRIPT, environment, folder, TOP)
    except PathError as error:
        raise GcdError(str(error)) from None
    return read_log(text, str(folder / "time_gcd.log"))


def sta_version():
    try:
        return path.sta_version()
    except PathError as error:
        raise GcdError(str(error)) from None


# ---- run --------------------------------------------------------------

def run(liberty, output, build=Path("build"), kit_liberty=None, log=print):
    """gcd mapped onto the kit's flip-flops and the own library's logic,
    then timed; the figures go to output as JSON."""
    if kit_liberty is None:
        try:
            kit_liberty = kit.liberty(KIT, KIT_CORNER)
        except kit.KitError as error:
            raise GcdError(str(error)) from None
    liberty, kit_liberty = Path(liberty).resolve(), Path(kit_liberty).resolve()
    output = Path(output)
    output.unlink(missing_ok=True)
    for file, what in ((liberty, "own library"), (kit_liberty, "kit library"),
                       (DESIGN, "design"), (CONSTRAINTS, "constraints"),
                       (SCRIPT, "mapping script"), (STA_SCRIPT, "STA script")):
        if not file.is_file():
            raise GcdError(f"no {what} at {file}")
    own = own_cells(liberty)
    kit_names = kit_cells(kit_liberty)
    tools = {"yosys": yosys_version(), "sta": sta_version()}

    folder = (Path(build) / "gcd").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("yosys.log", "gcd.v", "netlist.json", "time_gcd.log"):
        (folder / stale).unlink(missing_ok=True)

    log(f"map-gcd: yosys on {liberty.name} with the flip-flops of {kit_liberty.name}")
    run_yosys(liberty, kit_liberty, folder)
    types = netlist_types(folder / "netlist.json")
    own_types, kit_types = split_cells(types, own, kit_names, kit_liberty)

    log("map-gcd: sta")
    timing = run_sta(liberty, kit_liberty, folder)

    figures = {"design": {"top": TOP, "verilog": str(DESIGN), "constraints": str(CONSTRAINTS)},
               "libraries": {"own": _library(liberty), "kit": _library(kit_liberty)},
               "tools": tools,
               "cells": {"own": own_types, "kit": kit_types},
               "instances": sum(types.values()),
               "worst_path": timing["max_path"],
               "min_slack_ns": timing["min_path"]["slack_ns"],
               "tns_ns": timing["tns_ns"],
               "checks": timing["checks"]}
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(figures, indent=1) + "\n")
    log(f"wrote {output}")
    return summary(figures)


def summary(figures):
    worst_path = figures["worst_path"]
    violators = sum(len(found) for found in figures["checks"].values())
    return (f"gcd on {figures['libraries']['own']['name']}: {figures['instances']} cells "
            f"({sum(figures['cells']['own'].values())} own, "
            f"{sum(figures['cells']['kit'].values())} kit flip-flops), worst max slack "
            f"{worst_path['slack_ns']:.4f} ns ({worst_path['startpoint']} to "
            f"{worst_path['endpoint']}), min slack {figures['min_slack_ns']:.4f} ns, "
            f"{violators} slew and capacitance violators")
