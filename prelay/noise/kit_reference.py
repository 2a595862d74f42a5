# ------------------------------------------------------------------
# kit_reference.py  kit CCS noise transfer curves against own sweeps
# ------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from prelay import cells, kit, measure, spice
from prelay.noise import margins
from prelay.cells import Corner


class KitNoiseError(Exception):
    pass


# ---- cells and corners -------------------------------------------

CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__clkinv_4", "sky130_fd_sc_hd__nand2_2")
CORNERS = (Corner("ff_n40C_1v95", "ff", 1.95, -40, "calibration"),
           Corner("ss_n40C_1v60", "ss", 1.60, -40, "calibration"))
TEMPLATE = "ccsn_dc"
LEVEL_NAMES = (("vil", "V_IL"), ("vih", "V_IH"), ("vm", "VM"))

# The tables hold a residue of up to about 5e-7 mA at the rails in place of
# zero, so a crossing can land a microvolt or so outside 0..vdd. A crossing
# within this distance of a rail is taken at the rail.
RAIL_TOLERANCE = 1e-4    # V
GRID_TOLERANCE = 1e-9    # V, an index point taken as 0 or vdd


@dataclass(frozen=True)
class Table:
    """dc_current of a first stage, rows over the input voltage."""
    inputs: np.ndarray
    outputs: np.ndarray
    currents: np.ndarray


@dataclass(frozen=True)
class Row:
    corner: str
    cell: str
    pin: str
    kit: margins.Levels
    sweep: margins.Levels

    def difference(self, name):
        """Own sweep less kit contour (V)."""
        return getattr(self.sweep, name) - getattr(self.kit, name)


def plain(value):
    return str(value).strip().strip('"')


# ---- kit tables --------------------------------------------------

def orientation(header_text, where):
    """True when the ccsn_dc template puts the output voltage on index_1.

    The template names the axes. The kit's libraries give variable_1
    input_voltage and variable_2 output_voltage, so index_1 (the rows of
    values) is the input voltage and index_2 the output voltage."""
    try:
        header = parse_liberty(header_text)
    except Exception as error:
        raise KitNoiseError(f"{where}: cannot parse the library header: {error}") from None
    found = [group for group in header.get_groups("lu_table_template")
             if group.args and plain(group.args[0]) == TEMPLATE]
    if len(found) != 1:
        raise KitNoiseError(f"{where}: {len(found)} lu_table_template ({TEMPLATE}) groups")
    axes = (plain(found[0].get("variable_1")), plain(found[0].get("variable_2")))
    if axes == ("input_voltage", "output_voltage"):
        return False
    if axes == ("output_voltage", "input_voltage"):
        return True
    raise KitNoiseError(f"{where}: template {TEMPLATE} has variables {axes[0]} and "
                        f"{axes[1]}, not input_voltage and output_voltage")


def numbers(text, where):
    try:
        found = np.array([float(item) for item in plain(text).split(",")])
    except ValueError:
        raise KitNoiseError(f"{where}: cannot read {plain(text)!r} as numbers") from None
    if not np.all(np.isfinite(found)):
        raise KitNoiseError(f"{where}: {plain(text)!r} holds a value that is not finite")
    return found


def dc_table(group, transposed, where):
    attributes = {}
    for name in ("index_1", "index_2", "values"):
        value = group.get(name)
        if not value:
            raise KitNoiseError(f"{where}: dc_current has no {name}")
        attributes[name] = value
    first = numbers(attributes["index_1"][0], f"{where}: index_1")
    second = numbers(attributes["index_2"][0], f"{where}: index_2")
    for name, index in (("index_1", first), ("index_2", second)):
        if len(index) < 2 or np.any(np.diff(index) <= 0):
            raise KitNoiseError(f"{where}: {name} does not rise over two points or more")

    rows = attributes["values"]
    if len(rows) != len(first):
        raise KitNoiseError(f"{where}: {len(rows)} values rows for {len(first)} index_1 points")
    currents = []
    for index, row in enumerate(rows, 1):
        found = numbers(row, f"{where}: values row {index}")
        if len(found) != len(second):
            raise KitNoiseError(f"{where}: values row {index} has {len(found)} entries for "
                                f"{len(second)} index_2 points")
        currents.append(found)
    currents = np.array(currents)

    if transposed:
        return Table(second, first, currents.T)
    return Table(first, second, currents)


def read_tables(text, cell, output, transposed, where):
    """dc_current table of the first stage of each related pin of a cell's
    output, from the cell's Liberty text."""
    try:
        library = parse_liberty("library (x) {\n" + text + "\n}\n")
    except Exception as error:
        raise KitNoiseError(f"{where}: cannot parse cell {cell}: {error}") from None
    groups = [group for group in library.get_groups("cell") if plain(group.args[0]) == cell]
    if len(groups) != 1:
        raise KitNoiseError(f"{where}: {len(groups)} cell groups of {cell}")
    pins = [pin for pin in groups[0].get_groups("pin") if plain(pin.args[0]) == output]
    if len(pins) != 1:
        raise KitNoiseError(f"{where}: {cell} has {len(pins)} pins {output}")

    tables = {}
    for timing in pins[0].get_groups("timing"):
        related = plain(timing.get("related_pin"))
        label = f"{where}: {cell} pin {related}"
        stages = timing.get_groups("ccsn_first_stage")
        if len(stages) != 1:
            raise KitNoiseError(f"{label}: {len(stages)} ccsn_first_stage groups in the "
                                f"timing group of {output}")
        found = [group for group in stages[0].get_groups("dc_current")
                 if group.args and plain(group.args[0]) == TEMPLATE]
        if len(found) != 1:
            raise KitNoiseError(f"{label}: {len(found)} dc_current ({TEMPLATE}) groups")
        if related in tables:
            raise KitNoiseError(f"{label}: a second first stage table")
        tables[related] = dc_table(found[0], transposed, label)
    if not tables:
        raise KitNoiseError(f"{where}: pin {output} of {cell} has no timing groups")
    return tables


# ---- contour -----------------------------------------------------

def crossings(outputs, currents):
    """Output voltages where a column of currents changes sign."""
    positive = currents > 0
    found = []
    for k in range(len(outputs) - 1):
        if positive[k] != positive[k + 1]:
            share = currents[k] / (currents[k] - currents[k + 1])
            found.append(outputs[k] + share * (outputs[k + 1] - outputs[k]))
    return found


def between_rails(table, vdd):
    return (table.inputs >= -GRID_TOLERANCE) & (table.inputs <= vdd + GRID_TOLERANCE)


def contour(table, vdd, where):
    """Zero-current output voltage at each input point from 0 to vdd."""
    inside = between_rails(table, vdd)
    inputs = table.inputs[inside]
    if (len(inputs) < 3 or abs(inputs[0]) > GRID_TOLERANCE
            or abs(inputs[-1] - vdd) > GRID_TOLERANCE):
        raise KitNoiseError(f"{where}: the input index has no points at 0 V and {vdd:g} V "
                            "with one between")

    vout = []
    for vin, column in zip(inputs, table.currents[inside]):
        found = [value for value in crossings(table.outputs, column)
                 if -RAIL_TOLERANCE <= value <= vdd + RAIL_TOLERANCE]
        if len(found) != 1:
            raise KitNoiseError(f"{where}: {len(found)} zero crossings of the dc current "
                                f"between 0 and {vdd:g} V at input {vin:.4f} V")
        vout.append(min(max(found[0], 0.0), vdd))
    return inputs, np.array(vout)


def kit_levels(table, vdd, where):
    vin, vout = contour(table, vdd, where)
    try:
        return margins.levels(vin, vout, vdd, where)
    except margins.NoiseError as error:
        raise KitNoiseError(str(error)) from None


def input_steps(table, vdd):
    """Steps of the input index between 0 and vdd (V)."""
    return np.diff(table.inputs[between_rails(table, vdd)])


# ---- sweeps ------------------------------------------------------

def kit_cells(cell_list):
    found = {cell.name: cell for cell in cell_list.cells}
    missing = [name for name in CELLS if name not in found]
    if missing:
        raise KitNoiseError(f"{cell_list.path} has no cell {', '.join(missing)}")
    plain_netlist = kit.spice(cell_list.kit)
    for name in CELLS:
        if not found[name].kit_cell or Path(found[name].netlist) != plain_netlist:
            raise KitNoiseError(f"{cell_list.path}: {name} is not the kit's plain netlist "
                                f"{plain_netlist.name}")
    return [found[name] for name in CELLS]


def corner_deck(chosen, models, corner):
    """One session sweeping every input of the chosen cells."""
    stages = []
    try:
        for cell in chosen:
            stages += margins.stages_of(cell, cell.name.split("__")[-1])
    except margins.NoiseError as error:
        raise KitNoiseError(str(error)) from None
    netlists = sorted({str(cell.netlist) for cell in chosen})
    deck = margins.sweep_deck(f"vtc kit {corner.name}", "vtc.sp.j2", stages, netlists, models,
                              corner, margins.STEP, margins.RELTOL, margins.SWEEP_MEASURES)
    return stages, deck


def sweep_levels(stages, deck, output, corner):
    """Levels of each stage of a finished session, by the stage's (cell, pin)."""
    found = {}
    try:
        swept = margins.curves(output.text, deck, output.values)
        for stage, (vin, vout) in zip(stages, swept):
            where = f"{stage.cell} pin {stage.pin} at {corner.name}, own sweep"
            found[stage.cell, stage.pin] = margins.levels(vin, vout, corner.vdd, where)
    except margins.NoiseError as error:
        raise KitNoiseError(str(error)) from None
    return found


# ---- report ------------------------------------------------------

def step_text(steps):
    low, high = min(steps) * 1e3, max(steps) * 1e3
    if high - low < 1e-6:
        return f"{low:.1f} mV"
    return f"{low:.1f} to {high:.1f} mV"


def report_lines(runs, rows):
    lines = ["# Kit noise transfer curves against the project's sweeps", "",
             "Generated by `make report` (prelay noise-kit). It must not be edited.", "",
             "The kit's CCS noise libraries describe the first stage of a cell by its dc "
             "output current against the input and output voltages (`ccsn_first_stage`, "
             f"table `dc_current` on template `{TEMPLATE}`). The output voltage where that "
             "current is zero, at each input point from 0 V to vdd, forms the stage's dc "
             "transfer curve. Its V_IL, V_IH and switching point VM (vout = vin) are "
             "compared here with those of the project's ngspice sweep of the same cells "
             "at the same corners. Both curves are judged by one rule, the unity-gain "
             "points nearest the switching point.", "",
             "## 1 Run", "",
             "Each corner reads one kit library and runs one ngspice session that sweeps "
             "every input of the cells below. The deck is named by the first 16 hex digits "
             "of its SHA-256 cache key.", "",
             "| Corner | Process | vdd (V) | Temp (C) | Kit library | Sweep deck |",
             "|--------|---------|--------:|---------:|-------------|------------|"]
    for corner, library, key, _ in runs:
        lines.append(f"| {corner.name} | {corner.process} | {corner.vdd:.2f} | "
                     f"{corner.temp:g} | {library} | {key[:16]} |")
    lines += ["", f"The cells are {', '.join(CELLS[:-1])} and {CELLS[-1]}, each input pin "
              "with the other inputs tied so that the output follows it.", ""]

    steps = " and ".join(f"{step_text(steps)} at {corner.vdd:.2f} V"
                         for corner, _, _, steps in runs)
    reltol = f"{margins.RELTOL:g}".replace("e-0", "e-")
    lines += ["## 2 Transfer curve levels", "",
              f"The kit's input index steps {steps} between the rails, and its contour is "
              "interpolated linearly along the output axis. The slope of the contour is a "
              "central difference over two index steps, so the kit's V_IL and V_IH are "
              "coarser than its VM. The kit's figures come from "
              "extracted netlists, while the project's sweep runs the kit's plain netlist. "
              f"The sweep uses a {margins.STEP * 1e3:g} mV step and reltol={reltol}. Each "
              "difference is the own sweep less the kit contour. The comparison is "
              "reported and never gated.", ""]
    heading = ["Cell", "Pin"]
    for _, label in LEVEL_NAMES:
        heading += [f"{label} kit (V)", f"{label} own (V)", f"d{label} (mV)"]
    rule = ["------", "-----"] + ["-----:"] * (len(heading) - 2)
    for corner, *_ in runs:
        lines += [f"The levels at {corner.name} are given below.", "",
                  "| " + " | ".join(heading) + " |", "|" + "|".join(rule) + "|"]
        for row in rows:
            if row.corner != corner.name:
                continue
            entries = [row.cell, row.pin]
            for name, _ in LEVEL_NAMES:
                entries += [f"{getattr(row.kit, name):.3f}", f"{getattr(row.sweep, name):.3f}",
                           f"{row.difference(name) * 1e3:+.1f}"]
            lines.append("| " + " | ".join(entries) + " |")
        lines.append("")
    return lines


# ---- entry -------------------------------------------------------

def run(cell_list_path, build, jobs, output, log=print):
    """Kit contour levels against own sweeps at each corner, into a report."""
    try:
        cell_list = cells.read(cell_list_path)
        chosen = kit_cells(cell_list)
        models = kit.models(cell_list.kit)
        libraries = [kit.liberty(cell_list.kit, f"{corner.name}_ccsnoise")
                     for corner in CORNERS]
        planned = [corner_deck(chosen, models, corner) for corner in CORNERS]
    except (cells.CellListError, kit.KitError, spice.RunError, OSError) as error:
        raise KitNoiseError(str(error)) from None

    kit_found, steps = {}, {}
    for corner, path in zip(CORNERS, libraries):
        try:
            transposed = orientation(kit.header_text(path), path.name)
            for cell in chosen:
                tables = read_tables(kit.cell_text(path, cell.name), cell.name, cell.output,
                                     transposed, path.name)
                if set(tables) != set(cell.inputs):
                    raise KitNoiseError(f"{path.name}: {cell.name} has first stage tables of "
                                        f"pins {sorted(tables)}, its inputs are {cell.inputs}")
                for pin in cell.inputs:
                    where = f"{cell.name} pin {pin} at {corner.name}, kit contour"
                    kit_found[corner.name, cell.name, pin] = kit_levels(tables[pin],
                                                                        corner.vdd, where)
                    steps.setdefault(corner.name, []).extend(input_steps(tables[pin],
                                                                         corner.vdd))
        except (kit.KitError, OSError) as error:
            raise KitNoiseError(str(error)) from None

    log(f"kit noise: {len(planned)} sweep sessions, "
        f"{sum(len(deck.points) for _, deck in planned)} sweeps")
    try:
        engine = spice.Engine(Path(build), jobs, log)
        keys = [engine.key(deck) for _, deck in planned]
        outputs = engine.run_all([deck for _, deck in planned])
    except (spice.RunError, measure.MeasureError) as error:
        raise KitNoiseError(str(error)) from None

    rows = []
    for corner, (stages, deck), finished in zip(CORNERS, planned, outputs):
        swept = sweep_levels(stages, deck, finished, corner)
        for cell in chosen:
            for pin in cell.inputs:
                rows.append(Row(corner.name, cell.name, pin,
                                kit_found[corner.name, cell.name, pin], swept[cell.name, pin]))

    runs = [(corner, path.name, key, steps[corner.name])
            for corner, path, key in zip(CORNERS, libraries, keys)]
    target = Path(output)
    try:
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text("\n".join(report_lines(runs, rows)))
    except OSError as error:
        raise KitNoiseError(f"cannot write {target}: {error}") from None
    return rows
