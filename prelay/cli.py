# ------------------------------------------------------------------
# cli.py  the prelay command
# ------------------------------------------------------------------
import argparse
import json
import os
import sys
import time
from pathlib import Path

from prelay import (bench, cells, characterise, disable, errors, grids, kit, liberty, mapping,
                    report, spice)

DEFAULT_CELLS = "cells/calibration.yaml"
DEFAULT_GRIDS = "cells/grids.yaml"


def _log(text):
    print(text, flush=True)


def _select(cell_list, corner):
    corners = [c for c in cell_list.corners if corner is None or c.name == corner]
    if not corners:
        raise SystemExit(f"prelay: {cell_list.path} has no corner {corner}")
    return corners


def _header(cell_list):
    return kit.read_header(kit.liberty(cell_list.kit, kit.KITS[cell_list.kit]["header_corner"]))


# ---- lib --------------------------------------------------------------

def command_lib(arguments):
    cell_list = cells.read(arguments.cells)
    header = _header(cell_list)
    models = kit.models(cell_list.kit)
    grid_data = grids.load(arguments.grids)
    engine = spice.Engine(Path(arguments.build), arguments.jobs)
    generator = f"make lib (prelay lib {arguments.cells}, then prelay merge)"

    for corner in _select(cell_list, arguments.corner):
        started = time.time()
        plans = []
        for cell in cell_list.cells:
            grid, settle = grids.cell_grid(grid_data, corner.name, cell)
            jobs = characterise.jobs_for(cell, corner, header, models, grid, settle)
            plans.append((cell, grid, jobs))
        decks = [job.deck for _, _, jobs in plans for job in jobs]
        _log(f"{cell_list.library} {corner.name}: {len(plans)} cells, {len(decks)} decks, "
             f"{sum(len(deck.points) for deck in decks)} points, {engine.jobs} workers")
        outputs = iter(engine.run_all(decks))

        folder = Path(arguments.build) / "lib" / cell_list.library / corner.name
        tables = Path(arguments.build) / "tables" / cell_list.library / corner.name
        folder.mkdir(parents=True, exist_ok=True)
        tables.mkdir(parents=True, exist_ok=True)
        cached = 0
        for cell, grid, jobs in plans:
            cell_outputs = [next(outputs) for _ in jobs]
            cached += sum(output.cached for output in cell_outputs)
            model = characterise.tables(cell, corner, header, grid, jobs, cell_outputs)
            model["area"] = kit.lef_area(cell_list.kit, cell.name)
            model["area_note"] = ""
            (tables / f"{cell.name}.json").write_text(json.dumps(model, indent=1))
            text = liberty.render(f"{cell_list.library}__{corner.name}",
                                  f"{cell_list.library} cells at {corner.name}",
                                  header, corner, [model], generator)
            (folder / f"{cell.name}.lib").write_text(text)
        _log(f"{cell_list.library} {corner.name}: written to {folder} in "
             f"{time.time() - started:.1f} s ({cached} of {len(decks)} decks from the cache)")


def command_merge(arguments):
    paths = sorted(Path(arguments.folder).glob("*.lib"))
    liberty.merge(paths, arguments.output)
    _log(f"merged {len(paths)} files into {arguments.output}")


# ---- grids ------------------------------------------------------------

def command_grids(arguments):
    cell_list = cells.read(arguments.cells)
    header = _header(cell_list)
    models = kit.models(cell_list.kit)
    engine = spice.Engine(Path(arguments.build), arguments.jobs)
    path = Path(arguments.grids)
    data = grids.load(path) if path.is_file() else {}

    for corner in _select(cell_list, arguments.corner):
        start = grids.kit_start(cell_list.kit, cell_list.cells, corner.name)
        settle = grids.probe_settle(engine, cell_list.cells, corner, header, models, start)
        axes = grids.refine_cells(engine, cell_list.cells, corner, header, models, start,
                                  settle, log=_log)
        for cell in cell_list.cells:
            entry = {"settle_ns": settle[cell.name][0],
                     "settle_ns_per_pf": settle[cell.name][1]}
            for pin, table in grids.tables(cell):
                slews, loads = axes[cell.name][pin][table]
                entry.setdefault(pin, {})[table] = {"slew_ns": slews, "load_pf": loads}
            data.setdefault(corner.name, {})[cell.name] = entry
    grids.write(path, data, f"prelay grids {arguments.cells}")
    _log(f"wrote {path}")


# ---- report -----------------------------------------------------------

def command_report(arguments):
    report.calibration(arguments.report, arguments.output)
    _log(f"wrote {arguments.output}")
    if arguments.errors:
        errors.write(arguments.report, arguments.disable, arguments.errors, arguments.plots)
        _log(f"wrote {arguments.errors}, plots in {arguments.plots}")


def command_bench(arguments):
    bench.run(arguments.cells, arguments.grids, arguments.build, arguments.jobs, log=_log)


# ---- checks -----------------------------------------------------------

def command_check_disable(arguments):
    disable.run(arguments.liberty, arguments.cells, arguments.grids, arguments.build,
                arguments.jobs, log=_log)


def command_check_map(arguments):
    mapping.check_all(Path(arguments.build), log=_log)


# ---- entry --------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="prelay", description="Liberty characteriser")
    parser.add_argument("--build", default="build", help="build folder")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(),
                        help="parallel ngspice runs (default: one per core)")
    commands = parser.add_subparsers(dest="command", required=True)

    def cell_list_command(name, text, handler, corner=True):
        command = commands.add_parser(name, help=text)
        command.add_argument("cells", nargs="?", default=DEFAULT_CELLS)
        command.add_argument("--grids", default=DEFAULT_GRIDS)
        if corner:
            command.add_argument("--corner")
        command.set_defaults(handler=handler)

    cell_list_command("lib", "characterise a cell list into Liberty", command_lib)
    cell_list_command("grids", "refine the grids of a cell list", command_grids)
    cell_list_command("bench", "engine against bare ngspice on inv_1", command_bench,
                      corner=False)

    check = commands.add_parser("check-disable", help="disable tables against direct ngspice")
    check.add_argument("liberty")
    check.add_argument("cells", nargs="?", default=DEFAULT_CELLS)
    check.add_argument("--grids", default=DEFAULT_GRIDS)
    check.set_defaults(handler=command_check_disable)

    merge = commands.add_parser("merge", help="merge per-cell Liberty files")
    merge.add_argument("folder")
    merge.add_argument("output")
    merge.set_defaults(handler=command_merge)

    summary = commands.add_parser("report", help="calibration report from a sign-off run")
    summary.add_argument("report", help="report.json of the run")
    summary.add_argument("output")
    summary.add_argument("--errors", help="also write the error histograms to this file")
    summary.add_argument("--disable", default="build/check/disable.csv",
                         help="three-state disable playback of the run")
    summary.add_argument("--plots", default="build/reports", help="folder for the plots")
    summary.set_defaults(handler=command_report)

    check_map = commands.add_parser("check-map",
                                    help="map a test design onto every library in build/lib")
    check_map.set_defaults(handler=command_check_map)

    arguments = parser.parse_args(argv)
    if arguments.jobs is not None and arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        arguments.handler(arguments)
    except (cells.CellListError, kit.KitError, grids.GridError, spice.RunError,
            characterise.CharacteriseError, liberty.LibertyError, report.ReportError,
            characterise.measure.MeasureError, mapping.MappingError,
            errors.ErrorsError, disable.DisableError) as error:
        print(f"prelay: {error}", file=sys.stderr)
        return 1
    return 0
