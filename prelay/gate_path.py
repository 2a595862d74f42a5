# ------------------------------------------------------------------
# gate_path.py  gate-loaded paths timed in OpenSTA and ngspice
# ------------------------------------------------------------------
import json
from dataclasses import dataclass
from pathlib import Path

import yaml

from prelay import cells, decks, grids, kit, liberty, logic, netlist, path, spice
from prelay.characterise import _ramp_share, time_step, transient_options, window
from prelay.decks import number


class GatePathError(Exception):
    pass


ROOT = Path(__file__).resolve().parent.parent
PATH_FILE = ROOT / "sta" / "gate_paths.yaml"
# STA against ngspice over a gate-loaded path: the specification's 10 %
# widened, by its own rule, to one bound for the class, its greatest, because
# the kit's own Liberty misses the class as well (method section 4).
LIMIT = 0.20
T0 = path.T0
RAIL_SHARE = path.RAIL_SHARE
EDGES = path.EDGES
MEASURES = path.MEASURES
PIN = "A"                # the input that every stage is driven on
PATH_KEYS = {"name": True, "cells": True, "library": True, "corners": True, "slew_ns": True,
             "receiver": True, "stages": True, "receiver_load_ff": False}
TIE_NODES = {0: "vgnd", 1: "vpwr"}


@dataclass(frozen=True)
class Stage:
    cell: str
    fanout: int          # input pins on the output net, the next stage's among them


@dataclass(frozen=True)
class GatePath:
    name: str
    cells: str
    library: str
    corner: str
    slew_ns: float
    receiver: str
    stages: tuple
    receiver_load_ff: float = 0.0   # capacitor on each load cell's output

    @property
    def title(self):
        return f"{self.library}__{self.corner}/{self.name}"

    def load_cell(self, index):
        """Cell whose input pins load the output net of stage index."""
        return self.stages[index + 1].cell if index + 1 < len(self.stages) else self.receiver


# ---- path file ------------------------------------------------------

def _stage(record, where):
    if (not isinstance(record, list) or len(record) != 2 or not isinstance(record[0], str)
            or isinstance(record[1], bool) or not isinstance(record[1], int)):
        raise GatePathError(f"{where}: a stage is [cell, fanout], found {record!r}")
    if record[1] < 1:
        raise GatePathError(f"{where}: fanout must be at least 1, found {record[1]}")
    return Stage(record[0], record[1])


def read(file=PATH_FILE):
    """Gate paths of the path file, one per path and corner."""
    try:
        data = yaml.safe_load(Path(file).read_text())
    except (OSError, yaml.YAMLError) as error:
        raise GatePathError(f"{file}: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("paths"), list) or not data["paths"]:
        raise GatePathError(f"{file}: no list of paths")
    found, names = [], set()
    for number_, record in enumerate(data["paths"], 1):
        where = f"{file}: path {number_}"
        if not isinstance(record, dict):
            raise GatePathError(f"{where}: not a mapping")
        cells.check_keys(record, PATH_KEYS, where, GatePathError)
        name = record["name"]
        if not isinstance(name, str) or not name:
            raise GatePathError(f"{where}: the name {name!r} is empty")
        slew = record["slew_ns"]
        if isinstance(slew, bool) or not isinstance(slew, (int, float)) or not slew > 0:
            raise GatePathError(f"{where}: slew_ns must be a positive number, found {slew!r}")
        corners = record["corners"]
        if not isinstance(corners, list) or not corners:
            raise GatePathError(f"{where}: corners must be a list of corner names")
        stages = record["stages"]
        if not isinstance(stages, list) or not stages:
            raise GatePathError(f"{where}: stages must be a list of [cell, fanout]")
        stages = tuple(_stage(item, f"{where}, stage {k}") for k, item in enumerate(stages, 1))
        receiver_load = record.get("receiver_load_ff", 0.0)
        if (isinstance(receiver_load, bool) or not isinstance(receiver_load, (int, float))
                or not receiver_load >= 0):
            raise GatePathError(f"{where}: receiver_load_ff must be a number of at least 0, "
                                f"found {receiver_load!r}")
        for corner in corners:
            key = (name, str(record["library"]), str(corner))
            if key in names:
                raise GatePathError(f"{where}: {name} at {key[1]} {key[2]} is given twice")
            names.add(key)
            found.append(GatePath(name, str(record["cells"]), str(record["library"]),
                                  str(corner), float(slew), str(record["receiver"]), stages,
                                  float(receiver_load)))
    return found


# ---- instances ------------------------------------------------------

def ties(cell):
    """Levels of the inputs other than A at which the output is driven and
    follows A; a cell with more than one such state is refused."""
    if PIN not in cell.inputs:
        raise GatePathError(f"{cell.name}: a path cell is driven on pin {PIN}")
    states = logic.side_states(cell.function, PIN, cell.inputs, cell.three_state)
    if len(states) != 1:
        raise GatePathError(f"{cell.name}: {len(states)} side states drive the output from "
                            f"{PIN}; a path cell needs one")
    return states[0]


def instances(gate_path):
    """(instance, cell name, input net, output net) of the stages and of
    the other loads of each net."""
    found = []
    source = "in"
    for index, stage in enumerate(gate_path.stages):
        last = index == len(gate_path.stages) - 1
        target = "out" if last else f"net{index + 1}"
        found.append((f"stage{index + 1}", stage.cell, source, target))
        others = stage.fanout - (0 if last else 1)
        for other in range(1, others + 1):
            found.append((f"load{index + 1}_{other}", gate_path.load_cell(index), target,
                          f"open{index + 1}_{other}"))
        source = target
    return found


def verilog(gate_path, by_name):
    lines = [f"// {gate_path.title}", "// Generated by prelay check-gate-paths. Do not edit.",
             "module gate_path (in, out);", "  input in;", "  output out;"]
    chain = instances(gate_path)
    nets = sorted({target for _, _, _, target in chain} - {"out"})
    if nets:
        lines.append(f"  wire {', '.join(nets)};")
    lines.append("")
    for name, cell_name, source, target in chain:
        cell = by_name[cell_name]
        pins = [f".{PIN}({source})"]
        pins += [f".{pin}(1'b{level})" for pin, level in ties(cell).items()]
        pins.append(f".{cell.output}({target})")
        lines.append(f"  {cell.name} {name} ({', '.join(pins)});")
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


def spice_instances(gate_path, by_name):
    lines = []
    for name, cell_name, source, target in instances(gate_path):
        cell = by_name[cell_name]
        nodes = {PIN: source, cell.output: target, "VGND": "vgnd", "VNB": "vnb",
                 "VPB": "vpb", "VPWR": "vpwr"}
        nodes.update({pin: TIE_NODES[level] for pin, level in ties(cell).items()})
        lines.append(f"x{name} {' '.join(nodes[port] for port in cell.ports)} {cell.name}")
    return lines


def receiver_loads(gate_path):
    """Capacitors on the load cells' outputs, the nets that no stage drives
    on."""
    if gate_path.receiver_load_ff == 0:
        return []
    value = number(gate_path.receiver_load_ff * 1e-15)
    return [f"c{name} {target} 0 {value}" for name, _, _, target in instances(gate_path)
            if name.startswith("load")]


def output_edge(gate_path, by_name, edge):
    level = 1 if edge == "rise" else 0
    for stage in gate_path.stages:
        cell = by_name[stage.cell]
        level = cell.function({**ties(cell), PIN: level})
    return "rise" if level else "fall"


# ---- decks ----------------------------------------------------------

def path_deck(gate_path, by_name, corner, header, models, settles, input_pf):
    """One session of a path at a corner: each input edge a point. The run
    lasts a settling time of every stage at its fanout's load."""
    run = sum(window(settles[stage.cell],
                     stage.fanout * input_pf[gate_path.load_cell(index)])
              for index, stage in enumerate(gate_path.stages))
    points, columns = [], {name: [] for name in (
        "vdds", "temps", "starts", "finishes", "ramps", "halves", "ends", "stops", "steps")}
    for edge in EDGES:
        ramp = gate_path.slew_ns * header.scale["time"] / _ramp_share(header, edge)
        start, finish = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
        points.append({"path": gate_path.title, "edge": edge})
        end = T0 + ramp + run * 1e-9
        values = {"vdds": corner.vdd, "temps": corner.temp, "starts": start,
                  "finishes": finish, "ramps": ramp, "halves": corner.vdd / 2,
                  "ends": end, "stops": end * 1.02, "steps": time_step(ramp, run * 1e-9)}
        for key, value in values.items():
            columns[key].append(number(value))
    used = [by_name[name] for name in dict.fromkeys(
        [stage.cell for stage in gate_path.stages] + [gate_path.receiver])]
    circuit = {"models": str(models), "process": corner.process,
               "netlists": [str(cell.netlist) for cell in used],
               "options": transient_options(used[0]), "t0": number(T0),
               "instances": spice_instances(gate_path, by_name),
               "elements": receiver_loads(gate_path)}
    title = f"gate path {gate_path.title}"
    text = decks.session_text("path.sp.j2", title, circuit, columns, MEASURES)
    return spice.Deck(title, text, points, MEASURES, [corner] * len(points))


def spice_delays(gate_path, by_name, corner, deck, output):
    return path.edge_delays(gate_path.title, deck, output,
                            lambda edge: output_edge(gate_path, by_name, edge), corner.vdd,
                            GatePathError)


# ---- OpenSTA ----------------------------------------------------------

def expected_pins(gate_path, by_name):
    found = [("port", "in", "")]
    for index, stage in enumerate(gate_path.stages, 1):
        output = by_name[stage.cell].output
        found += [("pin", f"stage{index}", PIN), ("pin", f"stage{index}", output)]
    return found + [("port", "out", "")]


def read_report(log, gate_path, by_name):
    where = gate_path.title
    found = path.report_sections(log, ("rise", "fall", "checks", "end"), where)
    violators = [text for _, text in found["checks"] if text.strip()]
    if violators:
        raise GatePathError(f"{where}: report_check_types lists violators: "
                            + "; ".join(text.strip() for text in violators[:6]))
    delays = {}
    for edge in EDGES:
        place = f"{where}, input {edge}"
        timed = path.parse_path(found[edge], edge, place)
        rows = [(row["kind"], row["name"], row["pin"]) for row in timed["rows"]
                if row["kind"] != "external"]
        if rows != expected_pins(gate_path, by_name):
            raise GatePathError(f"{place}: the STA path runs through {rows}, not the stages")
        if timed["rows"][-1]["edge"] != output_edge(gate_path, by_name, edge):
            raise GatePathError(f"{place}: the output edge is {timed['rows'][-1]['edge']}, "
                                "the stages give the other")
        delays[edge] = timed["arrival"]
    return delays


def time_path(gate_path, by_name, library_path, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "gate_path.v").write_text(verilog(gate_path, by_name))
    environment = {"PRELAY_LIBERTY": str(Path(library_path).resolve()),
                   "PRELAY_VERILOG": "gate_path.v", "PRELAY_SLEW": number(gate_path.slew_ns)}
    log = path.run_sta(path.STA / "time_gate_path.tcl", environment, folder, gate_path.title)
    return read_report(log, gate_path, by_name)


def compare(sta_ns, spice_ns):
    if not (sta_ns > 0 and spice_ns > 0):
        raise GatePathError(f"path delays must be positive, found STA {sta_ns!r} and SPICE "
                            f"{spice_ns!r} ns")
    error = sta_ns / spice_ns - 1
    return {"error": error, "pass": abs(error) <= LIMIT}


# ---- run --------------------------------------------------------------

def _plan(gate_path, build, lists):
    if gate_path.cells not in lists:
        lists[gate_path.cells] = cells.read(ROOT / gate_path.cells)
        if not lists[gate_path.cells].kit_cell:
            netlist.write_all(lists[gate_path.cells], build, log=lambda *_: None)
    cell_list = lists[gate_path.cells]
    by_name = {cell.name: cell for cell in cell_list.cells if cell.library == gate_path.library}
    wanted = [stage.cell for stage in gate_path.stages] + [gate_path.receiver]
    missing = [name for name in wanted if name not in by_name]
    if missing:
        raise GatePathError(f"{gate_path.title}: {gate_path.cells} has no cell "
                            f"{', '.join(sorted(set(missing)))} in {gate_path.library}")
    corners = [corner for corner in cell_list.corners
               if corner.name == gate_path.corner and corner.library == gate_path.library]
    if not corners:
        raise GatePathError(f"{gate_path.title}: {gate_path.cells} has no corner "
                            f"{gate_path.corner} of {gate_path.library}")
    library_path = Path(build) / "lib" / f"{gate_path.library}__{gate_path.corner}.lib"
    if not library_path.is_file():
        raise GatePathError(f"{gate_path.title}: no library {library_path}; make lib writes it")
    shipped = kit_library(cell_list, gate_path)
    grid_data = grids.load(cells.grid_path(cell_list))
    settles = {name: grids.cell_grid(grid_data, gate_path.corner, by_name[name])[1]
               for name in wanted}
    input_pf = {name: pin_capacitance(library_path, name) for name in wanted}
    return cell_list, by_name, corners[0], library_path, shipped, settles, input_pf


def kit_library(cell_list, gate_path):
    """The kit's shipped Liberty at the path's corner for a list of kit
    cells, timed beside the written library; None for own cells."""
    if not cell_list.kit_cell:
        return None
    try:
        return kit.liberty(cell_list.kit, gate_path.corner)
    except kit.KitError as error:
        raise GatePathError(f"{gate_path.title}: {error}") from None


def pin_capacitance(library_path, cell_name):
    """Capacitance (pF) of pin A as the library writes it."""
    library = liberty.parse_file(library_path)
    for group in library.get_groups("cell"):
        if liberty.text(group.args[0]) != cell_name:
            continue
        for pin in group.get_groups("pin"):
            if liberty.text(pin.args[0]) == PIN:
                try:
                    return float(pin["capacitance"])
                except (KeyError, TypeError, ValueError):
                    break
    raise GatePathError(f"{library_path}: no readable capacitance of {cell_name} pin {PIN}")


def run(build, jobs, output, file=PATH_FILE, log=print):
    """Every gate path timed in OpenSTA and run in ngspice; a path outside
    the limit fails after all are written."""
    gate_paths = read(file)
    build = Path(build)
    lists, planned = {}, []
    for gate_path in gate_paths:
        cell_list, by_name, corner, library_path, shipped, settles, input_pf = _plan(
            gate_path, build, lists)
        header = kit.kit_header(cell_list.kit)
        deck = path_deck(gate_path, by_name, corner, header, kit.models(cell_list.kit),
                         settles, input_pf)
        planned.append((gate_path, by_name, corner, library_path, shipped, deck))

    log(f"check-gate-paths: {len(planned)} paths in OpenSTA, "
        f"{sum(item[4] is not None for item in planned)} of them also on the kit's library")
    timed = []
    for count, (gate_path, by_name, _, library_path, shipped, _) in enumerate(planned, 1):
        folder = build / "gate_paths" / gate_path.title
        timed.append((time_path(gate_path, by_name, library_path, folder),
                      None if shipped is None
                      else time_path(gate_path, by_name, shipped, folder / "kit")))
        log(f"  sta {count} of {len(planned)} paths, {gate_path.title}")

    engine = spice.Engine(build, jobs, log)
    log(f"check-gate-paths: {len(planned)} sessions, "
        f"{sum(len(item[5].points) for item in planned)} points")
    outputs = engine.run_all([item[5] for item in planned])

    rows = []
    for (gate_path, by_name, corner, _, _, deck), (sta_delays, kit_delays), result in zip(
            planned, timed, outputs):
        delays = spice_delays(gate_path, by_name, corner, deck, result)
        for edge in EDGES:
            kit_sta = None if kit_delays is None else kit_delays[edge]
            rows.append({"path": gate_path.name, "library": gate_path.library,
                         "corner": gate_path.corner, "slew_ns": gate_path.slew_ns,
                         "stages": [[stage.cell, stage.fanout] for stage in gate_path.stages],
                         "receiver": gate_path.receiver,
                         "receiver_load_ff": gate_path.receiver_load_ff, "edge": edge,
                         "output_edge": output_edge(gate_path, by_name, edge),
                         "sta_ns": sta_delays[edge], "spice_ns": delays[edge],
                         **compare(sta_delays[edge], delays[edge]), "kit_sta_ns": kit_sta,
                         "kit_error": (None if kit_sta is None
                                       else compare(kit_sta, delays[edge])["error"])})

    summary = {"limit": LIMIT, "file": str(Path(file).relative_to(ROOT)
                                           if Path(file).is_relative_to(ROOT) else file),
               "ngspice": path.ngspice_name(), "sta": path.sta_version(), "rows": rows}
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(json.dumps(summary, indent=1) + "\n")
    log(f"wrote {output}")

    top = path.worst(rows)
    log(f"gate paths: {sum(row['pass'] for row in rows)} of {len(rows)} within "
        f"{LIMIT:.0%}, worst {top['error']:+.2%} ({top['library']} {top['corner']} "
        f"{top['path']}, input {top['edge']})")
    missed = [row for row in rows if not row["pass"]]
    if missed:
        raise GatePathError("gate paths outside the limit: " + "; ".join(
            f"{row['library']} {row['corner']} {row['path']} input {row['edge']}: STA "
            f"{row['sta_ns']:.4f} ns against {row['spice_ns']:.4f} ns ({row['error']:+.2%})"
            for row in missed))
    return rows


# ---- report ---------------------------------------------------------------

ROW_KEYS = ("path", "library", "corner", "slew_ns", "stages", "receiver", "receiver_load_ff",
            "edge", "output_edge", "sta_ns", "spice_ns", "error", "pass", "kit_sta_ns",
            "kit_error")
SUMMARY_KEYS = ("limit", "file", "ngspice", "sta", "rows")


def read_figures(file):
    """Figures of a check-gate-paths run, a row for both edges of every
    path and corner."""
    return path.check_figures(file, SUMMARY_KEYS, ROW_KEYS, ("path", "library", "corner"),
                              GatePathError, "gate paths")


def _short(name):
    return name.removeprefix("sky130_fd_sc_hd__")


def _loaded(load_ff):
    return f", {load_ff:g} fF on each output" if load_ff else ""


def kit_worst(rows):
    """The row whose kit-library delay lies furthest from its
    transistor-level run, among the rows of kit cells."""
    timed = [row for row in rows if row["kit_error"] is not None]
    if not timed:
        raise GatePathError("no row was timed on the kit's library")
    return max(timed, key=lambda row: abs(row["kit_error"]))


def _kit_sentence(rows, limit):
    timed = [row for row in rows if row["kit_error"] is not None]
    if not timed:
        return "No row is of kit cells, so the kit's shipped Liberty was not timed."
    parts = []
    for library in dict.fromkeys(row["library"] for row in timed):
        group = [row for row in timed if row["library"] == library]
        top = kit_worst(group)
        parts.append(
            f"on the {len(group)} rows of {library} it lies within {limit:.0%} on "
            f"{sum(abs(row['kit_error']) <= limit for row in group)} and within "
            f"{path.LIMIT:.0%} on {sum(abs(row['kit_error']) <= path.LIMIT for row in group)}, "
            f"the furthest at {top['kit_error']:+.2%} ({top['corner']} {top['path']}, input "
            f"{top['edge']})")
    return ("The Kit column times the rows of kit cells a second time on the kit's shipped "
            "Liberty of the same corner, against the same ngspice runs (the calibration_extracted "
            "rows against the extraction). It is a reference, not gated: "
            + "; ".join(parts) + ".")


def _kit_cell(row):
    return "" if row["kit_error"] is None else f"{row['kit_error']:+.2%}"


def report_lines(data):
    rows = data["rows"]
    top = path.worst(rows)
    passed = sum(row["pass"] for row in rows)
    lines = ["", "## 3 Gate-loaded paths", "",
             f"The paths of {data['file']} have no wire. Each stage drives the next stage's "
             "pin A and further A pins of the same cell up to its fanout, the other inputs "
             "tied where the output follows A. The other load cells' outputs are left open or, "
             "where the Receiver column says so, carry a capacitor each in ngspice; OpenSTA's "
             "pin capacitance does not depend on it. "
             "OpenSTA reads the merged Liberty of the corner and the path's Verilog "
             "(sta/time_gate_path.tcl) with set_load 0 on port out, and ngspice runs the same "
             "netlists from a linear ramp of the same transition at port in. A path passes "
             f"when the STA delay lies within {data['limit']:.0%} of the transistor-level "
             "delay, from 50 % at in to 50 % at out, the bound that method section 4 sets for "
             "gate-loaded paths.", "",
             f"{passed} of {len(rows)} paths and edges lie within the limit "
             f"({sum(abs(row['error']) <= path.LIMIT for row in rows)} within "
             f"{path.LIMIT:.0%}), the furthest at "
             f"{top['error']:+.2%} ({top['library']} {top['corner']} {top['path']}, input "
             f"{top['edge']}). Stages are given as cell and fanout, without the "
             "sky130_fd_sc_hd__ prefix, and delays in ns.", "",
             _kit_sentence(rows, data["limit"]), "",
             "| Library and corner | Path | Stages | Receiver | Slew | Input | STA | ngspice "
             "| Error | Kit |",
             "|---|---|---|---|--:|---|--:|--:|--:|--:|"]
    for row in rows:
        stages = ", ".join(f"{_short(cell)} x{fanout}" for cell, fanout in row["stages"])
        lines.append(f"| {row['library']} {row['corner']} | {row['path']} | {stages} | "
                     f"{_short(row['receiver'])}{_loaded(row['receiver_load_ff'])} | "
                     f"{row['slew_ns']:g} | {row['edge']} | "
                     f"{row['sta_ns']:.4f} | {row['spice_ns']:.4f} | "
                     f"{row['error']:+.2%}{'' if row['pass'] else ' (missed)'} | "
                     f"{_kit_cell(row)} |")
    return lines
