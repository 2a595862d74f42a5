# ------------------------------------------------------------------
# power.py  energy tables against direct ammeter runs
# ------------------------------------------------------------------
import json
from dataclasses import dataclass
from pathlib import Path

from prelay import (cells, characterise, grids, kit, liberty, logic, measure, netlist, playback,
                    report)
from prelay.decks import Part, number


class PowerError(Exception):
    pass


LIMIT_PCT = 5.0
LIMIT_FJ = 2.0
TABLES = {"rise_power": "rise", "fall_power": "fall"}
MEASURES = ("dcbefore", "dcafter", "tin", "delay", "qpwr", "qpb", "vend", "energy",
            *measure.GUARD)
COLUMNS = ("library", "corner", "cell", "related", "table", "where", "slew_ns", "load_pf",
           "state", "table_fj", "direct_fj", "error_fj", "error_pct", "status")
TAIL_COLUMNS = ("library", "corner", "cell", "related", "table", "slew_ns", "load_pf", "state",
                "table_fj", "tail_fj", "settle_ms", "bound_fj", "status")
CSV_PATH = Path("check") / "power.csv"
TAIL_PATH = Path("check") / "tails.csv"
PENDING = Path("signoff") / "pending"
TAIL_KEY = "power:tail:"

# Points where the review recomputed the one-sample leakage of
# earlier libraries from raw output, and the point whose output settles
# before a slow ramp ends.
# They are played back beside the fixed points of their tables. Three of
# them lie at the load end of their tables (prelay_rpt_lvt_8 at 5.45 and
# 3.62 pF, prelay_rpt_hv_7 at 0.99 pF), and they follow it when a
# refinement moves the end.
REVIEW = (
    ("prelay", "tt_025C_1v80", "prelay_rpt_hvt_7", "A", "fall_power", 0.0531329, 0.00114205),
    ("prelay", "tt_025C_1v20", "prelay_rpt_lvt_8", "A", "fall_power", 0.654913, 5.444),
    ("prelay", "ff_n40C_1v95", "prelay_rpt_std_7", "A", "fall_power", 0.0531329, 0.001902),
    ("prelay", "ff_n40C_1v95", "prelay_rpt_lvt_8", "A", "rise_power", 0.122474, 3.617),
    ("prelay_hv", "tt_025C_3v30", "prelay_rpt_hv_7", "A", "rise_power", 0.374419, 0.9886),
    ("prelay", "tt_025C_1v80", "prelay_rpt_std_7", "A", "rise_power", 1.5, 0.0005),
)


@dataclass
class Table:
    library: str
    corner: str
    cell: str
    related: str
    name: str
    slews: list
    loads: list
    values: list
    own: float = 0.0     # the output's written capacitance within the load index


@dataclass
class Playback:
    part: Part
    table: Table
    state: str


def passes(table_fj, direct_fj):
    """Within 5 % of the direct value or within 2 fJ, whichever is larger."""
    error = abs(table_fj - direct_fj)
    return error <= max(LIMIT_PCT / 100 * abs(direct_fj), LIMIT_FJ)


def slowest(delays):
    """Side state with the largest delay, as the tables choose it: delays
    maps a state name to its delay."""
    if not delays:
        raise PowerError("no side state to choose from")
    return max(sorted(delays), key=lambda state: delays[state])


# ---- Liberty --------------------------------------------------------

def read_tables(path, corner):
    """Library name and every rise_power and fall_power table of a Liberty
    file, by cell."""
    try:
        library = liberty.parse_file(path)
    except liberty.LibertyError as error:
        raise PowerError(str(error)) from None

    name = liberty.text(library.args[0])
    found = {}
    for cell in library.get_groups("cell"):
        cell_name = liberty.text(cell.args[0])
        found.setdefault(cell_name, [])
        for pin in cell.get_groups("pin"):
            for power in pin.get_groups("internal_power"):
                related = liberty.text(power["related_pin"])
                for table in TABLES:
                    where = f"{path}: {cell_name} {table} from {related}"
                    for group in power.get_groups(table):
                        try:
                            slews, loads, values = liberty.read_table(group, where)
                            own = liberty.own_capacitance(cell, TABLES[table], where)
                        except liberty.LibertyError as error:
                            raise PowerError(str(error)) from None
                        found[cell_name].append(Table(name.split("__")[0], corner, cell_name,
                                                      related, table, slews, loads, values,
                                                      own))
    return name, found


def expected(cell):
    """(related pin, table) of every energy table a cell must have."""
    return sorted((arc.related, group) for arc in characterise.cell_arcs(cell)
                  if arc.type != "three_state_disable" for group in TABLES)


def match(cell_list, library, corner, found, path, left_out=None):
    """Tables of a library against the arcs of its cells in the list, less
    the (cell, related, table) whose energy tail missed its bound."""
    left_out = left_out or set()
    listed = {cell.name: cell for cell in cell_list.cells if cell.library == library}
    for name in found:
        if name not in listed:
            raise PowerError(f"{path}: {name} is not a {library} cell of {cell_list.path}")
    pairs = []
    for name, cell in listed.items():
        if name not in found:
            raise PowerError(f"{path}: {name} of {cell_list.path} is not in the library")
        tables = {(table.related, table.name): table for table in found[name]}
        if len(tables) != len(found[name]):
            raise PowerError(f"{path}: {name} has an energy table twice")
        wanted = [key for key in expected(cell) if (name, *key) not in left_out]
        for key in sorted(set(tables) - set(wanted)):
            reason = ("whose energy tail missed its bound" if (name, *key) in left_out
                      else "which is no arc of the cell list")
            raise PowerError(f"{path}: {name} has {key[1]} from {key[0]}, {reason}")
        for key in wanted:
            if key not in tables:
                raise PowerError(f"{path}: {name} has no {key[1]} from {key[0]}")
            pairs.append((cell, tables[key]))
    return pairs


# ---- playback points ------------------------------------------------

def spots(table):
    """(where, slew, load) of the points played back in one table: its four
    corners, the centre of its last cell, and any review point."""
    slews, loads = table.slews, table.loads
    places = [("corner", slews[0], loads[0]), ("corner", slews[0], loads[-1]),
              ("corner", slews[-1], loads[0]), ("corner", slews[-1], loads[-1]),
              ("last", grids.midpoint(slews[-2], slews[-1]),
               grids.midpoint(loads[-2], loads[-1]))]
    for library, corner, cell, related, name, slew, load in REVIEW:
        if (library, corner, cell, related, name) == (table.library, table.corner, table.cell,
                                                       table.related, table.name):
            places.append(("review", slew, load))
    return places


# ---- decks ----------------------------------------------------------

def playback_jobs(cell, corner, header, models, table, settle, places=None):
    """One part per side state of a table, a point per spot (or per place
    given as where, slew and load)."""
    scale = header.scale
    vdd = corner.vdd
    edge = TABLES[table.name]
    arc = next(arc for arc in characterise.cell_arcs(cell)
               if arc.related == table.related and arc.type != "three_state_disable")
    in_edge, sides = characterise.arc_states(cell, arc, edge)
    released = arc.type == "three_state_enable"

    places = spots(table) if places is None else places
    columns = {name: [] for name in ("ramps", "loads", "steps", "stops", "ends", "runs")}
    points = []
    for where, slew, load in places:
        ramp, step, stop, ramp_end = characterise.point_window(header, in_edge, settle,
                                                               slew, load - table.own)
        capacitance = (load - table.own) * scale["capacitance"]
        for name, value in (("ramps", ramp), ("loads", capacitance),
                            ("steps", step), ("stops", stop), ("ends", stop - step / 2),
                            ("runs", characterise.run_end(stop, step))):
            columns[name].append(number(value))
        points.append({"where": where, "slew_ns": slew, "load_pf": load, "tstop": stop,
                       "ramp_end": ramp_end})
    fixed = {"related": table.related,
             "input_levels": number(header.level("input_threshold", in_edge, vdd)),
             "input_edges": in_edge,
             "output_levels": number(header.level("output_threshold", edge, vdd)),
             "output_edges": edge, "charges": "1" if edge == "rise" else "0"}
    if released:
        fixed["initials"] = number(0 if edge == "rise" else vdd)
    values = dict(characterise.circuit(cell, corner, models),
                  options=characterise.transient_options(cell), t0=number(characterise.T0),
                  released=released)

    jobs = []
    for side in sides:
        state = logic.state_name(side)
        name = f"{cell.name} {table.related} {in_edge} {table.name} {state} {corner.name}"
        levels = characterise.edge_levels(cell, table.related, side, in_edge, vdd)
        part_columns = dict(columns, **characterise.repeat({**fixed, **levels}, len(points)))
        jobs.append(Playback(Part(name, "power_check.sp.j2", values, corner, points,
                                  part_columns, MEASURES), table, state))
    return jobs


# ---- comparison -----------------------------------------------------

def compare(table, where, slew, load, state, found, vdd, scale):
    """Row of one point: table against direct energy, and the window."""
    point = {"tstop": found["tstop"], "ramp_end": found["ramp_end"]}
    edge = TABLES[table.name]
    try:
        measure.window(point, found, edge, vdd)
    except measure.MeasureError as error:
        raise PowerError(f"{table.library} {table.corner} {table.cell} {table.name} from "
                         f"{table.related} at {where}: {error}") from None
    written = grids.bilinear(table.slews, table.loads, table.values, slew, load)
    table_fj = written * scale["energy"] / 1e-15
    direct_fj = found["energy"] / 1e-15
    error = abs(table_fj - direct_fj)
    return {"library": table.library, "corner": table.corner, "cell": table.cell,
            "related": table.related, "table": table.name, "where": where, "slew_ns": slew,
            "load_pf": load, "state": state, "table_fj": table_fj, "direct_fj": direct_fj,
            "error_fj": error,
            "error_pct": error / abs(direct_fj) * 100 if direct_fj else float("inf"),
            "status": "pass" if passes(table_fj, direct_fj) else "fail"}


def tail_key(cell, related, table):
    return f"{TAIL_KEY}{cell}/{related}/{TABLES[table]}"


def pending_tails(path=PENDING):
    """Tail rows of the pending list: key to reason."""
    path = Path(path)
    if not path.is_file():
        raise PowerError(f"pending list {path} does not exist")
    rows = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if line.startswith(TAIL_KEY):
            key, _, reason = line.partition(" ")
            if not reason.strip():
                raise PowerError(f"{path}: row {key} gives no reason")
            rows[key] = reason.strip()
    return rows


def table_tails(build, library, corner, cell):
    """Energy tail of every energy table of a cell's model: table name and
    related pin to the tail's figures, which the library build wrote."""
    path = Path(build) / "tables" / library / corner / f"{cell}.json"
    if not path.is_file():
        raise PowerError(f"tables of {cell} at {library} {corner} ({path}) do not exist")
    try:
        model = json.loads(path.read_text())
        found = {}
        for arc in model["arcs"]:
            if arc["type"] == "three_state_disable":
                continue
            for table, edge in TABLES.items():
                if "tail" not in arc[edge]:
                    raise PowerError(f"{path}: {table} from {arc['related']} has no energy "
                                     "tail")
                tail = arc[edge]["tail"]
                if tail["status"] not in ("pass", "miss"):
                    raise PowerError(f"{path}: {table} from {arc['related']} has a tail of "
                                     f"status {tail['status']!r}")
                if tail["status"] == "pass" and "energy" not in arc[edge]:
                    raise PowerError(f"{path}: {table} from {arc['related']} has no energy "
                                     "although its tail passed")
                if tail["status"] == "miss" and "energy" in arc[edge]:
                    raise PowerError(f"{path}: {table} from {arc['related']} holds energy "
                                     "although its tail missed")
                # The tail ran at the deck's load; the table's index also holds
                # a three-state output's own written capacitance.
                own = model["pins"][model["output"]][edge] if model.get("three_state") else 0.0
                found[(arc["related"], table)] = dict(tail, load=tail["load"] + own)
    except (KeyError, TypeError, ValueError) as error:
        raise PowerError(f"{path}: cannot read the energy tails: {error}") from None
    return found


def tail_audit(misses, listed, checked_cells):
    """Errors for a tail miss that the pending list does not name, and for
    a row of a checked cell under which nothing missed."""
    errors = [f"{key}: {text}, not in signoff/pending" for key, text in sorted(misses.items())
              if key not in listed]
    for key in sorted(listed):
        cell = key[len(TAIL_KEY):].split("/")[0]
        if cell in checked_cells and key not in misses:
            errors.append(f"{key}: listed in signoff/pending, but the table's energy tail "
                          "meets its bound at every corner")
    return errors


# ---- check ----------------------------------------------------------

def run(cell_lists, grids_path, build, jobs, pending=PENDING, log=print):
    """Play back the energy tables of every library and corner of the cell
    lists from build/lib; rows of the CSV."""
    output = Path(build) / CSV_PATH
    tail_output = Path(build) / TAIL_PATH
    playback.start(output, tail_output)

    listed = pending_tails(pending)

    plays, corners, checked, misses, tail_rows = [], {}, set(), {}, []
    for cell_list_path in cell_lists:
        try:
            cell_list = cells.read(cell_list_path)
            models = kit.models(cell_list.kit)
            grid_data = grids.load(cells.grid_path(cell_list, grids_path))
        except (kit.KitError, cells.CellListError, grids.GridError) as error:
            raise PowerError(str(error)) from None
        netlist.write_all(cell_list, build, log=lambda text: None)
        for corner, _ in cell_list.select():
            path = Path(build) / "lib" / f"{corner.library}__{corner.name}.lib"
            try:
                header = kit.table_header(path)
            except kit.KitError as error:
                raise PowerError(str(error)) from None
            library, found = read_tables(path, corner.name)
            if library != f"{corner.library}__{corner.name}":
                raise PowerError(f"{path}: library is named {library}")
            corners[(corner.library, corner.name)] = (corner, header)
            left_out = set()
            for cell in cell_list.cells:
                if cell.library != corner.library:
                    continue
                checked.add(cell.name)
                for (related, table), figure in table_tails(build, corner.library, corner.name,
                                                            cell.name).items():
                    tail_rows.append({
                        "library": corner.library, "corner": corner.name, "cell": cell.name,
                        "related": related, "table": table, "slew_ns": figure["slew"],
                        "load_pf": figure["load"], "state": figure["state"],
                        **{name: figure[name] for name in ("table_fj", "tail_fj", "settle_ms",
                                                           "bound_fj", "status")}})
                    if figure["status"] == "miss":
                        left_out.add((cell.name, related, table))
                        misses.setdefault(tail_key(cell.name, related, table), []).append(
                            f"{figure['tail_fj']:.3f} fJ after the window at {corner.name} "
                            f"({figure['slew']:g} ns, {figure['load']:g} pF, bound "
                            f"{figure['bound_fj']:.3f} fJ)")
            for cell, table in match(cell_list, corner.library, corner.name, found, path,
                                     left_out):
                try:
                    _, settle = grids.cell_grid(grid_data, corner.name, cell)
                except grids.GridError as error:
                    raise PowerError(str(error)) from None
                plays += playback_jobs(cell, corner, header, models, table, settle)

    played = {(job.table.library, job.table.corner, job.table.cell, job.table.related,
               job.table.name) for job in plays}
    for entry in REVIEW:
        if entry[:2] in corners and entry[:5] not in played:
            raise PowerError(f"review point {' '.join(map(str, entry))} names no table "
                             "of the libraries checked")

    # runs
    outputs = playback.run_parts([job.part for job in plays], build, jobs, PowerError, log,
                                 "energy playback")

    # slowest side state per point
    states = {}
    for job, result in zip(plays, outputs):
        values = result.values
        key = id(job.table)
        store = states.setdefault(key, (job.table, []))[1]
        if not store:
            store.extend({} for _ in values)
        for slot, point, found in zip(store, job.part.points, values):
            slot[job.state] = dict(found, tstop=point["tstop"], ramp_end=point["ramp_end"])

    # comparison
    rows, failures = [], []
    for table, store in states.values():
        corner, header = corners[(table.library, table.corner)]
        group = []
        for (where, slew, load), slot in zip(spots(table), store):
            state = slowest({name: found["delay"] for name, found in slot.items()})
            row = compare(table, where, slew, load, state, slot[state], corner.vdd,
                          header.scale)
            group.append(row)
            if row["status"] == "fail":
                failures.append(f"{table.library} {table.corner} {table.cell} {table.name} from "
                                f"{table.related} at {where} (slew {slew:g} ns, load {load:g} "
                                f"pF): table {row['table_fj']:.3f} fJ, direct "
                                f"{row['direct_fj']:.3f} fJ, error {row['error_fj']:.3f} fJ "
                                f"({row['error_pct']:.2f} %)")
        worst = max(group, key=lambda row: row["error_fj"])
        failed = sum(row["status"] == "fail" for row in group)
        log(f"{table.library} {table.corner} {table.cell} {table.name} from {table.related}: "
            f"worst {worst['error_fj']:.3f} fJ ({worst['error_pct']:.2f} %) at "
            f"{worst['where']}, {failed} of {len(group)} points fail")
        rows += group

    report.write_rows(tail_output, TAIL_COLUMNS, tail_rows)
    log(f"wrote {tail_output}: {len(tail_rows)} energy tails, "
        f"{sum(row['status'] == 'miss' for row in tail_rows)} over their bound")

    errors = [f"energy misses 5 % or 2 fJ: {text}" for text in failures]
    errors += [f"energy tail: {text}" for text in
               tail_audit({key: "; ".join(texts) for key, texts in misses.items()},
                          listed, checked)]
    for key in sorted(misses):
        if key in listed:
            log(f"listed tail miss {key}: {'; '.join(misses[key])}")
    playback.finish(output, COLUMNS, rows, errors, PowerError, "energy playback failed", log)
    return rows
