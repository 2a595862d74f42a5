# ------------------------------------------------------------------
# parasitics.py  plain against C-only extracted kit cells on the kit's grid
# ------------------------------------------------------------------
"""How much of the gap between the own calibration tables and the kit's
tables the layout's capacitance explains.

Each named kit cell is characterised twice by the same engine, from the
kit's plain SPICE and from a C-only magic extraction of its layout
(build/extract/CELL.spice, written by make extract), at each named corner,
on the kit's own index points of that corner, so that every own figure
meets a kit figure without interpolation. The summary (medians per corner,
netlist, cell and table) is written as JSON for the calibration report;
every point goes to a CSV in the build folder."""
import dataclasses
import datetime
import hashlib
import json
import subprocess
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from prelay import cells, characterise, grids, kit, liberty, report, spice

CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_2")
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
NETLISTS = ("plain", "extracted")
CLASSES = report.CLASSES
FIGURE = {"cell_rise": ("rise", "delay"), "cell_fall": ("fall", "delay"),
          "rise_transition": ("rise", "transition"),
          "fall_transition": ("fall", "transition")}
POINT_COLUMNS = ("corner", "netlist", "cell", "related", "table", "slew_ns", "load_pf",
                 "own_ns", "kit_ns", "error_pct", "ratio")


class ParasiticsError(Exception):
    pass


# ---- netlists and kit tables -------------------------------------------

def extracted_cell(cell, folder):
    """The kit cell with its netlist swapped for the extraction in folder,
    whose subcircuit must have the same ports (in any order)."""
    path = Path(folder) / f"{cell.name}.spice"
    if not path.is_file():
        raise ParasiticsError(f"no extracted netlist {path}; run make extract")
    try:
        ports = cells.subckt_ports(path, cell.name)
    except cells.CellListError as error:
        raise ParasiticsError(str(error)) from None
    if sorted(ports) != sorted(cell.ports):
        raise ParasiticsError(f"{path}: ports {ports} differ from the kit's {cell.ports}")
    return dataclasses.replace(cell, netlist=path.resolve(), ports=ports)


def kit_tables(kit_name, corner, cell):
    """The kit's delay and transition tables of a cell at a corner:
    (related, table) to (slews, loads, values), in ns and pF, without the
    three_state_disable tables."""
    source = kit.liberty(kit_name, corner)
    group = parse_liberty("library (kit) {\n" + kit.cell_text(source, cell) + "\n}\n")
    found = {}
    for pin in group.get_groups("cell")[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = liberty.text(timing["related_pin"])
            if liberty.text(timing["timing_type"] or "") == "three_state_disable":
                continue        # another definition; signoff's reference leaves it out too
            for name in CLASSES:
                for table in timing.get_groups(name):
                    if (related, name) in found:
                        raise ParasiticsError(f"{source}: {cell} has two {name} tables "
                                              f"from {related}")
                    found[(related, name)] = liberty.read_table(
                        table, f"{source} {cell} {related} {name}")
    if not found:
        raise ParasiticsError(f"{source}: {cell} has no delay or transition table")
    return found


# ---- comparison -------------------------------------------------------------

def compare(own, reference, where):
    """Own against kit figures at the kit's index points, one row a point.

    own maps (related, table) to {(slew, load): value}; reference is the
    kit's tables. A kit point that the own run lacks fails."""
    rows = []
    for (related, table), (slews, loads, values) in sorted(reference.items()):
        found = own.get((related, table))
        if found is None:
            raise ParasiticsError(f"{where}: no own {table} from {related}")
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                if (slew, load) not in found:
                    raise ParasiticsError(f"{where}: no own {table} from {related} at "
                                          f"{slew:g} ns, {load:g} pF")
                value, expected = found[(slew, load)], values[i][j]
                if expected == 0:
                    raise ParasiticsError(f"{where}: the kit's {table} from {related} is 0 "
                                          f"at {slew:g} ns, {load:g} pF")
                rows.append({"related": related, "table": table, "slew_ns": slew,
                             "load_pf": load, "own_ns": value, "kit_ns": expected,
                             "error_pct": abs(value - expected) / abs(expected) * 100,
                             "ratio": value / expected})
    return rows


def summary(rows):
    """Entries, median and worst error and the median own-to-kit ratio."""
    if not rows:
        raise ParasiticsError("no points to summarise")
    errors = [row["error_pct"] for row in rows]
    return {"entries": len(rows), "median_pct": float(np.median(errors)),
            "worst_pct": float(max(errors)),
            "ratio": float(np.median([row["ratio"] for row in rows]))}


def summaries(points):
    """Summary rows per corner and netlist, for each cell and table, each
    table over all cells, and all entries."""
    rows = []
    keys = sorted({(p["corner"], p["netlist"]) for p in points})
    for corner, netlist in keys:
        group = [p for p in points if (p["corner"], p["netlist"]) == (corner, netlist)]
        names = sorted({p["cell"] for p in group})
        for cell in names + ["all"]:
            of_cell = group if cell == "all" else [p for p in group if p["cell"] == cell]
            for table in CLASSES + ("all",):
                chosen = of_cell if table == "all" else [p for p in of_cell
                                                         if p["table"] == table]
                rows.append({"corner": corner, "netlist": netlist, "cell": cell,
                             "table": table, **summary(chosen)})
    return rows


def own_figures(found):
    """(related, table) to {(slew, load): figure in ns} from delay_values."""
    own = {}
    for (related, edge), values in found.items():
        for table, (table_edge, figure) in FIGURE.items():
            if table_edge == edge:
                own[(related, table)] = {pair: entry[figure] for pair, entry in values.items()}
    return own


# ---- flow ---------------------------------------------------------------

def _commit():
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                              text=True, check=True)
        return done.stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"


def _digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def own_run(engine, cell_list, cell, corner, header, models):
    """Own delay and transition of one cell at the kit's index points."""
    start = grids.kit_start(cell_list.kit, [cell], corner.name)
    settle = grids.probe_settle(engine, [cell], corner, header, models, start)
    points = {}
    for pin, table in grids.tables(cell):
        if not table.startswith("disable_"):
            slews, loads = start[cell.name][pin]
            points.setdefault(pin, {})[table] = [(s, l) for s in slews for l in loads]
    jobs = characterise.delay_jobs(cell, corner, header, models, points, settle[cell.name])
    outputs = engine.run_parts([job.part for job in jobs])
    return own_figures(characterise.delay_values(corner, header, jobs, outputs))


def run(cell_list_path, extract_folder, output, build, jobs, cell_names=CELLS,
        corner_names=CORNERS, log=print):
    """Plain and extracted figures of each cell at each corner against the
    kit's tables; the summary to output (JSON), every point to
    build/parasitics/points.csv."""
    cell_list = cells.read(cell_list_path)
    if not cell_list.kit_cell:
        raise ParasiticsError(f"{cell_list_path} lists own cells; the study needs kit cells")
    by_name = {cell.name: cell for cell in cell_list.cells}
    for name in cell_names:
        if name not in by_name:
            raise ParasiticsError(f"{cell_list_path} has no cell {name}")
    header = kit.kit_header(cell_list.kit)
    models = kit.models(cell_list.kit)
    engine = spice.Engine(Path(build), jobs, log)
    variants = {name: {"plain": by_name[name],
                       "extracted": extracted_cell(by_name[name], extract_folder)}
                for name in cell_names}

    points = []
    for corner_name in corner_names:
        ((corner, _),) = cell_list.select(corner_name)
        for name in cell_names:
            reference = kit_tables(cell_list.kit, corner.name, name)
            for netlist in NETLISTS:
                log(f"{corner.name} {name} {netlist}")
                own = own_run(engine, cell_list, variants[name][netlist], corner,
                                   header, models)
                rows = compare(own, reference, f"{name} {netlist} at {corner.name}")
                points += [{"corner": corner.name, "netlist": netlist, "cell": name, **row}
                           for row in rows]

    report.write_rows(Path(build) / "parasitics" / "points.csv", POINT_COLUMNS, points,
                      wide=("slew_ns", "load_pf", "own_ns", "kit_ns", "ratio"))
    root = str(kit.pdk_root())
    netlists = {name: {"plain": str(by_name[name].netlist).replace(root, "$PDK_ROOT", 1),
                       "extracted": str(Path(extract_folder) / f"{name}.spice")}
                for name in cell_names}
    result = {
        "generator": "make parasitics (prelay parasitics); do not edit",
        "run": {"date": datetime.date.today().isoformat(), "commit": _commit(),
                "command": f"prelay parasitics {cell_list_path} --extracted {extract_folder}"
                           + "".join(f" --cell {name}" for name in cell_names
                                     if tuple(cell_names) != CELLS)
                           + "".join(f" --corner {name}" for name in corner_names
                                     if tuple(corner_names) != CORNERS),
                "corners": list(corner_names), "cells": list(cell_names),
                "extracted_sha256": {name: _digest(variants[name]["extracted"].netlist)
                                     for name in cell_names},
                "netlists": netlists},
        "summary": summaries(points),
    }
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(json.dumps(result, indent=1) + "\n")
    log(f"wrote {output} and {Path(build) / 'parasitics' / 'points.csv'}")
    return result
