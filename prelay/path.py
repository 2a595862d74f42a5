# ------------------------------------------------------------------
# path.py  repeated lines timed in OpenSTA and in ngspice
# ------------------------------------------------------------------
import hashlib
import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from prelay import cells, decks, grids, kit, liberty, netlist, spice, wire
from prelay.characterise import _ramp_share, time_step, transient_options, window
from prelay.decks import number


class PathError(Exception):
    pass


ROOT = Path(__file__).resolve().parent.parent
STA = ROOT / "sta"

# ---- method constants -----------------------------------------------

SECTIONS = 10            # pi sections of each segment
SLEW = 0.1               # ns, input transition at the driver, library thresholds
LIMIT = 0.10             # STA path delay against the transistor-level run
SDF_LIMIT = 1e-3         # ns, SDF-annotated path against the SPEF path
T0 = 0.1e-9              # input ramp start
RAIL_SHARE = 0.01        # output within this share of vdd of its rail at the run end
DIGITS = 4               # digits of the STA reports
EDGES = ("rise", "fall")
MEASURES = ("tin", "tout", "vend", "celsius", "supply")


@dataclass(frozen=True)
class Line:
    """A repeated line: a driver, segments wire segments with a repeater
    after each, and a receiver as the load of the last repeater."""
    wire: str
    length_mm: float
    segments: int
    cell: str
    library: str
    corner: str

    @property
    def segment_mm(self):
        return self.length_mm / self.segments

    @property
    def name(self):
        return f"{self.library}__{self.corner}/{Path(self.wire).stem}_{self.cell}"


def _lines():
    found = []
    for corner in ("tt_025C_1v80", "tt_025C_1v20"):
        for wire_path, segments in (("wires/paper.yaml", 3), ("wires/sky130_met3.yaml", 5)):
            for cell in ("prelay_rpt_std_7", "prelay_rpt_lvt_8", "prelay_rpt_hvt_7"):
                found.append(Line(wire_path, 5.0, segments, cell, "prelay", corner))
    for corner in ("tt_025C_3v30", "tt_025C_1v80"):
        found.append(Line("wires/paper.yaml", 5.0, 3, "prelay_rpt_hv_7", "prelay_hv", corner))
    return tuple(found)


LINES = _lines()


# ---- instances and nets ---------------------------------------------

def instances(line):
    """(instance, input net, output net) from the driver to the receiver."""
    found = [("driver", "in", "segment1")]
    for index in range(1, line.segments + 1):
        output = f"segment{index + 1}" if index < line.segments else "out"
        found.append((f"repeater{index}", f"segment{index}", output))
    found.append(("receiver", "out", "open"))
    return found


def segment_values(line, found):
    """Resistance (ohm) and capacitance (F) of one segment."""
    if not line.length_mm > 0:
        raise PathError(f"{line.name}: length must be positive, found {line.length_mm!r} mm")
    if line.segments < 1:
        raise PathError(f"{line.name}: a line needs at least one segment")
    return found.r * line.segment_mm, found.c * line.segment_mm


def _single_input(cell):
    if len(cell.inputs) != 1:
        raise PathError(f"{cell.name}: a line driver or repeater must have one input")
    return cell.inputs[0]


# ---- load limits ----------------------------------------------------

def pin_limits(library_path, cell_name):
    """Input pin capacitance and output max_capacitance (pF) of a cell."""
    library = liberty.parse_file(library_path)
    found = [group for group in library.get_groups("cell")
             if liberty.text(group.args[0]) == cell_name]
    if len(found) != 1:
        raise PathError(f"{library_path}: {len(found)} cells named {cell_name}")
    capacitance = limit = None
    for pin in found[0].get_groups("pin"):
        direction = liberty.text(pin["direction"])
        try:
            if direction == "input":
                capacitance = float(pin["capacitance"])
            elif direction == "output":
                limit = float(pin["max_capacitance"])
        except (KeyError, TypeError, ValueError):
            raise PathError(f"{library_path}: {cell_name} pin "
                            f"{liberty.text(pin.args[0])} lacks a readable capacitance or "
                            "max_capacitance") from None
    if capacitance is None or limit is None:
        raise PathError(f"{library_path}: {cell_name} lacks an input capacitance or an output "
                        "max_capacitance")
    return capacitance, limit


def check_loads(line, segment_pf, input_pf, limit_pf):
    """Load (pF) of the driver and every repeater but the last: a segment
    and the next input, within the cell's max_capacitance. The segments
    are equal, so the driver's is named; the last repeater drives the
    receiver's input alone."""
    load = segment_pf + input_pf
    if load > limit_pf:
        raise PathError(f"{line.name}: the driver ({line.cell}) drives segment 1 of "
                        f"{line.segments} ({line.segment_mm:.4g} mm, {segment_pf:.4f} pF, "
                        f"{load:.4f} pF with the next input) past its max_capacitance of "
                        f"{limit_pf:.4f} pF")
    return load


# ---- Verilog --------------------------------------------------------

def verilog(line, cell):
    pin = _single_input(cell)
    nets = [f"segment{index}" for index in range(1, line.segments + 1)] + ["open"]
    lines = [f"// {line.name}: {line.length_mm:g} mm in {line.segments} segments",
             "// Generated by prelay check-paths. Do not edit.",
             "module line (in, out);",
             "  input in;",
             "  output out;",
             f"  wire {', '.join(nets)};", ""]
    for name, source, target in instances(line):
        lines.append(f"  {cell.name} {name} (.{pin}({source}), .{cell.output}({target}));")
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


# ---- SPEF -----------------------------------------------------------

def spef(line, found, cell, sections=SECTIONS):
    """IEEE 1481 parasitics of the wire segments, capacitance in fF and
    resistance in ohm, each segment a chain of pi sections."""
    if sections < 1:
        raise PathError(f"{line.name}: a segment needs at least one section")
    pin = _single_input(cell)
    resistance, capacitance = segment_values(line, found)
    section_ohm = resistance / sections
    section_ff = capacitance * 1e15 / sections
    chain = instances(line)
    names = {}
    for name, _, _ in chain:
        names[name] = f"*{len(names) + 1}"
    for index in range(1, line.segments + 1):
        names[f"segment{index}"] = f"*{len(names) + 1}"

    text = ['*SPEF "IEEE 1481-1998"', '*DESIGN "line"', '*DATE "none"',
            '*VENDOR "prelay"', '*PROGRAM "prelay check-paths"', '*VERSION "1"',
            '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /", "*DELIMITER :",
            "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM",
            "*L_UNIT 1 HENRY", "", "*NAME_MAP", ""]
    text += [f"{code} {name}" for name, code in names.items()]
    text += ["", "*PORTS", "", "in I", "out O", ""]
    for index in range(1, line.segments + 1):
        net = f"segment{index}"
        source = f"{names[chain[index - 1][0]]}:{cell.output}"
        target = f"{names[chain[index][0]]}:{pin}"
        nodes = [source] + [f"{names[net]}:{k}" for k in range(1, sections)] + [target]
        text += [f"*D_NET {names[net]} {capacitance * 1e15:.6f}", "", "*CONN",
                 f"*I {source} O *D {cell.name}", f"*I {target} I *D {cell.name}", "", "*CAP"]
        for k, node in enumerate(nodes):
            share = 0.5 if k in (0, sections) else 1.0
            text.append(f"{k + 1} {node} {section_ff * share:.6f}")
        text += ["", "*RES"]
        for k in range(sections):
            text.append(f"{k + 1} {nodes[k]} {nodes[k + 1]} {section_ohm:.6f}")
        text += ["*END", ""]
    return "\n".join(text)


# ---- SPICE sections -------------------------------------------------

def spice_sections(name, start, end, found, length_mm, sections=SECTIONS):
    """Element lines of one segment as pi sections in SI units, written
    from the wire file and not from the SPEF, so that a unit slip in
    either writer shows as a path error."""
    if sections < 1:
        raise PathError(f"{name}: a segment needs at least one section")
    if not length_mm > 0:
        raise PathError(f"{name}: length must be positive, found {length_mm!r} mm")
    resistance = found.r * length_mm / sections
    capacitance = found.c * length_mm / sections
    nodes = [start] + [f"{name}_{k}" for k in range(1, sections)] + [end]
    lines = [f"r{name}_{k} {nodes[k]} {nodes[k + 1]} {number(resistance)}"
             for k in range(sections)]
    for k, node in enumerate(nodes):
        share = 0.5 if k in (0, sections) else 1.0
        lines.append(f"c{name}_{k} {node} 0 {number(capacitance * share)}")
    return lines


def _ports(cell, source, target):
    nodes = {cell.inputs[0]: source, "VGND": "vgnd", "VNB": "vnb", "VPB": "vpb",
             "VPWR": "vpwr", cell.output: target}
    return " ".join(nodes[port] for port in cell.ports)


def output_edge(cell, line, edge):
    """Edge at the last repeater's output for an input edge at the driver."""
    pin = _single_input(cell)
    level = 1 if edge == "rise" else 0
    for _ in range(line.segments + 1):
        level = cell.function({pin: level})
    return "rise" if level else "fall"


def _node(net, side):
    """SPICE node of a net at its driving (a) or receiving (b) end."""
    return f"{net}_{side}" if net.startswith("segment") else net


def path_deck(line, cell, corner, found, header, models, settle):
    """One session of a line at a corner: each input edge a point."""
    _, capacitance = segment_values(line, found)
    elements = []
    for index in range(1, line.segments + 1):
        net = f"segment{index}"
        elements += spice_sections(net, _node(net, "a"), _node(net, "b"), found,
                                   line.segment_mm)
    instance_lines = [f"x{name} {_ports(cell, _node(source, 'b'), _node(target, 'a'))} "
                      f"{cell.name}" for name, source, target in instances(line)]

    points, columns = [], {name: [] for name in (
        "vdds", "temps", "starts", "finishes", "ramps", "halves", "ends", "stops", "steps")}
    run = line.segments * window(settle, capacitance * 1e12) + window(settle, 0.0)
    for edge in EDGES:
        ramp = SLEW * header.scale["time"] / _ramp_share(header, edge)
        start, finish = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
        points.append({"path": line.name, "edge": edge})
        values = {"vdds": corner.vdd, "temps": corner.temp, "starts": start,
                  "finishes": finish, "ramps": ramp, "halves": corner.vdd / 2,
                  "ends": T0 + ramp + run * 1e-9, "stops": (T0 + ramp + run * 1e-9) * 1.02,
                  "steps": time_step(ramp, run * 1e-9)}
        for key, value in values.items():
            columns[key].append(number(value))
    circuit = {"models": str(models), "process": corner.process,
               "netlists": [str(cell.netlist)], "options": transient_options(cell),
               "t0": number(T0), "instances": instance_lines, "elements": elements}
    title = f"path {line.name}"
    text = decks.session_text("path.sp.j2", title, circuit, columns, MEASURES)
    return spice.Deck(title, text, points, MEASURES, [corner] * len(points))


def edge_delays(name, deck, output, output_edge_of, vdd, error=PathError):
    """Input to output 50 % delay (ns) of each input edge of a path session,
    after checking that the output ended at the rail that its edge leads
    to; output_edge_of gives the output edge of an input edge."""
    found = {}
    for point, values in zip(deck.points, output.values):
        edge = point["edge"]
        target = vdd if output_edge_of(edge) == "rise" else 0.0
        if abs(values["vend"] - target) > RAIL_SHARE * vdd:
            raise error(f"{name}, input {edge}: the output ends at {values['vend']:.4f} V, "
                        f"not within {RAIL_SHARE:.0%} of {target:g} V")
        delay = (values["tout"] - values["tin"]) * 1e9
        if not delay > 0:
            raise error(f"{name}, input {edge}: the output crosses before the input "
                        f"({delay:.4f} ns)")
        found[edge] = delay
    return found


def spice_delays(line, cell, corner, deck, output):
    return edge_delays(line.name, deck, output, lambda edge: output_edge(cell, line, edge),
                       corner.vdd)


# ---- OpenSTA report -----------------------------------------------------

MARKER = re.compile(r"^prelay: (\w+)$")
ROW = re.compile(r"^\s*((?:-?\d+\.\d+\s+){2,4})([\^v])\s+(.+?)\s*$")
PIN = re.compile(r"^(\w+)/(\w+) \((\w+)\)$")
PORT = re.compile(r"^(\w+) \((\w+)\)$")
ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time$")
FIXED = {"Path Group: unconstrained", "Path Type: max", "(Path is unconstrained)",
         "Startpoint: in (input port)", "Endpoint: out (output port)",
         "Cap Slew Delay Time Description"}
EDGE_MARK = {"^": "rise", "v": "fall"}
WARNING = re.compile(r"\b(warning|error)\b", re.I)


def sections_of(text, where):
    """Lines of each marked section of an STA log. A warning or error line
    anywhere fails."""
    found, current = {}, None
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if WARNING.search(line):
            raise PathError(f"{where}: line {number_}: OpenSTA printed {line.strip()!r}")
        match = MARKER.match(line)
        if match:
            current = match.group(1)
            if current in found:
                raise PathError(f"{where}: section {current} printed twice")
            found[current] = []
            continue
        if current is None:
            if line.strip():
                raise PathError(f"{where}: line {number_} before any section: "
                                f"{line.strip()!r}")
            continue
        found[current].append((number_, line))
    return found


def report_sections(text, wanted, where):
    """The marked sections of an STA log, which must be those wanted, with
    nothing printed after the last ("end")."""
    found = sections_of(text, where)
    missing = [name for name in wanted if name not in found]
    if missing:
        raise PathError(f"{where}: no {', '.join(missing)} section; OpenSTA stopped early")
    extra = [name for name in found if name not in wanted]
    if extra:
        raise PathError(f"{where}: unknown section {', '.join(extra)}")
    leftover = [line for _, line in found["end"] if line.strip()]
    if leftover:
        raise PathError(f"{where}: OpenSTA printed after its reports: {leftover[0].strip()!r}")
    return found


def parse_path(lines, edge, where):
    """Rows and arrival of one report_checks path. Every line must be one
    that the report's format gives."""
    rows, arrival = [], None
    for number_, line in lines:
        stripped = " ".join(line.split())
        if not stripped or set(stripped) == {"-"} or stripped in FIXED:
            continue
        match = ARRIVAL.match(line)
        if match:
            if arrival is not None:
                raise PathError(f"{where}: line {number_}: a second data arrival time")
            arrival = float(match.group(1))
            continue
        match = ROW.match(line)
        if not match:
            raise PathError(f"{where}: line {number_}: cannot read {line.strip()!r}")
        figures = [float(value) for value in match.group(1).split()]
        increment, time = figures[-2], figures[-1]
        slew = figures[-3] if len(figures) >= 3 else None
        description = match.group(3)
        if description == "input external delay":
            kind, name, pin = "external", "", ""
        elif PIN.match(description):
            name, pin, _ = PIN.match(description).groups()
            kind = "pin"
        elif PORT.match(description):
            name = PORT.match(description).group(1)
            kind, pin = "port", ""
        else:
            raise PathError(f"{where}: line {number_}: cannot read {description!r}")
        rows.append({"kind": kind, "name": name, "pin": pin,
                     "edge": EDGE_MARK[match.group(2)], "increment": increment,
                     "time": time, "slew": slew})
    if arrival is None or not rows:
        raise PathError(f"{where}: the path has no rows or no data arrival time")
    if rows[0]["edge"] != edge:
        raise PathError(f"{where}: the path starts on a {rows[0]['edge']} edge, not {edge}")
    return {"rows": rows, "arrival": arrival}


def split(path, line, cell):
    """Cell and wire parts of an STA path, checked against the instance
    chain of the line."""
    pin = _single_input(cell)
    expected = [("port", "in", "")]
    for name, _, _ in instances(line)[:-1]:
        expected += [("pin", name, pin), ("pin", name, cell.output)]
    expected.append(("port", "out", ""))
    found = [(row["kind"], row["name"], row["pin"]) for row in path["rows"]
             if row["kind"] != "external"]
    if found != expected:
        raise PathError(f"{line.name}: the STA path runs through {found}, not the line's "
                        f"instances {expected}")
    cell_part = sum(row["increment"] for row in path["rows"]
                    if row["kind"] == "pin" and row["pin"] == cell.output)
    wire_part = sum(row["increment"] for row in path["rows"]
                    if (row["kind"] == "pin" and row["pin"] == pin) or row["kind"] == "port")
    if abs(cell_part + wire_part - path["arrival"]) > len(path["rows"]) * 10 ** -DIGITS:
        raise PathError(f"{line.name}: cell {cell_part:.4f} and wire {wire_part:.4f} ns do "
                        f"not add up to the arrival {path['arrival']:.4f} ns")
    return cell_part, wire_part


ANNOTATION = re.compile(r"^(cell arcs|internal net arcs|)\s*(\d+)\s+(\d+)\s+(\d+)$")
ANNOTATION_HEADERS = {"Not", "Delay type Total Annotated Annotated"}


def read_annotation(lines, line, where):
    """Arc counts of report_annotated_delay: every cell arc of the line and
    every net arc must come from the SDF."""
    counts = {}
    for number_, text in lines:
        stripped = " ".join(text.split())
        if not stripped or set(stripped) == {"-"} or stripped in ANNOTATION_HEADERS:
            continue
        match = ANNOTATION.match(stripped)
        if not match:
            raise PathError(f"{where}: line {number_}: cannot read {text.strip()!r}")
        kind = match.group(1) or "all"
        if kind in counts:
            raise PathError(f"{where}: line {number_}: {kind} counted twice")
        counts[kind] = tuple(int(value) for value in match.groups()[1:])
    missing = [kind for kind in ("cell arcs", "internal net arcs", "all") if kind not in counts]
    if missing:
        raise PathError(f"{where}: the annotation report has no {', '.join(missing)} row")
    cells_expected = line.segments + 2
    if counts["cell arcs"][0] != cells_expected:
        raise PathError(f"{where}: {counts['cell arcs'][0]} cell arcs, the line has "
                        f"{cells_expected}")
    for kind, (total, annotated, missed) in counts.items():
        if annotated != total or missed:
            raise PathError(f"{where}: {missed} of {total} {kind} not annotated from the SDF")
    return counts


def read_report(text, line, cell, where):
    """Both paths of an STA log from SPEF and from SDF; the load and
    transition checks must list no violator."""
    found = report_sections(text, ["rise", "fall", "checks", "annotated", "sdf_rise",
                                   "sdf_fall", "end"], where)
    violators = [text for _, text in found["checks"] if text.strip()]
    if violators:
        raise PathError(f"{where}: report_check_types lists violators: "
                        + "; ".join(text.strip() for text in violators[:6]))
    read_annotation(found["annotated"], line, f"{where}, SDF annotation")
    paths = {}
    for prefix, source in (("", "SPEF"), ("sdf_", "SDF")):
        paths[source] = {}
        for edge in EDGES:
            place = f"{where}, {source}, input {edge}"
            path = parse_path(found[prefix + edge], edge, place)
            end = path["rows"][-1]
            expected = output_edge(cell, line, edge)
            if end["edge"] != expected:
                raise PathError(f"{place}: the output edge is {end['edge']}, the line's cells "
                                f"give {expected}")
            path["cell"], path["wire"] = split(path, line, cell)
            paths[source][edge] = path
    return paths["SPEF"], paths["SDF"]


def run_sta(script, environment, folder, where):
    if shutil.which("sta") is None:
        raise PathError("sta (OpenSTA) is not on PATH")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, cwd=folder,
                          env=dict(os.environ, **environment))
    log = done.stdout + done.stderr
    (Path(folder) / f"{Path(script).stem}.log").write_text(log)
    if done.returncode != 0:
        raise PathError(f"{where}: sta exited with {done.returncode}: "
                        f"{(log.strip().splitlines() or ['no output'])[-1]}")
    return log


def ngspice_name():
    for line in spice.ngspice_version().splitlines():
        if "ngspice-" in line:
            return line.strip("* \t").split(" : ")[0]
    raise PathError("ngspice -v printed no version")


def sta_version():
    if shutil.which("sta") is None:
        raise PathError("sta (OpenSTA) is not on PATH")
    done = subprocess.run(["sta", "-version"], capture_output=True, text=True)
    found = done.stdout.strip()
    if done.returncode != 0 or not found:
        raise PathError(f"sta -version printed no version: {done.stderr.strip()!r}")
    return f"OpenSTA {found}"


def time_line(line, cell, library_path, found, folder):
    """STA of a line from its SPEF, then from the SDF that the run wrote."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "line.v").write_text(verilog(line, cell))
    (folder / "line.spef").write_text(spef(line, found, cell))
    sdf = folder / "line.sdf"
    if sdf.exists():
        sdf.unlink()
    environment = {"PRELAY_LIBERTY": str(Path(library_path).resolve()),
                   "PRELAY_VERILOG": "line.v", "PRELAY_SPEF": "line.spef",
                   "PRELAY_SDF": "line.sdf", "PRELAY_SLEW": number(SLEW)}
    log = run_sta(STA / "time_path.tcl", environment, folder, line.name)
    if not sdf.is_file():
        raise PathError(f"{line.name}: OpenSTA wrote no SDF")
    return read_report(log, line, cell, line.name)


# ---- comparison -----------------------------------------------------------

def compare(sta_ns, spice_ns, sdf_ns):
    """Error of the STA path against the transistor-level run, and the SDF
    path against the SPEF one."""
    if not (sta_ns > 0 and spice_ns > 0 and sdf_ns > 0):
        raise PathError(f"path delays must be positive, found STA {sta_ns!r}, SPICE "
                        f"{spice_ns!r} and SDF {sdf_ns!r} ns")
    error = sta_ns / spice_ns - 1
    difference = sdf_ns - sta_ns
    return {"error": error, "sdf_difference": difference,
            "pass": abs(error) <= LIMIT and abs(difference) <= SDF_LIMIT}


def worst(rows):
    """The row whose STA delay lies furthest from its transistor-level run."""
    if not rows:
        raise PathError("no timed paths to pick the worst from")
    return max(rows, key=lambda row: abs(row["error"]))


# ---- run ------------------------------------------------------------------

def _digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def run(cell_list_path, build, jobs, output, lines=LINES, log=print):
    """Every line timed in OpenSTA from SPEF and SDF and run in ngspice;
    a path outside the limits fails after all are written."""
    cell_list = cells.read(cell_list_path)
    if cell_list.kit_cell:
        raise PathError(f"{cell_list_path}: the line cells are own cells")
    netlist.write_all(cell_list, build, log)
    header = kit.kit_header(cell_list.kit)
    models = kit.models(cell_list.kit)
    grid_data = grids.load(cells.grid_path(cell_list))
    build = Path(build)

    planned = []
    for line in lines:
        matches = [cell for cell in cell_list.cells if cell.name == line.cell]
        if not matches:
            raise PathError(f"{cell_list.path} has no cell {line.cell}")
        cell = matches[0]
        corners = [corner for corner in cell_list.corners
                   if corner.name == line.corner and corner.library == line.library]
        if not corners or cell.library != line.library:
            raise PathError(f"{line.name}: {cell_list.path} has no corner {line.corner} of "
                            f"{line.library} for {line.cell}")
        found = wire.read(ROOT / line.wire)
        library_path = build / "lib" / f"{line.library}__{line.corner}.lib"
        if not library_path.is_file():
            raise PathError(f"{line.name}: no library {library_path}; make lib writes it")
        input_pf, limit_pf = pin_limits(library_path, cell.name)
        _, capacitance = segment_values(line, found)
        check_loads(line, capacitance * 1e12, input_pf, limit_pf)
        _, settle = grids.cell_grid(grid_data, line.corner, cell)
        deck = path_deck(line, cell, corners[0], found, header, models, settle)
        planned.append((line, cell, corners[0], found, library_path, deck))

    log(f"check-paths: {len(planned)} lines in OpenSTA")
    timed = []
    for count, (line, cell, _, found, library_path, _) in enumerate(planned, 1):
        timed.append(time_line(line, cell, library_path, found, build / "paths" / line.name))
        log(f"  sta {count} of {len(planned)} lines, {line.name}")

    engine = spice.Engine(build, jobs, log)
    log(f"check-paths: {len(planned)} sessions, "
        f"{sum(len(item[5].points) for item in planned)} points")
    outputs = engine.run_all([item[5] for item in planned])

    rows = []
    for (line, cell, corner, found, library_path, deck), (paths, annotated), result in zip(
            planned, timed, outputs):
        delays = spice_delays(line, cell, corner, deck, result)
        for edge in EDGES:
            figures = compare(paths[edge]["arrival"], delays[edge], annotated[edge]["arrival"])
            rows.append({"path": line.name, "wire": found.name, "cell": line.cell,
                         "library": line.library, "corner": line.corner,
                         "length_mm": line.length_mm, "segments": line.segments,
                         "edge": edge, "output_edge": output_edge(cell, line, edge),
                         "sta_ns": paths[edge]["arrival"], "cell_ns": paths[edge]["cell"],
                         "wire_ns": paths[edge]["wire"],
                         "sdf_ns": annotated[edge]["arrival"], "spice_ns": delays[edge],
                         **figures})

    inputs = {}
    for line, cell, _, found, library_path, _ in planned:
        inputs[library_path.name] = _digest(library_path)
        inputs[Path(cell.netlist).name] = _digest(cell.netlist)
        inputs[found.path.name] = _digest(found.path)
    summary = {"slew_ns": SLEW, "sections": SECTIONS, "limit": LIMIT, "sdf_limit_ns": SDF_LIMIT,
               "inputs": inputs, "ngspice": ngspice_name(),
               "sta": sta_version(),
               "rows": rows}
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(json.dumps(summary, indent=1) + "\n")
    log(f"wrote {output}")

    top = worst(rows)
    log(f"timed paths: {sum(row['pass'] for row in rows)} of {len(rows)} within "
        f"{LIMIT:.0%}, worst {top['error']:+.2%} ({top['path']}, input {top['edge']})")
    missed = [row for row in rows if not row["pass"]]
    if missed:
        raise PathError("paths outside the limits: " + "; ".join(
            f"{row['path']} input {row['edge']}: STA {row['sta_ns']:.4f} ns against "
            f"{row['spice_ns']:.4f} ns ({row['error']:+.2%}), SDF {row['sdf_ns']:.4f} ns"
            for row in missed))
    return rows


# ---- report ---------------------------------------------------------------

ROW_KEYS = ("path", "wire", "cell", "library", "corner", "length_mm", "segments", "edge",
            "output_edge", "sta_ns", "cell_ns", "wire_ns", "sdf_ns", "spice_ns", "error",
            "sdf_difference", "pass")
SUMMARY_KEYS = ("slew_ns", "sections", "limit", "sdf_limit_ns", "inputs", "ngspice", "sta",
                "rows")


def check_figures(file, summary_keys, row_keys, identity, error, nothing):
    """Figures of a timed-path run, every key present and a row for both
    edges of every path that the row keys of identity name."""
    try:
        data = json.loads(Path(file).read_text())
    except (OSError, json.JSONDecodeError) as found:
        raise error(f"{file}: {found}; make check-paths writes it") from None
    if not isinstance(data, dict):
        raise error(f"{file}: not a figures file of make check-paths")
    missing = [key for key in summary_keys if key not in data]
    if missing:
        raise error(f"{file}: no {', '.join(missing)}")
    if not data["rows"]:
        raise error(f"{file}: no {nothing}")
    for index, row in enumerate(data["rows"]):
        gaps = [key for key in row_keys if key not in row]
        if gaps:
            raise error(f"{file}: row {index + 1} has no {', '.join(gaps)}")
    seen = {(*(row[key] for key in identity), row["edge"]) for row in data["rows"]}
    for name in {item[:-1] for item in seen}:
        for edge in EDGES:
            if (*name, edge) not in seen:
                raise error(f"{file}: {' '.join(name)} has no row for the input {edge}")
    return data


def read_figures(file):
    """Figures of a check-paths run of the repeated lines."""
    return check_figures(file, SUMMARY_KEYS, ROW_KEYS, ("path",), PathError, "timed paths")


def write_report(figures_path, output, extra=()):
    data = read_figures(figures_path)
    rows = data["rows"]
    top = worst(rows)
    passed = sum(row["pass"] for row in rows)
    lines = ["# Timed paths", "",
             "Generated by `make report` (prelay report-paths) from the figures of `make "
             "check-paths` named below; do not edit.", "",
             "## 1 Run", "",
             f"Each line is a driver, equal wire segments with a repeater after each, and a "
             f"receiver as the load of the last repeater, all one cell. Each segment is a "
             f"chain of {data['sections']} pi sections, written once as SPEF for OpenSTA "
             "and once as SPICE for ngspice, each from the wire file. OpenSTA reads the "
             "merged Liberty of the corner, the line's Verilog and SPEF (sta/time_path.tcl), "
             f"with an input transition of {data['slew_ns'] * 1e3:g} ps at the driver, and "
             "reports the path from the driver input to the receiver input for a rising and "
             "a falling input. It then writes SDF, links the design again, which drops the "
             "SPEF, reads the SDF, confirms that every arc is annotated, and reports both "
             "paths again. ngspice runs the same line from the "
             "cells' transistor netlists with a linear input ramp of the same transition "
             f"({data['ngspice']}, {data['sta']}). A path passes when the STA delay lies within "
             f"{data['limit']:.0%} of the transistor-level delay and the SDF path within "
             f"{data['sdf_limit_ns'] * 1e3:g} ps of the SPEF path.", "",
             "The run read the files below, with the SHA-256 digests given.", "",
             "| File | SHA-256 |", "|------|---------|"]
    for name, digest in sorted(data["inputs"].items()):
        lines.append(f"| {name} | {digest[:16]} |")

    lines += ["", "## 2 Paths", "",
              f"{passed} of {len(rows)} paths and edges lie within the limits, the furthest "
              f"at {top['error']:+.2%} ({top['path']}, input {top['edge']}). Delays are in "
              "ns, and the STA delay is split into the cells' part and the wires' part (the "
              "increments at the repeater inputs).", "",
              "| Library and corner | Wire | Cell | Segments | Input | STA | Cells | Wires | "
              "SDF | ngspice | Error |",
              "|---|---|---|--:|---|--:|--:|--:|--:|--:|--:|"]
    for row in rows:
        lines.append(f"| {row['library']} {row['corner']} | {row['wire']} | {row['cell']} | "
                     f"{row['segments']} x {row['length_mm'] / row['segments']:.3g} mm | "
                     f"{row['edge']} | {row['sta_ns']:.4f} | {row['cell_ns']:.4f} | "
                     f"{row['wire_ns']:.4f} | {row['sdf_ns']:.4f} | {row['spice_ns']:.4f} | "
                     f"{row['error']:+.2%}{'' if row['pass'] else ' (missed)'} |")
    lines += list(extra)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines) + "\n")
