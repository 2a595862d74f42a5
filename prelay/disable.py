# ------------------------------------------------------------------
# disable.py  three-state disable tables against direct ngspice
# ------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

from prelay import cells, characterise, grids, kit, liberty, logic, measure, playback
from prelay.decks import Part, number


class DisableError(Exception):
    pass


LIMIT_PCT = 5.0
LIMIT_PS = 2.0
TABLES = {"cell_rise": "rise", "cell_fall": "fall"}
MEASURES = ("held", "delay", *measure.GUARD)
COLUMNS = ("cell", "corner", "table", "where", "slew_ns", "load_pf", "table_ps",
           "ngspice_ps", "error_ps", "error_pct", "status")
CSV_PATH = Path("check") / "disable.csv"


@dataclass
class Table:
    cell: str
    output: str
    related: str
    name: str
    slews: list
    loads: list
    values: list


@dataclass
class Playback:
    part: Part
    table: Table


def passes(table_ps, ngspice_ps):
    error = abs(table_ps - ngspice_ps)
    return error <= LIMIT_PCT / 100 * abs(ngspice_ps) or error <= LIMIT_PS


# ---- Liberty --------------------------------------------------------

def _table(group, cell, output, related, name, where):
    try:
        slews, loads, values = liberty.read_table(group, where)
    except liberty.LibertyError as error:
        raise DisableError(str(error)) from None
    return Table(cell, output, related, name, slews, loads, values)


def read_tables(path):
    """Library name and the disable tables of every cell that has them."""
    try:
        library = liberty.parse_file(path)
    except liberty.LibertyError as error:
        raise DisableError(str(error)) from None

    found = {}
    for cell in library.get_groups("cell"):
        name = liberty.text(cell.args[0])
        for pin in cell.get_groups("pin"):
            output = liberty.text(pin.args[0])
            for timing in pin.get_groups("timing"):
                if liberty.text(timing["timing_type"]) != "three_state_disable":
                    continue
                related = liberty.text(timing["related_pin"])
                for table in TABLES:
                    where = f"{path}: {name} {output} disable {table} from {related}"
                    groups = timing.get_groups(table)
                    if len(groups) != 1:
                        raise DisableError(f"{where}: {len(groups)} tables, expected one")
                    found.setdefault(name, []).append(
                        _table(groups[0], name, output, related, table, where))
    return liberty.text(library.args[0]), found


# ---- playback points ------------------------------------------------

def spots(table):
    """(where, slew, load) of the points played back in one table."""
    slews, loads = table.slews, table.loads
    if len(slews) < 4 or len(loads) < 4:
        raise DisableError(f"{table.cell} {table.name}: {len(slews)} by {len(loads)} is too "
                           "small for interior intervals")
    a, b = (len(slews) - 1) // 2, (len(loads) - 1) // 2
    slew = grids.midpoint(slews[a], slews[a + 1])
    load = grids.midpoint(loads[b], loads[b + 1])

    # The grid point is the corner of the middle cell with the smallest
    # delay, because the 5 % limit is tightest there.
    corners = [(i, j) for i in (a, a + 1) for j in (b, b + 1)]
    i, j = min(corners, key=lambda corner: abs(table.values[corner[0]][corner[1]]))

    return [("grid", slews[i], loads[j]),
            ("slew", slew, loads[b]),
            ("load", slews[a], load),
            ("both", slew, load),
            ("last", grids.midpoint(slews[-2], slews[-1]), grids.midpoint(loads[-2], loads[-1]))]


def released_states(cell, related, level):
    """Side states with the enabling level of related at which the output is
    driven to level, and released when related leaves that level."""
    return [(side, enabling) for side, driven, enabling in
            logic.enable_states(cell.function, cell.three_state, related, cell.inputs)
            if driven == level]


# ---- decks ----------------------------------------------------------

def playback_jobs(cell, corner, header, models, table, settle):
    """One part per released state of a table, a point per spot."""
    if table.related not in cell.inputs or table.output != cell.output:
        raise DisableError(f"{cell.name}: disable arc {table.related} to {table.output} is not "
                           "in the cell list")
    scale = header.scale
    vdd = corner.vdd
    edge = TABLES[table.name]
    held = 0 if edge == "rise" else 1
    states = released_states(cell, table.related, held)
    if not states:
        raise DisableError(f"{cell.name}: no state drives {cell.output} to {held} and releases "
                           f"it from {table.related}")

    places = spots(table)
    points = [{"where": where, "slew_ns": slew, "load_pf": load}
              for where, slew, load in places]
    values = dict(characterise.circuit(cell, corner, models),
                  options=characterise.transient_options(cell), t0=number(characterise.T0),
                  pull=number(characterise.R_PULL))
    jobs = []
    for side, enabling in states:
        in_edge = "rise" if enabling == 0 else "fall"
        share = characterise._ramp_share(header, in_edge)
        columns = {name: [] for name in ("ramps", "loads", "steps", "stops")}
        for _, slew, load in places:
            ramp = slew * scale["time"] / share
            capacitance = load * scale["capacitance"]
            settle_time = (characterise.window(settle, load) * scale["time"]
                           + characterise.R_PULL * capacitance)
            for name, value in (("ramps", ramp), ("loads", capacitance),
                                ("steps", characterise.time_step(ramp, settle_time)),
                                ("stops", characterise.T0 + ramp + settle_time)):
                columns[name].append(number(value))
        fixed = {**characterise.edge_levels(cell, table.related, side, in_edge, vdd),
                 "related": table.related,
                 "input_levels": number(header.level("input_threshold", in_edge, vdd)),
                 "input_edges": in_edge, "output_edges": edge,
                 "pull_levels": number(vdd if edge == "rise" else 0),
                 "moves": number((1 if edge == "rise" else -1) * characterise.DISABLE_MOVE
                                 * vdd)}
        columns.update(characterise.repeat(fixed, len(points)))
        state = logic.state_name(side)
        name = (f"{cell.name} {table.related} {in_edge} to {cell.output} {table.name} {state} "
                f"{corner.name}")
        jobs.append(Playback(Part(name, "disable_check.sp.j2", values, corner, points, columns,
                                  MEASURES), table))
    return jobs


def measured(job, values, vdd):
    """Delays in seconds of one playback part, each held level checked."""
    for point, found in zip(job.part.points, values):
        try:
            measure.held_level(found["held"], TABLES[job.table.name], vdd,
                               characterise.DISABLE_HELD, point["where"])
        except measure.MeasureError as error:
            raise DisableError(f"{job.part.name}: {error}") from None
    return [found["delay"] for found in values]


# ---- check ----------------------------------------------------------

def _corner(cell_list, library, path):
    for corner in cell_list.corners:
        if library.endswith(f"__{corner.name}"):
            return corner
    raise DisableError(f"{path}: library {library} names none of the corners of "
                       f"{cell_list.path}")


def _tables_to_play(cell_list, found, path):
    by_name = {cell.name: cell for cell in cell_list.cells}
    for name in found:
        if name not in by_name:
            raise DisableError(f"{path}: {name} has disable tables but is not in "
                               f"{cell_list.path}")
        if by_name[name].three_state is None:
            raise DisableError(f"{path}: {name} has disable tables but {cell_list.path} does "
                               "not mark it three-state")
    for cell in cell_list.cells:
        if cell.three_state is not None and cell.name not in found:
            raise DisableError(f"{path}: no three_state_disable tables for {cell.name}")
    if not found:
        raise DisableError(f"{path}: no three_state_disable tables to play back")
    return [(by_name[name], table) for name, tables in found.items() for table in tables]


def _row(table, corner, where, slew, load, table_ps, ngspice_ps):
    error = abs(table_ps - ngspice_ps)
    share = error / abs(ngspice_ps) * 100 if ngspice_ps else float("inf")
    return {"cell": table.cell, "corner": corner.name, "table": table.name, "where": where,
            "slew_ns": slew, "load_pf": load, "table_ps": table_ps, "ngspice_ps": ngspice_ps,
            "error_ps": error, "error_pct": share,
            "status": "pass" if passes(table_ps, ngspice_ps) else "fail"}


def _list_of(library, cell_lists, path):
    """The one cell list whose library the Liberty file is a corner of."""
    owners = [cell_list for cell_list in cell_lists
              if any(library == f"{corner.library}__{corner.name}"
                     for corner in cell_list.corners)]
    if len(owners) != 1:
        names = ", ".join(str(cell_list.path) for cell_list in cell_lists)
        raise DisableError(f"{path}: library {library} is a corner of "
                           f"{len(owners)} of the cell lists {names}, expected one")
    return owners[0]


def plan(liberty_path, cell_lists, grids_path):
    """Corner, (cell, table) pairs and playback parts of one Liberty file."""
    library, found = read_tables(liberty_path)
    cell_list = _list_of(library, cell_lists, liberty_path)
    try:
        header = kit.table_header(liberty_path)
        grid_data = grids.load(cells.grid_path(cell_list, grids_path))
        models = kit.models(cell_list.kit)
    except (kit.KitError, grids.GridError) as error:
        raise DisableError(str(error)) from None
    corner = _corner(cell_list, library, liberty_path)

    pairs = _tables_to_play(cell_list, found, liberty_path)
    plays = []
    for cell, table in pairs:
        try:
            _, settle = grids.cell_grid(grid_data, corner.name, cell)
        except grids.GridError as error:
            raise DisableError(str(error)) from None
        plays += playback_jobs(cell, corner, header, models, table, settle)
    return corner, pairs, plays


def compare(corner, pairs, plays, outputs, log=print):
    """Rows and misses of one Liberty file from its finished playback."""
    slowest = {}
    for job, result in zip(plays, outputs):
        delays = measured(job, result.values, corner.vdd)
        log(f"  {job.part.name}: {len(delays)} points "
            f"({'cache' if result.cached else 'ngspice'})")
        key = (job.table.cell, job.table.related, job.table.name)
        store = slowest.setdefault(key, [None] * len(delays))
        slowest[key] = [delay if known is None else max(known, delay)
                        for known, delay in zip(store, delays)]

    rows, misses = [], []
    for _, table in pairs:
        delays = slowest[(table.cell, table.related, table.name)]
        group = []
        for (where, slew, load), delay in zip(spots(table), delays):
            written = grids.bilinear(table.slews, table.loads, table.values, slew, load) * 1e3
            row = _row(table, corner, where, slew, load, written, delay / 1e-12)
            group.append(row)
            if row["status"] == "fail":
                misses.append(f"{table.cell} {table.name} from {table.related} at {where} "
                              f"(slew {slew:g} ns, load {load:g} pF): table "
                              f"{row['table_ps']:.2f} ps, ngspice {row['ngspice_ps']:.2f} ps, "
                              f"error {row['error_ps']:.2f} ps ({row['error_pct']:.2f} %)")
        worst_ps = max(group, key=lambda row: row["error_ps"])
        worst_pct = max(group, key=lambda row: row["error_pct"])
        failed = sum(row["status"] == "fail" for row in group)
        log(f"{table.cell} {table.name} from {table.related}: worst error "
            f"{worst_ps['error_ps']:.3f} ps at {worst_ps['where']}, "
            f"{worst_pct['error_pct']:.3f} % at {worst_pct['where']}, "
            f"{failed} of {len(group)} points fail")
        rows += group
    return rows, misses


def run(liberty_paths, cells_paths, grids_path, build, jobs, log=print):
    """Play back every disable table of each Liberty file (one path or a
    list), each with the cell list (one path or a list) whose library it
    is; rows of the CSV."""
    if isinstance(liberty_paths, (str, Path)):
        liberty_paths = [liberty_paths]
    if isinstance(cells_paths, (str, Path)):
        cells_paths = [cells_paths]
    output = Path(build) / CSV_PATH
    playback.start(output)

    try:
        cell_lists = [cells.read(path) for path in cells_paths]
    except cells.CellListError as error:
        raise DisableError(str(error)) from None
    planned = [plan(path, cell_lists, grids_path) for path in liberty_paths]
    plays = [job for _, _, file_plays in planned for job in file_plays]
    outputs = iter(playback.run_parts([job.part for job in plays], build, jobs, DisableError,
                                      log, f"disable playback of {len(planned)} libraries"))

    rows, misses = [], []
    for corner, pairs, file_plays in planned:
        found, missed = compare(corner, pairs, file_plays,
                                [next(outputs) for _ in file_plays], log)
        rows += found
        misses += missed

    playback.finish(output, COLUMNS, rows, misses, DisableError,
                    "disable table misses 5 % or 2 ps", log)
    return rows
