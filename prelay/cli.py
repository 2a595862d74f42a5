# ------------------------------------------------------------------
# cli.py  the prelay command
# ------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

from prelay import (bench, cells, characterise, crosstalk, disable, energy, errors, full_library,
                    gate_path, gcd, grids, kit, liberty, library, mapping, netlist,
                    parasitics, path, power, report, spice, tail, wire)
from prelay.noise import (immunity, immunity_check, immunity_grid, kit_reference, margins,
                          propagation, propagation_check, propagation_grid)

DEFAULT_CELLS = "cells/calibration.yaml"


GRIDS_HELP = "grid file (default: the list's grids key, else cells/grids.yaml)"


def _log(text):
    print(text, flush=True)


# ---- lib --------------------------------------------------------------

def command_lib(arguments):
    library.build(arguments.lists, arguments.grids, arguments.build, arguments.jobs,
                  arguments.corner, arguments.library, log=_log)


def command_netlist(arguments):
    netlist.write_all(cells.read(arguments.cells), arguments.build, log=_log)


def command_merge(arguments):
    if (arguments.pending is None) != (arguments.config is None):
        raise liberty.LibertyError("merge: --pending and --config go together")
    without, tables = [], []
    if arguments.pending is not None:
        corner = Path(arguments.folder).name
        without = liberty.left_out(arguments.pending, arguments.config, corner)
        tables = [table for kind in ("immunity", "propagation")
                  for table in liberty.left_out_tables(arguments.pending, corner, kind,
                                                       arguments.noise_scope)]
    paths = liberty.merge_paths(arguments.folder, without)
    liberty.merge(paths, arguments.output, [table for table in tables
                                            if table[0] not in without])
    left = f", leaving out {', '.join(without + [' '.join(table) for table in tables])}" \
        if without or tables else ""
    _log(f"merged {len(paths)} files into {arguments.output}{left}")


# ---- grids ------------------------------------------------------------

def command_grids(arguments):
    grids.run(arguments.cells, arguments.grids, arguments.build, arguments.jobs,
              arguments.corner, arguments.library, log=_log, every=arguments.all)
    immunity_grid.run(arguments.cells, arguments.grids, arguments.build, arguments.jobs,
                      arguments.corner, every=arguments.all, log=_log)
    propagation_grid.run(arguments.cells, arguments.grids, arguments.build, arguments.jobs,
                         arguments.corner, every=arguments.all, log=_log)


# ---- report -----------------------------------------------------------

def command_report(arguments):
    corners = None
    if arguments.cells:
        corners = [corner.name for corner in cells.read(arguments.cells).corners]
    extracted_corners = None
    if arguments.extracted_cells:
        extracted_corners = [corner.name
                             for corner in cells.read(arguments.extracted_cells).corners]
    report.calibration(arguments.report, arguments.output, arguments.power, corners,
                       arguments.parasitics, arguments.extracted, extracted_corners,
                       arguments.tails)
    _log(f"wrote {arguments.output}")
    if arguments.errors:
        errors.write(arguments.report, arguments.disable, arguments.three_state,
                     arguments.errors, arguments.plots)
        _log(f"wrote {arguments.errors}, plots in {arguments.plots}")


def command_report_cells(arguments):
    report.own_cells(arguments.reports, cells.read(arguments.cells), arguments.output,
                     arguments.power, arguments.before, arguments.tails)
    _log(f"wrote {arguments.output}")


def command_cell_figures(arguments):
    report.write_figures(arguments.libraries, cells.read(arguments.cells), arguments.output,
                         arguments.run)
    _log(f"wrote {arguments.output}")


def command_parasitics(arguments):
    parasitics.run(arguments.cells, arguments.extracted, arguments.output, arguments.build,
                   arguments.jobs, tuple(arguments.cell or parasitics.CELLS),
                   tuple(arguments.corner or parasitics.CORNERS), log=_log)


def command_bench(arguments):
    bench.run(arguments.cells, arguments.grids, arguments.build, arguments.jobs, log=_log)


# ---- noise margins ------------------------------------------------------

def command_margins(arguments):
    margins.run(arguments.cells, arguments.build, arguments.jobs, arguments.flavour, log=_log)


def command_check_noise(arguments):
    margins.check(arguments.cells, arguments.build, arguments.jobs, arguments.flavour, log=_log)


def command_check_immunity(arguments):
    immunity_check.run(arguments.cells, arguments.grids, arguments.build, arguments.jobs,
                       arguments.pending, log=_log)


def command_report_immunity(arguments):
    immunity_check.write_report(arguments.summary, arguments.output, arguments.propagation)
    _log(f"wrote {arguments.output}")


def command_report_propagation(arguments):
    propagation_check.write_report(arguments.summary, arguments.output)
    _log(f"wrote {arguments.output}")


def command_check_propagation(arguments):
    propagation_check.run(arguments.cells, arguments.build, arguments.jobs,
                          pending=arguments.pending, libraries=arguments.libraries,
                          scope=arguments.noise_scope, log=_log)


def command_report_noise(arguments):
    margins.write_report(arguments.margins, arguments.output, arguments.check)
    _log(f"wrote {arguments.output}")


def command_noise_kit(arguments):
    kit_reference.run(arguments.cells, arguments.build, arguments.jobs, arguments.output, log=_log)
    _log(f"wrote {arguments.output}")


# ---- wire model ---------------------------------------------------------

def command_wire_model(arguments):
    wire.run(arguments.wires, arguments.liberty, arguments.cell, arguments.build,
             arguments.output, log=_log)
    _log(f"wrote {arguments.output}")


# ---- crosstalk ------------------------------------------------------------

def command_crosstalk(arguments):
    output = arguments.output or Path(arguments.build) / "check" / "crosstalk.md"
    crosstalk.run(arguments.cells, arguments.wire, arguments.build, arguments.jobs,
                  None if arguments.released_only else output,
                  arguments.released_only, log=_log)


# ---- timed paths ----------------------------------------------------------

def command_check_paths(arguments):
    path.run(arguments.cells, arguments.build, arguments.jobs, arguments.output, log=_log)


def command_check_gate_paths(arguments):
    gate_path.run(arguments.build, arguments.jobs, arguments.output, arguments.paths, log=_log)


def command_report_paths(arguments):
    path.write_report(arguments.paths, arguments.output,
                      gate_path.report_lines(gate_path.read_figures(arguments.gate_paths)))
    _log(f"wrote {arguments.output}")


def command_energy(arguments):
    energy.run(arguments.cells, arguments.build, arguments.jobs, arguments.output, log=_log)


def command_report_energy(arguments):
    energy.write_report(arguments.figures, arguments.output)
    _log(f"wrote {arguments.output}")


# ---- full own library ---------------------------------------------------

def command_map_gcd(arguments):
    summary = gcd.run(arguments.liberty, arguments.output, Path(arguments.build), log=_log)
    _log(summary)


def command_report_library(arguments):
    cells.check_shared(arguments.shared)
    full_library.write(arguments.reports, arguments.cells, arguments.gcd, arguments.output)
    _log(f"wrote {arguments.output}")


# ---- checks -----------------------------------------------------------

def command_check_disable(arguments):
    disable.run(arguments.liberty, arguments.cells, arguments.grids, arguments.build,
                arguments.jobs, log=_log)


def command_check_power(arguments):
    power.run(arguments.cells, arguments.grids, arguments.build, arguments.jobs, log=_log)


def command_check_map(arguments):
    mapping.check_all(Path(arguments.build), log=_log)


# ---- entry --------------------------------------------------------------

def build_parser():
    parser = argparse.ArgumentParser(prog="prelay", description="Liberty characteriser")
    parser.add_argument("--build", default="build", help="build folder (default: build)")
    parser.add_argument("--jobs", type=int, default=spice.default_jobs(),
                        help="parallel ngspice runs (default: one for each CPU that the "
                        "process may run on)")
    commands = parser.add_subparsers(dest="command", required=True)

    def cell_list_command(name, text, handler, corner=True, lists=False):
        command = commands.add_parser(name, help=text)
        if lists:
            command.add_argument("lists", nargs="*", default=[DEFAULT_CELLS], metavar="cells",
                                 help=f"cell lists, run together (default: {DEFAULT_CELLS})")
        else:
            command.add_argument("cells", nargs="?", default=DEFAULT_CELLS,
                                 help=f"cell list (default: {DEFAULT_CELLS})")
        command.add_argument("--grids", help=GRIDS_HELP)
        if corner:
            command.add_argument("--corner", help="this corner alone (default: every corner)")
            command.add_argument("--library", help="the corners of this library alone "
                                 "(default: every library)")
        command.set_defaults(handler=handler)
        return command

    cell_list_command("lib", "characterise cell lists into Liberty in one run", command_lib,
                      lists=True)
    refine = cell_list_command("grids", "refine the grids of a cell list whose record of "
                               "netlist and method is missing or differs", command_grids)
    refine.add_argument("--all", action="store_true",
                        help="refine every grid of the list (default: only those whose "
                        "record is missing or differs)")
    cell_list_command("netlist", "write the subcircuits of the own cells", command_netlist,
                      corner=False)
    cell_list_command("bench", "engine against bare ngspice on inv_1", command_bench,
                      corner=False)

    check = commands.add_parser("check-disable", help="three-state tables against direct ngspice")
    check.add_argument("liberty", nargs="+", help="merged libraries, one a corner")
    check.add_argument("--cells", nargs="+", default=[DEFAULT_CELLS],
                       help=f"cell lists whose libraries the files are (default: "
                       f"{DEFAULT_CELLS})")
    check.add_argument("--grids", help=GRIDS_HELP)
    check.set_defaults(handler=command_check_disable)

    check_power = commands.add_parser("check-power",
                                      help="energy tables against direct ammeter runs")
    check_power.add_argument("cells", nargs="*", default=[DEFAULT_CELLS, "cells/ci.yaml"],
                             help=f"cell lists of the libraries (default: {DEFAULT_CELLS} "
                             "cells/ci.yaml)")
    check_power.add_argument("--grids", help=GRIDS_HELP)
    check_power.set_defaults(handler=command_check_power)

    study = commands.add_parser("parasitics",
                                help="plain against extracted kit cells on the kit's grid")
    study.add_argument("cells", nargs="?", default=DEFAULT_CELLS,
                       help=f"cell list holding the kit cells (default: {DEFAULT_CELLS})")
    study.add_argument("--extracted", default="build/extract",
                       help="folder of the C-only extractions (make extract; default: "
                       "build/extract)")
    study.add_argument("--output", default="reports/parasitics.json",
                       help="summary to write (default: reports/parasitics.json)")
    study.add_argument("--cell", action="append",
                       help="a kit cell (repeatable; default: inv_1 and nand2_2)")
    study.add_argument("--corner", action="append",
                       help="a corner (repeatable; default: tt_025C_1v80 and ss_100C_1v60)")
    study.set_defaults(handler=command_parasitics)

    merge = commands.add_parser("merge", help="merge per-cell Liberty files")
    merge.add_argument("folder", help="folder of per-cell files of one library and corner")
    merge.add_argument("output", help="merged Liberty file to write")
    merge.add_argument("--pending", metavar="FILE",
                       help="leave out the cells that rows CONFIG:liberty:CELL/CORNER/present "
                            "of this list name at the folder's corner, each of which must "
                            "have a file there (default: none left out)")
    merge.add_argument("--config", metavar="NAME",
                       help="the signoff configuration whose rows --pending reads")
    merge.add_argument("--noise-scope", default="noise",
                       help="first field of the rows SCOPE:immunity:CELL/CORNER/GROUP and "
                            "SCOPE:propagation:... that leave noise tables out: noise for CI, "
                            "library for make library (default: noise)")
    merge.set_defaults(handler=command_merge)

    summary = commands.add_parser("report", help="calibration report from a sign-off run")
    summary.add_argument("report", help="report.json of the run")
    summary.add_argument("output", help="calibration report to write")
    summary.add_argument("--errors", help="also write the error histograms to this file "
                         "(default: none)")
    summary.add_argument("--disable", default="build/check/disable.csv",
                         help="three-state disable playback of the run (default: "
                         "build/check/disable.csv)")
    summary.add_argument("--three-state", default="build/check/three_state.csv",
                         help="playback of the three-state data and enable tables of the run "
                         "(default: build/check/three_state.csv)")
    summary.add_argument("--plots", default="build/reports",
                         help="folder for the plots (default: build/reports)")
    summary.add_argument("--power", help="energy playback of the run (build/check/power.csv)")
    summary.add_argument("--tails", help="energy tails of the run (build/check/tails.csv)")
    summary.add_argument("--cells", help="cell list whose corners the run must have judged")
    summary.add_argument("--extracted",
                         help="report.json of the sign-off run on the extracted netlists")
    summary.add_argument("--extracted-cells",
                         help="cell list whose corners the extracted run must have judged")
    summary.add_argument("--parasitics",
                         help="summary of make parasitics (reports/parasitics.json)")
    summary.set_defaults(handler=command_report)

    own = commands.add_parser("report-cells", help="own-cell report from sign-off runs")
    own.add_argument("reports", nargs="+", help="report.json of each run")
    own.add_argument("--cells", required=True, help="cell list of the libraries")
    own.add_argument("--output", required=True, help="own-cell report to write")
    own.add_argument("--power", help="energy playback of the run (build/check/power.csv)")
    own.add_argument("--tails", help="energy tails of the run (build/check/tails.csv)")
    own.add_argument("--before", help="figures of an earlier build (prelay cell-figures)")
    own.set_defaults(handler=command_report_cells)

    figures = commands.add_parser("cell-figures",
                                  help="input capacitance and delays of a build, as JSON")
    figures.add_argument("libraries", nargs="+", help="merged LIBRARY__CORNER.lib files")
    figures.add_argument("--cells", required=True, help="cell list of the libraries")
    figures.add_argument("--output", required=True, help="JSON file to write")
    figures.add_argument("--run", required=True, help="how the libraries were built")
    figures.set_defaults(handler=command_cell_figures)

    margins_command = commands.add_parser("margins", help="noise margins of own cell lists")
    check_noise = commands.add_parser("check-noise",
                                      help="noise margins against a second transfer sweep")
    for command, handler in ((margins_command, command_margins), (check_noise, command_check_noise)):
        command.add_argument("cells", nargs="+", help="own cell lists")
        command.add_argument("--flavour", action="append",
                             help="this flavour alone (repeatable; default: every flavour)")
        command.set_defaults(handler=handler)

    check_immunity = commands.add_parser("check-immunity",
                                         help="noise immunity tables against fresh glitch runs")
    check_immunity.add_argument("cells", nargs="+", help="own cell lists with an immunity key")
    check_immunity.add_argument("--grids", help=GRIDS_HELP)
    check_immunity.add_argument("--pending", default="signoff/pending",
                                help="pending list whose noise:immunity rows leave tables out "
                                "(default: signoff/pending)")
    check_immunity.set_defaults(handler=command_check_immunity)

    check_propagation = commands.add_parser(
        "check-propagation", help="propagation tables against a deck that measures itself")
    check_propagation.add_argument("cells", nargs="+", help="own cell lists with a propagation "
                                   "key")
    check_propagation.add_argument("--pending", default="signoff/pending",
                                   help="pending list whose propagation rows leave "
                                   "tables out of the merged library (default: "
                                   "signoff/pending)")
    check_propagation.add_argument("--libraries", help="folder of the merged libraries "
                                   "(default: BUILD/lib)")
    check_propagation.add_argument("--noise-scope", default="noise",
                                   help="first field of the pending rows that leave tables out: "
                                   "noise for CI, library for make library (default: noise)")
    check_propagation.set_defaults(handler=command_check_propagation)

    propagation_report = commands.add_parser("report-propagation",
                                             help="propagated noise report of one playback")
    propagation_report.add_argument("summary", help="playback summary "
                                    "(build/library/check/noise_propagation.json)")
    propagation_report.add_argument("output", help="report to write "
                                    "(reports/noise_library.md)")
    propagation_report.set_defaults(handler=command_report_propagation)

    immunity_report = commands.add_parser("report-immunity", help="noise immunity report")
    immunity_report.add_argument("summary", help="playback summary "
                                 "(build/check/noise_immunity.json)")
    immunity_report.add_argument("output", help="report to write (reports/noise.md)")
    immunity_report.add_argument("--propagation", help="propagation playback summary "
                                 "(build/check/noise_propagation.json)")
    immunity_report.set_defaults(handler=command_report_immunity)

    noise_report = commands.add_parser("report-noise", help="noise margin report")
    noise_report.add_argument("margins", help="margins of the run (build/noise/margins.json)")
    noise_report.add_argument("output", help="noise margin report to write")
    noise_report.add_argument("--check", help="margin check of the run "
                              "(build/check/noise_margins.csv)")
    noise_report.set_defaults(handler=command_report_noise)

    kit_noise = commands.add_parser("noise-kit",
                                    help="kit CCS noise transfer curves against own sweeps")
    kit_noise.add_argument("cells", nargs="?", default=DEFAULT_CELLS,
                           help=f"cell list holding the kit cells (default: {DEFAULT_CELLS})")
    kit_noise.add_argument("--output", required=True, help="kit noise report to write")
    kit_noise.set_defaults(handler=command_noise_kit)

    wire_model = commands.add_parser("wire-model",
                                     help="the paper's line model against an RLC ladder")
    wire_model.add_argument("wires", nargs="*",
                            default=["wires/paper.yaml", "wires/sky130_met3.yaml"],
                            help="wire files (default: wires/paper.yaml "
                            "wires/sky130_met3.yaml)")
    wire_model.add_argument("--liberty", default="liberty/prelay__tt_025C_1v80.lib",
                            help="library whose cell gives the ladder's source resistance "
                            "(default: liberty/prelay__tt_025C_1v80.lib)")
    wire_model.add_argument("--cell", default="prelay_rpt_std_7",
                            help="that cell (default: prelay_rpt_std_7)")
    wire_model.add_argument("--output", required=True, help="wire model report to write")
    wire_model.set_defaults(handler=command_wire_model)

    xtalk = commands.add_parser("crosstalk",
                                help="victim peaks on coupled lines against noise margins")
    xtalk.add_argument("cells", nargs="?", default="cells/ci.yaml",
                       help="own cell list of the drivers and receivers (default: "
                       "cells/ci.yaml)")
    xtalk.add_argument("--wire", default="wires/paper.yaml",
                       help="wire file of the coupled lines (default: wires/paper.yaml)")
    xtalk.add_argument("--output", help="report to write (default: BUILD/check/crosstalk.md; "
                       "make report copies it to reports/crosstalk.md)")
    xtalk.add_argument("--released-only", action="store_true",
                       help="the released-victim check alone, writing no report")
    xtalk.set_defaults(handler=command_crosstalk)

    paths = commands.add_parser("check-paths",
                                help="repeated lines in OpenSTA against transistor-level runs")
    paths.add_argument("cells", nargs="?", default="cells/ci.yaml",
                       help="own cell list of the line cells (default: cells/ci.yaml)")
    paths.add_argument("--output", default="build/check/paths.json",
                       help="figures of the run (default: build/check/paths.json)")
    paths.set_defaults(handler=command_check_paths)

    gate_paths = commands.add_parser("check-gate-paths",
                                     help="gate-loaded paths in OpenSTA against "
                                     "transistor-level runs")
    gate_paths.add_argument("--paths", default=str(gate_path.PATH_FILE),
                            help="path file (default: sta/gate_paths.yaml)")
    gate_paths.add_argument("--output", default="build/check/gate_paths.json",
                            help="figures of the run (default: build/check/gate_paths.json)")
    gate_paths.set_defaults(handler=command_check_gate_paths)

    paths_report = commands.add_parser("report-paths", help="timed path report")
    paths_report.add_argument("paths", help="figures of make check-paths "
                              "(build/check/paths.json)")
    paths_report.add_argument("gate_paths", help="figures of make check-paths for the "
                              "gate-loaded paths (build/check/gate_paths.json)")
    paths_report.add_argument("output", help="timed path report to write")
    paths_report.set_defaults(handler=command_report_paths)

    line_energy = commands.add_parser("energy", help="energy per transition of repeated lines "
                                      "by length and supply")
    line_energy.add_argument("cells", nargs="?", default="cells/ci.yaml",
                             help="own cell list of the line cells (default: cells/ci.yaml)")
    line_energy.add_argument("--output", default="build/check/energy.json",
                             help="figures of the run (default: build/check/energy.json)")
    line_energy.set_defaults(handler=command_energy)

    energy_report = commands.add_parser("report-energy", help="line energy report")
    energy_report.add_argument("figures", help="figures of make energy "
                               "(build/check/energy.json)")
    energy_report.add_argument("output", help="energy report to write")
    energy_report.set_defaults(handler=command_report_energy)

    map_gcd = commands.add_parser("map-gcd", help="map the gcd design onto an own library "
                                  "with the kit's flip-flops and time it in OpenSTA")
    map_gcd.add_argument("liberty", help="merged own library of tt_025C_1v80")
    map_gcd.add_argument("--output", default="build/library/gcd/gcd.json",
                         help="figures of the run (default: build/library/gcd/gcd.json)")
    map_gcd.set_defaults(handler=command_map_gcd)

    library_report = commands.add_parser("report-library",
                                         help="full own library report from its sign-off runs")
    library_report.add_argument("reports", nargs="+", help="report.json of each run")
    library_report.add_argument("--cells", default="cells/library.yaml",
                                help="cell list of the library (default: cells/library.yaml)")
    library_report.add_argument("--shared", nargs="+",
                                default=["cells/ci.yaml", "cells/library.yaml"],
                                help="cell lists whose shared cells must have one record "
                                "(default: cells/ci.yaml cells/library.yaml)")
    library_report.add_argument("--gcd", help="figures of make map-gcd to report "
                                "(default: none)")
    library_report.add_argument("--output", default="reports/library.md",
                                help="report to write (default: reports/library.md)")
    library_report.set_defaults(handler=command_report_library)

    check_map = commands.add_parser("check-map",
                                    help="map a test design onto every library in build/lib")
    check_map.set_defaults(handler=command_check_map)

    return parser


def main(argv=None):
    parser = build_parser()
    arguments = parser.parse_args(argv)
    if arguments.jobs is not None and arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    # matplotlib writes its cache under HOME unless told otherwise.
    os.environ.setdefault("MPLCONFIGDIR", str(Path(arguments.build).resolve() / "matplotlib"))
    if argv is None:
        # Run as a command, not called from a test.
        spice.stop_on_signals()
        if sys.stdout.isatty():
            spice.progress_on_terminal(sys.stdout)
    try:
        arguments.handler(arguments)
    except spice.Stopped as stop:
        print(f"prelay: {stop}; its ngspice runs were killed, and finished decks stay in "
              f"the cache for a re-run", file=sys.stderr)
        return 128 + stop.number
    except (cells.CellListError, kit.KitError, grids.GridError, spice.RunError,
            characterise.CharacteriseError, liberty.LibertyError, report.ReportError,
            characterise.measure.MeasureError, mapping.MappingError,
            errors.ErrorsError, disable.DisableError, netlist.NetlistError,
            power.PowerError, parasitics.ParasiticsError, tail.TailError, margins.NoiseError,
            kit_reference.KitNoiseError, immunity.ImmunityError,
            immunity_grid.ImmunityGridError, immunity_check.ImmunityCheckError,
            propagation.PropagationError, propagation_grid.PropagationGridError,
            propagation_check.PropagationCheckError,
            wire.WireError, crosstalk.CrosstalkError,
            path.PathError, gate_path.GatePathError, gcd.GcdError, full_library.LibraryReportError,
            energy.EnergyError) as error:
        print(f"prelay: {error}", file=sys.stderr)
        return 1
    return 0
