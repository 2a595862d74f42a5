# ------------------------------------------------------------------
# errors.py  error histograms per arc class from a sign-off run
# ------------------------------------------------------------------
import hashlib
import json
import re
from pathlib import Path

import numpy as np
import pandas as pd
from liberty.parser import parse_liberty

from prelay.report import ARC_NAME, run_lines


class ErrorsError(Exception):
    pass


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENABLE = "three-state enable"
DISABLE = "three-state disable"
CLASSES = TABLES + (ENABLE, DISABLE)
KIT_CLASSES = CLASSES[:5]
CLASS_TYPES = {"combinational": None, "three_state_enable": ENABLE}

KIT_EDGES_PCT = (0, 2, 5, 10, 15, 25, 50, 100)
SPICE_EDGES_PCT = (0, 0.5, 1, 2, 5, 10)
SPICE_EDGES_PS = (0, 0.5, 1, 2, 5, 10)

REPORT_KEYS = ("name", "version", "verdict", "inputs", "checks")
REFERENCE_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
DISABLE_COLUMNS = ("cell", "corner", "table", "where", "slew_ns", "load_pf",
                   "table_ps", "ngspice_ps")
DISABLE_TABLES = ("cell_rise", "cell_fall")
DRIVEN_COLUMNS = ("cell", "corner", "related", "type", "table", "where", "slew_ns", "load_pf",
                  "table_ps", "ngspice_ps")

ARC = re.compile(r"^(?P<related>[^-~]+)-(?P<output>[^-~]+)(~(?P<sense>neg|pos))?$")
SENSES = {"neg": "negative_unate", "pos": "positive_unate"}


# ---- files ------------------------------------------------------------

def _shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def _digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _load_report(report_json):
    path = Path(report_json)
    if not path.is_file():
        raise ErrorsError(f"{path} does not exist; run signoff first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ErrorsError(f"{path}: {error}") from None
    if not isinstance(report, dict):
        raise ErrorsError(f"{path}: not a JSON object")
    for key in REPORT_KEYS:
        if key not in report:
            raise ErrorsError(f"{path}: no {key!r} section")
    if not isinstance(report["inputs"], dict) or not report["inputs"]:
        raise ErrorsError(f"{path}: the 'inputs' section names no file")
    arcs = report["checks"].get("arcs") if isinstance(report["checks"], dict) else None
    if not isinstance(arcs, dict):
        raise ErrorsError(f"{path}: no 'arcs' check in 'checks'")
    if not isinstance(arcs.get("items"), list):
        raise ErrorsError(f"{path}: the 'arcs' check has no 'items' list")
    return path, report


def _read_csv(path, columns):
    path = Path(path)
    if not path.is_file():
        raise ErrorsError(f"{path} does not exist")
    try:
        table = pd.read_csv(path, dtype=str, keep_default_na=False)
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise ErrorsError(f"{path}: {error}") from None
    for column in columns:
        if column not in table.columns:
            raise ErrorsError(f"{path}: no column {column!r}")
    table = table[list(columns)].apply(lambda column: column.str.strip())
    for column in columns:
        if (table[column] == "").any():
            row = int((table[column] == "").idxmax()) + 2
            raise ErrorsError(f"{path}: line {row} has no {column}")
    return table


def _numbers(table, columns, path):
    for column in columns:
        values = pd.to_numeric(table[column], errors="coerce")
        if values.isna().any():
            row = int(values.isna().idxmax()) + 2
            raise ErrorsError(f"{path}: line {row} has {column} "
                              f"{table[column][values.isna().idxmax()]!r}, not a number")
        table[column] = values.astype(float)


# ---- Liberty ------------------------------------------------------------

def _text(value):
    return str(value).strip().strip('"')


def _timing_groups(path):
    try:
        library = parse_liberty(Path(path).read_text())
    except Exception as error:
        raise ErrorsError(f"cannot parse {path}: {error}") from None
    groups = []
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for output in pin.args:
                    groups.append({
                        "cell": _text(cell.args[0]),
                        "output": _text(output),
                        "related": _text(timing.get("related_pin", "")).split(),
                        "sense": _text(timing.get("timing_sense", "")),
                        "type": _text(timing.get("timing_type", "combinational")),
                    })
    return _text(library.args[0]), groups


def signed_libraries(report, report_path):
    """Timing groups per corner from the Liberty files the run signed off."""
    # The committed copies that the rebuilt check compares are inputs too, but the run
    # signed off the built files, so the copies are left out.
    rebuilt = report["checks"].get("rebuilt", {})
    committed = {item.get("name") for item in rebuilt.get("items", [])
                 if isinstance(item, dict)} if isinstance(rebuilt, dict) else set()
    names = [name for name in sorted(report["inputs"])
             if name.endswith(".lib") and name not in committed]
    if not names:
        raise ErrorsError(f"{report_path}: 'inputs' names no Liberty file that was signed off")

    libraries = {}
    for name in names:
        if not Path(name).is_file():
            raise ErrorsError(f"{name}, named in the inputs of {report_path}, does not exist")
        if _digest(name) != report["inputs"][name]:
            raise ErrorsError(f"{name} has changed since the run of {report_path}; "
                              "run signoff again")
        library, groups = _timing_groups(name)
        if "__" not in library:
            raise ErrorsError(f"{name}: library {library} does not name its corner "
                              "(LIBRARY__CORNER)")
        corner = library.rsplit("__", 1)[1]
        if corner in libraries:
            raise ErrorsError(f"{name} and {libraries[corner][0]} are both for {corner}")
        libraries[corner] = (name, groups)
    return libraries


def arc_type(libraries, corner, cell, arc, item):
    if corner not in libraries:
        raise ErrorsError(f"arcs item {item}: no signed-off Liberty is for corner {corner}")
    path, groups = libraries[corner]
    match = ARC.match(arc)
    if not match:
        raise ErrorsError(f"arcs item {item}: cannot read the arc {arc!r}")
    types = {group["type"] for group in groups
             if group["cell"] == cell and group["output"] == match["output"]
             and match["related"] in group["related"]
             and (match["sense"] is None or group["sense"] == SENSES[match["sense"]])}
    if not types:
        raise ErrorsError(f"arcs item {item}: {path} has no timing group of {cell} "
                          f"for {arc}")
    if len(types) > 1:
        raise ErrorsError(f"arcs item {item}: {path} has {', '.join(sorted(types))} "
                          f"groups of {cell} for {arc}")
    return types.pop()


# ---- errors -----------------------------------------------------------

def kit_errors(csv_path):
    table = _read_csv(csv_path, REFERENCE_COLUMNS)
    _numbers(table, ("own_ps", "kit_ps"), csv_path)
    for row in table.to_dict("records"):
        name = f"{row['cell']} {row['arc']} {row['table']} [{row['index']}]"
        if row["timing_type"] not in CLASS_TYPES or row["table"] not in TABLES:
            raise ErrorsError(f"{csv_path}: {name} is {row['timing_type']}, which belongs "
                              "to no arc class of the kit comparison")
        if row["kit_ps"] == 0:
            raise ErrorsError(f"{csv_path}: {name} has a kit value of 0, so no relative error")

    table["class"] = [CLASS_TYPES[kind] or name
                      for kind, name in zip(table["timing_type"], table["table"])]
    table["error_pct"] = (table.own_ps - table.kit_ps).abs() / table.kit_ps.abs() * 100
    table["entry"] = [f"{row['cell']} {row['arc']} {row['table']} [{row['index']}], "
                      f"{row['own_ps']:.2f} / {row['kit_ps']:.2f}"
                      for row in table.to_dict("records")]
    return table


def three_state_cells(libraries):
    """Cells with a three-state output in any signed-off library."""
    return {group["cell"] for _, groups in libraries.values() for group in groups
            if group["type"] in ("three_state_enable", "three_state_disable")}


def spice_errors(items, libraries, report_path):
    """Delay and slew errors of signoff's arcs items, less those of
    three-state cells, whose tables signoff runs with Z's own capacitance
    counted twice."""
    rows = []
    skipped = three_state_cells(libraries)
    for item in items:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str):
            raise ErrorsError(f"{report_path}: an arcs item has no name: {item!r}")
        name = item["name"]
        parts = name.split("/")
        if len(parts) < 3 or parts[2] not in ("delay", "slew"):
            continue
        match = ARC_NAME.match(name)
        if not match:
            raise ErrorsError(f"{report_path}: cannot read the arcs item name {name!r}")
        if match["cell"] in skipped:
            continue
        for key in ("table_ps", "ngspice_ps"):
            if key not in item:
                raise ErrorsError(f"{report_path}: arcs item {name} has no {key}")
        simulated = item["ngspice_ps"]
        simulated = simulated if isinstance(simulated, list) else [simulated]
        if not simulated or not all(isinstance(value, (int, float)) for value in
                                    simulated + [item["table_ps"]]):
            raise ErrorsError(f"{report_path}: arcs item {name} has a table_ps or "
                              "ngspice_ps that is not a number")

        kind = arc_type(libraries, match["corner"], match["cell"], match["arc"], name)
        if kind not in CLASS_TYPES:
            raise ErrorsError(f"{report_path}: arcs item {name} is a {kind} arc, which "
                              "belongs to no arc class of the ngspice comparison")
        table = (f"cell_{match['edge']}" if match["kind"] == "delay"
                 else f"{match['edge']}_transition")
        # The listed values have been equal so far. Should they differ, the largest is
        # taken, as report.py does.
        ngspice = max(simulated)
        if ngspice == 0:
            raise ErrorsError(f"{report_path}: arcs item {name} has ngspice_ps 0")
        error = abs(item["table_ps"] - ngspice)
        rows.append({"class": CLASS_TYPES[kind] or table, "corner": match["corner"],
                     "error_ps": error, "error_pct": error / abs(ngspice) * 100,
                     "entry": f"{name}, {item['table_ps']:.2f} / {ngspice:.2f}"})
    return pd.DataFrame(rows, columns=["class", "corner", "error_ps", "error_pct", "entry"])


def disable_errors(csv_path, libraries):
    table = _read_csv(csv_path, DISABLE_COLUMNS)
    _numbers(table, ("slew_ns", "load_pf", "table_ps", "ngspice_ps"), csv_path)
    for row in table.to_dict("records"):
        name = f"{row['cell']} {row['table']} at {row['corner']}"
        if row["table"] not in DISABLE_TABLES:
            raise ErrorsError(f"{csv_path}: {name} is not {' or '.join(DISABLE_TABLES)}")
        if row["corner"] not in libraries:
            raise ErrorsError(f"{csv_path}: {name} is at no corner of the run")
        path, groups = libraries[row["corner"]]
        if not any(group["cell"] == row["cell"] and group["type"] == "three_state_disable"
                   for group in groups):
            raise ErrorsError(f"{csv_path}: {name} has no three_state_disable arc in {path}")
        if row["ngspice_ps"] == 0:
            raise ErrorsError(f"{csv_path}: {name} has ngspice_ps 0")

    return _playback_errors(table, [DISABLE] * len(table), "{table}")[
        ["class", "error_ps", "error_pct", "entry"]]


def _playback_errors(table, classes, label):
    """Class, error and entry columns of a playback's rows; label names the
    table of a row from its columns."""
    table["class"] = classes
    table["error_ps"] = (table.table_ps - table.ngspice_ps).abs()
    table["error_pct"] = table.error_ps / table.ngspice_ps.abs() * 100
    table["entry"] = [f"{row['cell']}/{row['corner']} {label.format(**row)} {row['where']} at "
                      f"{row['slew_ns']:g} ns, {row['load_pf']:g} pF, "
                      f"{row['table_ps']:.2f} / {row['ngspice_ps']:.2f}"
                      for row in table.to_dict("records")]
    return table


def driven_errors(csv_path, libraries):
    """Errors of the project's playback of the data and enable tables of
    three-state cells."""
    table = _read_csv(csv_path, DRIVEN_COLUMNS)
    _numbers(table, ("slew_ns", "load_pf", "table_ps", "ngspice_ps"), csv_path)
    for row in table.to_dict("records"):
        name = f"{row['cell']} {row['type']} {row['table']} at {row['corner']}"
        if row["type"] not in CLASS_TYPES or row["table"] not in TABLES:
            raise ErrorsError(f"{csv_path}: {name} belongs to no arc class")
        if row["corner"] not in libraries:
            raise ErrorsError(f"{csv_path}: {name} is at no corner of the run")
        path, groups = libraries[row["corner"]]
        if not any(group["cell"] == row["cell"] and group["type"] == row["type"]
                   for group in groups):
            raise ErrorsError(f"{csv_path}: {name} has no {row['type']} arc in {path}")
        if row["ngspice_ps"] == 0:
            raise ErrorsError(f"{csv_path}: {name} has ngspice_ps 0")

    classes = [CLASS_TYPES[kind] or name for kind, name in zip(table["type"], table["table"])]
    return _playback_errors(table, classes, "{type} {table}")[
        ["class", "corner", "error_ps", "error_pct", "entry"]]


def split(errors, classes, source):
    groups = {}
    for name in classes:
        group = errors[errors["class"] == name]
        if group.empty:
            raise ErrorsError(f"{source} has no {name} entries")
        groups[name] = group
    return groups


# ---- statistics -------------------------------------------------------

def histogram(values, edges):
    """Counts per bin; a bin holds its lower edge and the last one is open."""
    places = np.searchsorted(np.asarray(edges, float), np.asarray(values, float),
                             side="right") - 1
    return np.bincount(places, minlength=len(edges)).tolist()


def labels(edges):
    return [f"{low:g}-{high:g}" for low, high in zip(edges, edges[1:])] + \
        [f"over {edges[-1]:g}"]


def summary(values, names):
    values = np.asarray(values, float)
    worst = int(np.argmax(values))
    return float(np.median(values)), float(values[worst]), list(names)[worst]


# ---- plots ------------------------------------------------------------

def _slug(name):
    return name.replace("-", "_").replace(" ", "_")


def _plot(path, title, panels, counted):
    # Imported here, because matplotlib settles its cache folder on import
    # and the command line points it into the build folder first.
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(4.5 * len(panels), 3.2))
    FigureCanvasAgg(figure)
    axes = figure.subplots(1, len(panels), squeeze=False)[0]
    for axis, (values, edges, unit) in zip(axes, panels):
        names = labels(edges)
        axis.bar(range(len(names)), histogram(values, edges), color="tab:blue")
        axis.set_xticks(range(len(names)), names, rotation=45, ha="right")
        axis.set_xlabel(f"error ({unit})")
        axis.set_ylabel(counted)
    figure.suptitle(title)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


# ---- report -----------------------------------------------------------

def _histogram_table(groups, column, edges, unit):
    lines = [f"| Error ({unit}) | " + " | ".join(groups) + " |",
             "|-----------|" + "|".join("-----:" for _ in groups) + "|"]
    counts = {name: histogram(group[column], edges) for name, group in groups.items()}
    for index, label in enumerate(labels(edges)):
        lines.append(f"| {label} | " + " | ".join(str(counts[name][index])
                                                  for name in groups) + " |")
    return lines


def write(report_json, disable_csv, three_state_csv, output_md, plots_folder):
    path, report = _load_report(report_json)
    libraries = signed_libraries(report, path)
    spice = spice_errors(report["checks"]["arcs"]["items"], libraries, path)
    spice = pd.concat([spice, driven_errors(three_state_csv, libraries)], ignore_index=True)
    if spice.empty:
        raise ErrorsError(f"{path}: the arcs check has no delay or slew items")
    corners = sorted(spice["corner"].unique())

    # Kit comparison
    references = [path.parent / "models" / f"reference.{corner}.csv" for corner in corners]
    kit = pd.concat([kit_errors(reference) for reference in references], ignore_index=True)
    kit_groups = split(kit, KIT_CLASSES, ", ".join(_shown(name) for name in references))

    # Liberty against ngspice
    spice_groups = split(spice, KIT_CLASSES, f"the arcs check of {path}")
    spice_groups.update(split(disable_errors(disable_csv, libraries), (DISABLE,),
                              _shown(disable_csv)))

    # Plots
    plots = Path(plots_folder)
    plots.mkdir(parents=True, exist_ok=True)
    for name, group in kit_groups.items():
        _plot(plots / f"errors_kit_{_slug(name)}.png", f"{name} against the kit",
              [(group.error_pct, KIT_EDGES_PCT, "%")], "entries")
    for name, group in spice_groups.items():
        _plot(plots / f"errors_ngspice_{_slug(name)}.png", f"{name} against ngspice",
              [(group.error_ps, SPICE_EDGES_PS, "ps"), (group.error_pct, SPICE_EDGES_PCT, "%")],
              "points")

    # Run
    lines = run_lines("Error histograms per arc class",
                      "The errors come from one `signoff run` of the configuration below and "
                      "from the project's playback of the three-state tables.", report)
    lines.append(f"| Corners | {', '.join(corners)} |")
    for name, digest in sorted(report["inputs"].items()):
        lines.append(f"| Input | {name} (SHA-256 {str(digest)[:16]}) |")
    for corner in corners:
        lines.append(f"| Timing types read from | {libraries[corner][0]} |")
    for reference in references:
        lines.append(f"| Kit comparison | {_shown(reference)} |")
    lines.append(f"| Disable playback | {_shown(disable_csv)} "
                 f"(SHA-256 {_digest(disable_csv)[:16]}) |")
    lines.append(f"| Three-state data and enable playback | {_shown(three_state_csv)} "
                 f"(SHA-256 {_digest(three_state_csv)[:16]}) |")

    # Classes
    lines += [
        "", "## 2 Arc classes", "",
        "Each delay and slew entry is placed in a class by the timing_type of its timing "
        "group in the Liberty that was signed off. For an arcs item of signoff, the group "
        "is found by cell, related pin and output, and by timing sense where the name "
        "carries ~neg or ~pos. The classes are listed below.", "",
        "| Class | Timing type | Tables |",
        "|-------|-------------|--------|",
    ]
    lines += [f"| {name} | combinational | {name} |" for name in TABLES]
    lines += ["| three-state enable | three_state_enable | all four |",
              "| three-state disable | three_state_disable | cell_rise, cell_fall |"]

    # Kit section
    lines += [
        "", "## 3 Error against the kit's tables", "",
        "The error of an entry is |own - kit| / |kit| against the kit's own table at that "
        "corner. In the histograms a bin holds its lower edge. The summary per class is "
        "given below.", "",
        "| Class | Entries | Median (%) | Worst (%) | Worst entry, own / kit (ps) |",
        "|-------|--------:|-----------:|----------:|------------|",
    ]
    for name, group in kit_groups.items():
        median, worst, entry = summary(group.error_pct, group.entry)
        lines.append(f"| {name} | {len(group)} | {median:.1f} | {worst:.1f} | {entry} |")
    lines += [
        "| three-state disable | not compared | | | |", "",
        "Three-state disable tables are not compared with the kit. signoff leaves "
        "three_state_disable out of reference.csv, and the project defines the disable "
        "delay differently from the kit, so the two tables do not measure the same thing.",
        "", "The entries per error bin are given below.", "",
    ]
    lines += _histogram_table(kit_groups, "error_pct", KIT_EDGES_PCT, "%")

    # ngspice section
    lines += [
        "", "## 4 Error against fresh ngspice runs", "",
        "The error of a point is |Liberty - ngspice| in ps, and that difference over "
        "|ngspice| in %. The first five classes come from the delay and slew items of "
        "signoff's arcs check (grid points, points between them and bends), except for "
        "three-state cells. Their tables are indexed by the net capacitance with the "
        "output's own written capacitance in it, which signoff's runs count a second "
        "time, so their data and enable points come from the project's playback "
        "(grid point, between points in each axis and in the last interval), as does "
        "three-state disable, which signoff does not simulate. Leakage, capacitance and "
        "energy items carry no table figures and are not counted. The summary per class "
        "is given below.", "",
        "| Class | Points | Median (ps) | Median (%) | Worst (ps) | Worst (%) |",
        "|-------|-------:|------------:|-----------:|-----------:|----------:|",
    ]
    worst_entries = []
    for name, group in spice_groups.items():
        median_ps, worst_ps, entry_ps = summary(group.error_ps, group.entry)
        median_pct, worst_pct, entry_pct = summary(group.error_pct, group.entry)
        lines.append(f"| {name} | {len(group)} | {median_ps:.2f} | {median_pct:.2f} | "
                     f"{worst_ps:.2f} | {worst_pct:.2f} |")
        worst_entries.append(f"| {name} | {entry_ps} | {entry_pct} |")
    lines += ["", "The worst points are named below, each with Liberty / ngspice in ps.", "",
              "| Class | Worst in ps | Worst in % |",
              "|-------|-------------|------------|"] + worst_entries
    lines += ["", "The points per error bin in % are given below.", ""]
    lines += _histogram_table(spice_groups, "error_pct", SPICE_EDGES_PCT, "%")
    lines += ["", "The points per error bin in ps are given below.", ""]
    lines += _histogram_table(spice_groups, "error_ps", SPICE_EDGES_PS, "ps")

    # Plots section
    lines += [
        "", "## 5 Plots", "",
        f"The same command draws each histogram as a PNG file in {_shown(plots)}/, which "
        "is not committed. The files are errors_kit_CLASS.png and "
        "errors_ngspice_CLASS.png, with the class written as in the tables and spaces "
        "and hyphens replaced by underscores.",
    ]
    Path(output_md).parent.mkdir(parents=True, exist_ok=True)
    Path(output_md).write_text("\n".join(lines) + "\n")
    return Path(output_md)
