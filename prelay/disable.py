# ------------------------------------------------------------------
# disable.py  three-state tables against direct ngspice
# ------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

from prelay import cells, characterise, grids, kit, liberty, logic, measure, playback, report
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

# driven arcs into a three-state output: table to (figure, output edge)
DRIVEN = {"cell_rise": ("delay", "rise"), "cell_fall": ("delay", "fall"),
          "rise_transition": ("swing", "rise"), "fall_transition": ("swing", "fall")}
DRIVEN_TYPES = ("combinational", "three_state_enable")
DRIVEN_MEASURES = ("delay", "swing", "vend", *measure.GUARD)
DRIVEN_COLUMNS = ("cell", "corner", "related", "type", "table", "where", "slew_ns", "load_pf",
                  "table_ps", "ngspice_ps", "error_ps", "error_pct", "status")
DRIVEN_CSV_PATH = Path("check") / "three_state.csv"
RAIL_SHARE = 0.01        # driven output within this share of vdd of its rail at the end


@dataclass
class Table:
    cell: str
    output: str
    related: str
    name: str
    slews: list
    loads: list
    values: list
    own: float = 0.0     # the output's written capacitance within the load index
    type: str = "three_state_disable"


@dataclass
class Playback:
    part: Part
    table: Table


def passes(table_ps, ngspice_ps):
    error = abs(table_ps - ngspice_ps)
    return error <= LIMIT_PCT / 100 * abs(ngspice_ps) or error <= LIMIT_PS


# ---- Liberty --------------------------------------------------------

def _table(group, cell_group, output, related, name, kind, where):
    edge = TABLES[name] if kind == "three_state_disable" else DRIVEN[name][1]
    try:
        slews, loads, values = liberty.read_table(group, where)
        own = liberty.own_capacitance(cell_group, edge, where)
    except liberty.LibertyError as error:
        raise DisableError(str(error)) from None
    return Table(liberty.text(cell_group.args[0]), output, related, name, slews, loads, values,
                 own, kind)


def read_tables(path):
    """Library name and, for every cell with a three-state output, its
    disable tables and the delay and transition tables of its driven arcs."""
    try:
        library = liberty.parse_file(path)
    except liberty.LibertyError as error:
        raise DisableError(str(error)) from None

    found = {}
    for cell in library.get_groups("cell"):
        name = liberty.text(cell.args[0])
        for pin in cell.get_groups("pin"):
            if pin["three_state"] is None:
                continue
            output = liberty.text(pin.args[0])
            for timing in pin.get_groups("timing"):
                kind = liberty.text(timing["timing_type"])
                if kind not in ("three_state_disable", *DRIVEN_TYPES):
                    continue
                related = liberty.text(timing["related_pin"])
                for table in TABLES if kind == "three_state_disable" else DRIVEN:
                    where = f"{path}: {name} {output} {kind} {table} from {related}"
                    groups = timing.get_groups(table)
                    if len(groups) != 1:
                        raise DisableError(f"{where}: {len(groups)} tables, expected one")
                    found.setdefault(name, []).append(
                        _table(groups[0], cell, output, related, table, kind, where))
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
            capacitance = (load - table.own) * scale["capacitance"]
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


def driven_jobs(cell, corner, header, models, table, settle):
    """One part of a driven table's spots into the load capacitor that its
    index holds beside the output's own written capacitance."""
    arcs = [arc for arc in characterise.cell_arcs(cell)
            if arc.related == table.related and arc.type == table.type]
    if len(arcs) != 1 or table.output != cell.output:
        raise DisableError(f"{cell.name}: {table.type} arc {table.related} to {table.output} "
                           "is not in the cell list")
    scale = header.scale
    vdd = corner.vdd
    edge = DRIVEN[table.name][1]
    in_edge, sides = characterise.arc_states(cell, arcs[0], edge)
    if len(sides) != 1:
        raise DisableError(f"{cell.name} {table.name} from {table.related}: {len(sides)} side "
                           "states; the playback takes an arc of one")

    places = spots(table)
    points = [{"where": where, "slew_ns": slew, "load_pf": load}
              for where, slew, load in places]
    columns = {name: [] for name in ("ramps", "loads", "steps", "stops", "ends")}
    for _, slew, load in places:
        ramp = slew * scale["time"] / characterise._ramp_share(header, in_edge)
        settle_time = characterise.window(settle, load - table.own) * scale["time"]
        step, stop, _ = characterise.delay_window(ramp, settle_time)
        for name, value in (("ramps", ramp), ("loads", (load - table.own) * scale["capacitance"]),
                            ("steps", step), ("stops", stop), ("ends", stop - step / 2)):
            columns[name].append(number(value))
    first, second = ("lower", "upper") if edge == "rise" else ("upper", "lower")
    fixed = {**characterise.edge_levels(cell, table.related, sides[0], in_edge, vdd),
             "related": table.related,
             "input_levels": number(header.level("input_threshold", in_edge, vdd)),
             "input_edges": in_edge, "output_edges": edge,
             "output_levels": number(header.level("output_threshold", edge, vdd)),
             "first_levels": number(header.level(f"slew_{first}_threshold", edge, vdd)),
             "second_levels": number(header.level(f"slew_{second}_threshold", edge, vdd))}
    released = table.type == "three_state_enable"
    if released:
        fixed["initials"] = number(0 if edge == "rise" else vdd)
    columns.update(characterise.repeat(fixed, len(points)))
    values = dict(characterise.circuit(cell, corner, models),
                  options=characterise.transient_options(cell), t0=number(characterise.T0),
                  released=released)
    name = (f"{cell.name} {table.related} {in_edge} to {cell.output} {table.type} {table.name} "
            f"{logic.state_name(sides[0])} {corner.name}")
    return [Playback(Part(name, "three_state_check.sp.j2", values, corner, points, columns,
                          DRIVEN_MEASURES), table)]


def driven_measured(job, values, vdd, derate):
    """Delays or transitions in seconds of one driven part, each output
    checked to end at its rail."""
    figure, edge = DRIVEN[job.table.name]
    level = vdd if edge == "rise" else 0.0
    found = []
    for point, result in zip(job.part.points, values):
        if abs(result["vend"] - level) > RAIL_SHARE * vdd:
            raise DisableError(f"{job.part.name} at {point['where']}: the output ends at "
                               f"{result['vend']:.4f} V, not within {RAIL_SHARE:.0%} of "
                               f"{level:g} V")
        found.append(result[figure] * (derate if figure == "swing" else 1.0))
    return found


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
            raise DisableError(f"{path}: {name} has three-state tables but is not in "
                               f"{cell_list.path}")
        if by_name[name].three_state is None:
            raise DisableError(f"{path}: {name} has three-state tables but {cell_list.path} "
                               "does not mark it three-state")
    for cell in cell_list.cells:
        if cell.three_state is None:
            continue
        kinds = {table.type for table in found.get(cell.name, [])}
        for kind in ("three_state_disable", *DRIVEN_TYPES):
            if kind not in kinds:
                raise DisableError(f"{path}: no {kind} tables for {cell.name}")
    if not found:
        raise DisableError(f"{path}: no three-state tables to play back")
    return [(by_name[name], table) for name, tables in found.items() for table in tables]


def _row(table, corner, where, slew, load, table_ps, ngspice_ps):
    error = abs(table_ps - ngspice_ps)
    share = error / abs(ngspice_ps) * 100 if ngspice_ps else float("inf")
    row = {"cell": table.cell, "corner": corner.name, "table": table.name, "where": where,
           "slew_ns": slew, "load_pf": load, "table_ps": table_ps, "ngspice_ps": ngspice_ps,
           "error_ps": error, "error_pct": share,
           "status": "pass" if passes(table_ps, ngspice_ps) else "fail"}
    if table.type != "three_state_disable":
        row.update(related=table.related, type=table.type)
    return row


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
        if table.type == "three_state_disable":
            plays += playback_jobs(cell, corner, header, models, table, settle)
        else:
            plays += driven_jobs(cell, corner, header, models, table, settle)
    return corner, header, pairs, plays


def compare(corner, header, pairs, plays, outputs, log=print):
    """Rows and misses of one Liberty file from its finished playback."""
    slowest = {}
    for job, result in zip(plays, outputs):
        if job.table.type == "three_state_disable":
            delays = measured(job, result.values, corner.vdd)
        else:
            delays = driven_measured(job, result.values, corner.vdd, header.derate)
        log(f"  {job.part.name}: {len(delays)} points "
            f"({'cache' if result.cached else 'ngspice'})")
        key = (job.table.cell, job.table.related, job.table.type, job.table.name)
        store = slowest.setdefault(key, [None] * len(delays))
        slowest[key] = [delay if known is None else max(known, delay)
                        for known, delay in zip(store, delays)]

    rows, misses = [], []
    for _, table in pairs:
        delays = slowest[(table.cell, table.related, table.type, table.name)]
        group = []
        for (where, slew, load), delay in zip(spots(table), delays):
            written = grids.bilinear(table.slews, table.loads, table.values, slew, load) * 1e3
            row = _row(table, corner, where, slew, load, written, delay / 1e-12)
            group.append(row)
            if row["status"] == "fail":
                misses.append(f"{table.cell} {table.type} {table.name} from {table.related} "
                              f"at {where} "
                              f"(slew {slew:g} ns, load {load:g} pF): table "
                              f"{row['table_ps']:.2f} ps, ngspice {row['ngspice_ps']:.2f} ps, "
                              f"error {row['error_ps']:.2f} ps ({row['error_pct']:.2f} %)")
        worst_ps = max(group, key=lambda row: row["error_ps"])
        worst_pct = max(group, key=lambda row: row["error_pct"])
        failed = sum(row["status"] == "fail" for row in group)
        log(f"{table.cell} {table.type} {table.name} from {table.related}: worst error "
            f"{worst_ps['error_ps']:.3f} ps at {worst_ps['where']}, "
            f"{worst_pct['error_pct']:.3f} % at {worst_pct['where']}, "
            f"{failed} of {len(group)} points fail")
        rows += group
    return rows, misses


def run(liberty_paths, cells_paths, grids_path, build, jobs, log=print):
    """Play back every three-state table of each Liberty file (one path or a
    list), each with the cell list (one path or a list) whose library it
    is; rows of the disable CSV and of the driven CSV."""
    if isinstance(liberty_paths, (str, Path)):
        liberty_paths = [liberty_paths]
    if isinstance(cells_paths, (str, Path)):
        cells_paths = [cells_paths]
    output = Path(build) / CSV_PATH
    driven_output = Path(build) / DRIVEN_CSV_PATH
    playback.start(output, driven_output)

    try:
        cell_lists = [cells.read(path) for path in cells_paths]
    except cells.CellListError as error:
        raise DisableError(str(error)) from None
    planned = [plan(path, cell_lists, grids_path) for path in liberty_paths]
    plays = [job for *_, file_plays in planned for job in file_plays]
    outputs = iter(playback.run_parts([job.part for job in plays], build, jobs, DisableError,
                                      log, f"three-state playback of {len(planned)} libraries"))

    rows, misses = [], []
    for corner, header, pairs, file_plays in planned:
        found, missed = compare(corner, header, pairs, file_plays,
                                [next(outputs) for _ in file_plays], log)
        rows += found
        misses += missed

    disabled = [row for row in rows if "type" not in row]
    driven = [row for row in rows if "type" in row]
    report.write_rows(driven_output, DRIVEN_COLUMNS, driven)
    log(f"wrote {driven_output}")
    playback.finish(output, COLUMNS, disabled, misses, DisableError,
                    "three-state table misses 5 % or 2 ps", log)
    return rows
