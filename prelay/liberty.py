# ------------------------------------------------------------------
# liberty.py  Liberty writer and per-cell merge
# ------------------------------------------------------------------
import re
from pathlib import Path

import jinja2
from liberty.parser import parse_liberty

from prelay import kit

TEMPLATES = Path(__file__).resolve().parent / "templates"
TIMING_TABLES = (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "transition"),
                 ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "transition"))
POWER_TABLES = (("rise_power", "rise"), ("fall_power", "fall"))
INDENT = " " * 20


class LibertyError(Exception):
    pass


def fmt(value):
    value = float(value)
    if value != 0 and abs(value) < 1e-4:
        return f"{value:.6e}"
    return f"{value:.10f}"


def placeholder(count):
    return ", ".join(str(index + 1) for index in range(count))


def table(data, figure, first="slews"):
    rows = data[figure]
    lines = [f'{INDENT}index_1 ("{", ".join(fmt(x) for x in data[first])}");',
             f'{INDENT}index_2 ("{", ".join(fmt(x) for x in data["loads"])}");']
    quoted = ['"' + ", ".join(fmt(x) for x in row) + '"' for row in rows]
    separator = ", \\\n" + INDENT + "        "
    lines.append(f"{INDENT}values ({separator.join(quoted)});")
    return "\n".join(lines)


def table3(data):
    """Lines of a three-axis table: a row of values over index_3 for each
    index_1 and index_2 in turn, index_2 running fastest."""
    lines = [f'{INDENT}index_1 ("{", ".join(fmt(x) for x in data["widths"])}");',
             f'{INDENT}index_2 ("{", ".join(fmt(x) for x in data["heights"])}");',
             f'{INDENT}index_3 ("{", ".join(fmt(x) for x in data["loads"])}");']
    quoted = ['"' + ", ".join(fmt(x) for x in row) + '"'
              for plane in data["values"] for row in plane]
    separator = ", \\\n" + INDENT + "        "
    lines.append(f"{INDENT}values ({separator.join(quoted)});")
    return "\n".join(lines)


_environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                  undefined=jinja2.StrictUndefined,
                                  keep_trailing_newline=True)


def limits(model):
    """max_transition per input and max_capacitance at the ends of the axes."""
    transition = {}
    capacitance = 0.0
    for arc in model["arcs"]:
        for edge in ("rise", "fall"):
            transition[arc["related"]] = max(transition.get(arc["related"], 0.0),
                                             arc[edge]["slews"][-1])
            capacitance = max(capacitance, arc[edge]["loads"][-1])
    return transition, capacitance


def net_indexed(model):
    """A three-state model whose tables are indexed by the net capacitance
    that OpenSTA forms, the output pin's own written capacitance beside
    the deck's load capacitor; other models as they are."""
    if not model.get("three_state"):
        return model
    own = model["pins"][model["output"]]
    arcs = []
    for arc in model["arcs"]:
        arc = dict(arc)
        for edge in ("rise", "fall"):
            arc[edge] = dict(arc[edge], loads=[load + own[edge] for load in arc[edge]["loads"]])
        arcs.append(arc)
    return dict(model, arcs=arcs)


def own_capacitance(cell_group, edge, where):
    """Written capacitance (library units) of a cell's three-state output
    for an output edge, by which its tables' load index exceeds the deck's
    load capacitor; 0 for a cell without one."""
    for pin in cell_group.get_groups("pin"):
        if pin["three_state"] is None:
            continue
        try:
            return float(pin[f"{edge}_capacitance"])
        except (TypeError, ValueError):
            raise LibertyError(f"{where}: three-state pin {text(pin.args[0])} has no readable "
                               f"{edge}_capacitance") from None
    return 0.0


def render(library, description, header, corner, models, generator, voltages=None):
    """Library text of the models. voltages holds the input_voltage and
    output_voltage groups of the library, which the models' pins name."""
    shapes = sorted({(len(arc[edge]["slews"]), len(arc[edge]["loads"]))
                     for model in models for arc in model["arcs"] for edge in ("rise", "fall")})
    noise_shapes = sorted({(len(data["widths"]), len(data["loads"]))
                           for model in models for arc in model["arcs"]
                           for data in arc.get("noise", {}).values()})
    propagation_shapes = sorted({(len(data["widths"]), len(data["heights"]), len(data["loads"]))
                                 for model in models for arc in model["arcs"]
                                 for data in arc.get("propagation", {}).values()})
    models = [net_indexed(model) for model in models]
    cells = []
    for model in models:
        transition, capacitance = limits(model)
        cells.append(dict(model, max_transition=transition, max_capacitance=capacitance))
    return _environment.get_template("library.lib.j2").render(
        library=library, description=description, header=header, corner=corner,
        thresholds=kit.THRESHOLDS, shapes=shapes, noise_shapes=noise_shapes,
        propagation_shapes=propagation_shapes, cells=cells,
        generator=generator,
        voltages=voltages or ([], []),
        fmt=fmt, placeholder=placeholder, table=table, table3=table3,
        timing_tables=TIMING_TABLES, power_tables=POWER_TABLES)


# ---- merge ----------------------------------------------------------

CELL_START = re.compile(r"^    cell \(", re.M)
TEMPLATE = re.compile(r"^    (lu_table_template|power_lut_template|noise_lut_template"
                      r"|propagation_lut_template) "
                      r"\(\"([^\"]+)\"\) \{\n"
                      r"(?:        .*\n)*?    \}\n", re.M)


def _split(path):
    text = Path(path).read_text()
    start = CELL_START.search(text)
    end = text.rstrip().rfind("}")
    if start is None or end < start.start():
        raise LibertyError(f"{path}: no cell group found")
    header = text[:start.start()]
    templates = {match.group(2): match.group(0) for match in TEMPLATE.finditer(header)}
    return TEMPLATE.sub("", header), templates, text[start.start():end]


def _pending_keys(pending):
    """(line number, key, key split at colons) of each row of a pending list."""
    try:
        text = Path(pending).read_text()
    except OSError as error:
        raise LibertyError(f"pending list {pending}: {error.strerror}") from None
    for number, line in enumerate(text.splitlines(), 1):
        key = line.split()[0] if line.strip() and not line.startswith("#") else ""
        yield number, key, key.split(":")


def left_out(pending, config, corner):
    """Cells that signoff/pending leaves out of one corner of a library:
    rows CONFIG:liberty:CELL/CORNER/present, each named once."""
    cells = []
    for number, key, parts in _pending_keys(pending):
        if len(parts) != 3 or parts[0] != config or parts[1] != "liberty":
            continue
        item = parts[2].split("/")
        if len(item) == 2 and item[1] == "present":
            if item[0] == corner:
                raise LibertyError(f"{pending}:{number}: {corner} is left out whole; "
                                   f"drop its lib from the configuration instead of merging it")
            continue
        if len(item) != 3 or item[2] != "present" or not item[0] or not item[1]:
            raise LibertyError(f"{pending}:{number}: liberty row {key} is not "
                               f"{config}:liberty:CELL/CORNER/present")
        if item[1] == corner:
            if item[0] in cells:
                raise LibertyError(f"{pending}:{number}: {item[0]} at {corner} listed twice")
            cells.append(item[0])
    return cells


NOISE_GROUPS = {"immunity": ("noise_immunity_high", "noise_immunity_low"),
                "propagation": ("propagated_noise_height_high", "propagated_noise_height_low",
                                "propagated_noise_width_high", "propagated_noise_width_low")}


def left_out_tables(pending, corner, kind="immunity", scope="noise"):
    """Noise tables of a kind (immunity or propagation) that signoff/pending
    leaves out of one corner: rows SCOPE:KIND:CELL/CORNER/GROUP, as (cell,
    group). The scope is noise for the libraries of CI and the configuration
    (library, library_hv) for those of make library."""
    found = []
    for number, key, parts in _pending_keys(pending):
        if len(parts) != 3 or parts[:2] != [scope, kind]:
            continue
        item = parts[2].split("/")
        if len(item) != 3 or not item[0] or item[2] not in NOISE_GROUPS[kind]:
            raise LibertyError(f"{pending}:{number}: noise row {key} is not "
                               f"{scope}:{kind}:CELL/CORNER/GROUP")
        if item[1] == corner:
            if (item[0], item[2]) in found:
                raise LibertyError(f"{pending}:{number}: {item[0]} {item[2]} at {corner} "
                                   "listed twice")
            found.append((item[0], item[2]))
    return found


def strip_group(body, cell, group):
    """A cell body without one table group of the given name."""
    start = re.search(rf'^    cell \("{re.escape(cell)}"\) \{{\n', body, re.M)
    if start is None:
        raise LibertyError(f"no cell {cell} to leave {group} out of")
    end = re.compile(r"^    \}\n", re.M).search(body, start.end())
    inside = body[start.end():end.start()] if end else body[start.end():]
    pattern = re.compile(rf'^ {{16}}{group} \("[^"]+"\) \{{\n(?: {{17,}}.*\n)*? {{16}}\}}\n', re.M)
    found = pattern.findall(inside)
    if len(found) != 1:
        raise LibertyError(f"{cell}: {len(found)} {group} groups to leave out, expected one")
    return body[:start.end()] + pattern.sub("", inside) + body[start.end() + len(inside):]


def merge_paths(folder, without=()):
    """Per-cell files of a folder, less those of the cells named in
    without, each of which must have a file there."""
    paths = sorted(Path(folder).glob("*.lib"))
    names = {path.stem for path in paths}
    unknown = [name for name in without if name not in names]
    if unknown:
        raise LibertyError(f"{folder}: no file of {', '.join(unknown)} to leave out")
    return [path for path in paths if path.stem not in set(without)]


def merge(paths, output, drop=()):
    """One library from per-cell files, less the (cell, group) tables in drop."""
    paths = sorted(Path(path) for path in paths)
    if not paths:
        raise LibertyError("no per-cell Liberty files to merge")
    base, templates, bodies = None, {}, []
    for path in paths:
        header, found, body = _split(path)
        if base is None:
            base = header
        elif header != base:
            raise LibertyError(f"{path}: header differs from {paths[0]}")
        for name, text in found.items():
            if templates.setdefault(name, text) != text:
                raise LibertyError(f"{path}: template {name} differs from an earlier file")
        for cell, group in drop:
            if path.stem == cell:
                body = strip_group(body, cell, group)
        bodies.append(body.rstrip("\n") + "\n")
    insert = base.rstrip("\n") + "\n" + "".join(templates[name] for name in sorted(templates))
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(insert + "\n" + "\n".join(bodies) + "}\n")


# ---- reading --------------------------------------------------------

def parse_file(path):
    """Library group of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file {path} does not exist")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise LibertyError(f"cannot parse {path}: {error}") from None


def text(value):
    return str(value).strip().strip('"')


def _axis(group, name, where):
    try:
        axis = [float(value) for value in group.get_array(name)[0]]
    except Exception as error:
        raise LibertyError(f"{where}: cannot read {name}: {error}") from None
    if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
        raise LibertyError(f"{where}: {name} must rise strictly")
    return axis


def read_table(group, where):
    """Slew axis, load axis and values of a two-axis table group."""
    slews = _axis(group, "index_1", where)
    loads = _axis(group, "index_2", where)
    try:
        values = [[float(value) for value in row] for row in group.get_array("values")]
    except Exception as error:
        raise LibertyError(f"{where}: cannot read values: {error}") from None
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise LibertyError(f"{where}: values are not {len(slews)} by {len(loads)}")
    return slews, loads, values


PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
UNIT = re.compile(r"^\s*([0-9.]+)\s*([fpnumk]?)(s|v|f)\s*$", re.I)


def units(library, where):
    """Seconds, volts and farads of a parsed library's time_unit,
    voltage_unit and capacitive_load_unit."""
    found = {}
    for name, key, symbol in (("time_unit", "time", "s"), ("voltage_unit", "voltage", "v")):
        match = UNIT.match(text(library[name] or ""))
        if not match or match.group(3).lower() != symbol:
            raise LibertyError(f"{where}: {name} {library[name]!r} is not a {symbol} unit")
        found[key] = float(match.group(1)) * PREFIXES[match.group(2).lower()]
    try:
        scale, unit = library["capacitive_load_unit"]
        match = UNIT.match(f"{float(scale):g}{text(unit)}")
    except (TypeError, ValueError):
        match = None
    if not match or match.group(3).lower() != "f":
        raise LibertyError(f"{where}: capacitive_load_unit "
                           f"{library['capacitive_load_unit']!r} is not a farad unit")
    found["capacitance"] = float(match.group(1)) * PREFIXES[match.group(2).lower()]
    return found


def timing_tables(path, names, reader):
    """Library name, its units (units()) and, for every group of the given
    names in the timing groups of a Liberty file, (cell, output, related
    pin, group name, the axes and values that reader gives); a timing group
    that holds a name twice is an error."""
    library = parse_file(path)
    name = text(library.args[0])
    found = []
    for cell in library.get_groups("cell"):
        cell_name = text(cell.args[0])
        for pin in cell.get_groups("pin"):
            output = text(pin.args[0])
            for timing in pin.get_groups("timing"):
                related = text(timing["related_pin"])
                for group_name in names:
                    groups = timing.get_groups(group_name)
                    if len(groups) > 1:
                        raise LibertyError(f"{path}: {cell_name} {output} from {related}: "
                                           f"{len(groups)} {group_name} tables")
                    for group in groups:
                        where = f"{path}: {cell_name} {group_name} from {related}"
                        found.append((cell_name, output, related, group_name,
                                      reader(group, where)))
    return name, units(library, path), found


def read_table3(group, where):
    """The three axes and the values [i][j][k] of a three-axis table group,
    whose rows run over index_3 for each index_1 and index_2, index_2 fastest."""
    axes = [_axis(group, f"index_{n}", where) for n in (1, 2, 3)]
    try:
        rows = [[float(value) for value in row] for row in group.get_array("values")]
    except Exception as error:
        raise LibertyError(f"{where}: cannot read values: {error}") from None
    first, second, third = (len(axis) for axis in axes)
    if len(rows) != first * second or any(len(row) != third for row in rows):
        raise LibertyError(f"{where}: values are not {first} by {second} rows of {third}")
    values = [rows[i * second:(i + 1) * second] for i in range(first)]
    return (*axes, values)
