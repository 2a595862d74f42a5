# ------------------------------------------------------------------
# kit_reference.py  kit CCS noise transfer curves against own sweeps
# ------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from prelay import cells, grids, kit, measure, spice
from prelay.noise import glitch, margins, propagation
from prelay.cells import Corner


class KitNoiseError(Exception):
    pass


# ---- cells and corners -------------------------------------------

CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__clkinv_4", "sky130_fd_sc_hd__nand2_2")
CORNERS = (Corner("ff_n40C_1v95", "ff", 1.95, -40, "calibration"),
           Corner("ss_n40C_1v60", "ss", 1.60, -40, "calibration"))
TEMPLATE = "ccsn_dc"
LEVEL_NAMES = (("vil", "V_IL"), ("vih", "V_IH"), ("vm", "VM"))

# Propagated noise waveforms: one vector a glitch, index_1 to index_3 one
# value each, index_4 the times of the waveform's samples.
NOISE_TEMPLATE = "ccsn_pnlh"
NOISE_AXES = ("input_noise_height", "input_noise_width", "total_output_net_capacitance",
              "time")
PROPAGATED = (("high", "propagated_noise_high"), ("low", "propagated_noise_low"))

# Settling time of each cell from its timing grid at the calibration corner
# of the same process, because the grids hold no ss_n40C_1v60. A run too
# short for its pulse fails, because its half-peak width does not close.
SETTLE_CORNERS = {"ff_n40C_1v95": "ff_n40C_1v95", "ss_n40C_1v60": "ss_100C_1v60"}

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


@dataclass(frozen=True)
class KitGlitch:
    """One propagated noise waveform of the kit: the input glitch, in the
    library's units, and the output's extreme (V)."""
    height: float
    width: float
    load: float
    extreme: float


@dataclass(frozen=True)
class PeakRow:
    corner: str
    cell: str
    pin: str
    level: str
    glitch: KitGlitch
    kit: float        # V, the kit waveform's peak from the quiet rail
    own: propagation.Propagated

    def difference(self):
        """Own peak less the kit's (V)."""
        return self.own.peak - self.kit


def plain(value):
    return str(value).strip().strip('"')


# ---- kit tables --------------------------------------------------

def orientation(header_text, where):
    """True when the ccsn_dc template puts the output voltage on index_1.

    The template names the axes. The kit's libraries give variable_1
    input_voltage and variable_2 output_voltage, so index_1 (the rows of
    values) is the input voltage and index_2 the output voltage."""
    axes = template_axes(header_text, TEMPLATE, 2, where)
    if axes == ("input_voltage", "output_voltage"):
        return False
    if axes == ("output_voltage", "input_voltage"):
        return True
    raise KitNoiseError(f"{where}: template {TEMPLATE} has variables {axes[0]} and "
                        f"{axes[1]}, not input_voltage and output_voltage")


def template_axes(header_text, name, count, where):
    """variable_1 to variable_count of one lu_table_template."""
    try:
        header = parse_liberty(header_text)
    except Exception as error:
        raise KitNoiseError(f"{where}: cannot parse the library header: {error}") from None
    found = [group for group in header.get_groups("lu_table_template")
             if group.args and plain(group.args[0]) == name]
    if len(found) != 1:
        raise KitNoiseError(f"{where}: {len(found)} lu_table_template ({name}) groups")
    return tuple(plain(found[0].get(f"variable_{index}")) for index in range(1, count + 1))


def check_noise_template(header_text, where):
    axes = template_axes(header_text, NOISE_TEMPLATE, 4, where)
    if axes != NOISE_AXES:
        raise KitNoiseError(f"{where}: template {NOISE_TEMPLATE} has variables "
                            f"{', '.join(axes)}, not {', '.join(NOISE_AXES)}")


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


def first_stages(text, cell, output, where):
    """ccsn_first_stage group of each related pin of a cell's output."""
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

    stages = {}
    for timing in pins[0].get_groups("timing"):
        related = plain(timing.get("related_pin"))
        found = timing.get_groups("ccsn_first_stage")
        if len(found) != 1:
            raise KitNoiseError(f"{where}: {cell} pin {related}: {len(found)} "
                                f"ccsn_first_stage groups in the timing group of {output}")
        if related in stages:
            raise KitNoiseError(f"{where}: {cell} pin {related}: a second first stage")
        stages[related] = found[0]
    if not stages:
        raise KitNoiseError(f"{where}: pin {output} of {cell} has no timing groups")
    return stages


def read_tables(stages, cell, transposed, where):
    """dc_current table of each first stage (first_stages) of a cell."""
    tables = {}
    for related, stage in stages.items():
        label = f"{where}: {cell} pin {related}"
        found = [group for group in stage.get_groups("dc_current")
                 if group.args and plain(group.args[0]) == TEMPLATE]
        if len(found) != 1:
            raise KitNoiseError(f"{label}: {len(found)} dc_current ({TEMPLATE}) groups")
        tables[related] = dc_table(found[0], transposed, label)
    return tables


def noise_vector(group, level, where):
    """KitGlitch of one ccsn_pnlh vector; the extreme is the least value of
    an output resting high and the greatest of one resting low."""
    found = {}
    for name in ("index_1", "index_2", "index_3", "index_4", "values"):
        value = group.get(name)
        if not value or len(value) != 1:
            raise KitNoiseError(f"{where}: the vector has no single {name}")
        found[name] = numbers(value[0], f"{where}: {name}")
    for name in ("index_1", "index_2", "index_3"):
        if len(found[name]) != 1:
            raise KitNoiseError(f"{where}: {name} holds {len(found[name])} values, not one")
    times, values = found["index_4"], found["values"]
    if len(times) < 2 or np.any(np.diff(times) <= 0):
        raise KitNoiseError(f"{where}: index_4 does not rise over two points or more")
    if len(values) != len(times):
        raise KitNoiseError(f"{where}: {len(values)} values for {len(times)} index_4 points")
    extreme = values.min() if level == "high" else values.max()
    return KitGlitch(float(found["index_1"][0]), float(found["index_2"][0]),
                     float(found["index_3"][0]), float(extreme))


def read_propagated(stages, cell, where):
    """{related pin: {level: [KitGlitch]}} of the first stages of a cell."""
    found = {}
    for related, stage in stages.items():
        found[related] = {}
        for level, name in PROPAGATED:
            label = f"{where}: {cell} pin {related} {name}"
            groups = stage.get_groups(name)
            if len(groups) != 1:
                raise KitNoiseError(f"{label}: {len(groups)} groups")
            vectors = [vector for vector in groups[0].get_groups("vector")
                       if vector.args and plain(vector.args[0]) == NOISE_TEMPLATE]
            if not vectors:
                raise KitNoiseError(f"{label}: no vector ({NOISE_TEMPLATE})")
            found[related][level] = [noise_vector(vector, level, f"{label} vector {index}")
                                     for index, vector in enumerate(vectors, 1)]
    return found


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


# ---- propagated peaks ---------------------------------------------

def kit_peak(item, level, vdd):
    """The kit waveform's peak from its quiet rail toward the other (V)."""
    return vdd - item.extreme if level == "high" else item.extreme


def output_arc(cell, pin, level):
    """The glitch arc whose output rests at level (high or low)."""
    found = []
    for rest in glitch.LEVELS:
        for arc in glitch.arcs(cell, pin, rest):
            if arc.quiet() == (level == "high"):
                found.append(arc)
    if len(found) != 1:
        raise KitNoiseError(f"{cell.name} pin {pin}: {len(found)} glitch arcs leave the "
                            f"output {level}, not one")
    return found[0]


def peak_parts(chosen, kit_glitches, corner, models, settles, scale):
    """A glitch part with printed waveforms for each cell, pin and output
    level, a point for each kit glitch, as (part, arc, level, glitches,
    searches)."""
    planned = []
    for cell in chosen:
        for pin in cell.inputs:
            for level, _ in PROPAGATED:
                arc = output_arc(cell, pin, level)
                items = kit_glitches[cell.name][pin][level]
                searches = [glitch.Search(item.width, item.load, item.height, steps=0)
                            for item in items]
                try:
                    part = glitch.part(arc, corner, models, settles[cell.name], scale,
                                       searches, f" kit {level}", wave=True)
                except glitch.GlitchError as error:
                    raise KitNoiseError(str(error)) from None
                planned.append((part, arc, level, items, searches))
    return planned


def peak_rows(corner, planned, sessions, outputs):
    """PeakRow of every kit glitch, measured from the printed waveforms."""
    waveforms = {}
    for session, output in zip(sessions, outputs):
        try:
            found = propagation.waves(output.text, session.deck.text.splitlines()[0],
                                      len(session.deck.points))
        except propagation.PropagationError as error:
            raise KitNoiseError(f"{session.deck.name}: {error}") from None
        for place, wave, values in zip(session.places, found, output.values):
            waveforms[place] = (wave, values)

    rows = []
    for index, (_, arc, level, items, searches) in enumerate(planned):
        quiet = arc.quiet() * corner.vdd
        toward = -1.0 if arc.quiet() else 1.0
        for point, (item, search) in enumerate(zip(items, searches)):
            (times, volts), values = waveforms[index, point]
            where = (f"{arc.cell.name} pin {arc.related} {level} at {corner.name}, width "
                     f"{item.width:g} load {item.load:g} height {item.height:g}")
            try:
                glitch.found(arc, search, values, corner.vdd, where)
                own = propagation.measure(times, volts, quiet, toward, where)
            except (glitch.GlitchError, propagation.PropagationError) as error:
                raise KitNoiseError(str(error)) from None
            rows.append(PeakRow(corner.name, arc.cell.name, arc.related, level, item,
                                kit_peak(item, level, corner.vdd), own))
    return rows


# ---- report ------------------------------------------------------

def step_text(steps):
    low, high = min(steps) * 1e3, max(steps) * 1e3
    if high - low < 1e-6:
        return f"{low:.1f} mV"
    return f"{low:.1f} to {high:.1f} mV"


def report_lines(runs, rows):
    lines = ["# Kit noise transfer curves and propagated peaks against the project's runs", "",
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


def peak_lines(rows):
    lines = ["## 3 Propagated noise peaks", "",
             "The same first stage groups hold `propagated_noise_high` and "
             "`propagated_noise_low` (template `ccsn_pnlh`): for each of seven input "
             "glitches, given by height, width and load, the samples of the first stage's "
             "output around its extreme. The kit's file does not state the shape of its "
             "input glitch. The project's run applies a triangle that leaves the input's "
             f"rail at {glitch.T0 * 1e9:g} ns, reaches its apex one width later and is back "
             "one width after that, so the kit's width is taken as the width at half "
             "height and its height from the rail (toward vdd from an input at 0 V, toward "
             "0 V from one at vdd). The other inputs are held where the output follows the "
             "glitched one. Each run lasts the glitch plus the cell's settling time at the "
             "load from its timing grid at "
             + " and ".join(sorted(set(SETTLE_CORNERS.values())))
             + " (the calibration corners of the same processes), and a run whose output "
             "does not return to half its peak fails. The project's peak is the output's "
             "greatest deviation from its quiet rail toward the other rail in the printed "
             "waveform; the kit's is vdd less the least sample of a `propagated_noise_high` "
             "waveform and the greatest sample of a `propagated_noise_low` one. The "
             "difference is the own peak less the kit's, and the width is the own output "
             "pulse's width at half its peak. The kit's figures come from extracted "
             "netlists, the project's from the kit's plain netlist. The comparison is "
             "reported and never gated.", ""]
    heading = ("| Cell | Pin | Output | Height (V) | Width (ns) | Load (pF) | Kit peak (mV) "
               "| Own peak (mV) | Difference (mV) | Own width (ns) |")
    rule = "|------|-----|--------|" + "-----:|" * 7
    for corner in CORNERS:
        chosen = [row for row in rows if row.corner == corner.name]
        if not chosen:
            continue
        signed = np.array([row.difference() for row in chosen]) * 1e3
        differences = np.abs(signed)
        lines += [f"The peaks at {corner.name} are given below. Over its {len(chosen)} "
                  f"glitches the difference has a median size of "
                  f"{np.median(differences):.1f} mV and a largest of "
                  f"{differences.max():.1f} mV, and the own peak lies above the kit's at "
                  f"{int(np.sum(signed > 0))} of them.", "", heading, rule]
        for row in chosen:
            lines.append(f"| {row.cell} | {row.pin} | {row.level} | {row.glitch.height:.4f} | "
                         f"{row.glitch.width:.4f} | {row.glitch.load:.5f} | "
                         f"{row.kit * 1e3:.1f} | {row.own.peak * 1e3:.1f} | "
                         f"{row.difference() * 1e3:+.1f} | {row.own.width * 1e9:.4f} |")
        lines.append("")
    return lines


# ---- entry -------------------------------------------------------

def run(cell_list_path, build, jobs, output, log=print):
    """Kit contour levels against own sweeps at each corner, into a report."""
    try:
        cell_list = cells.read(cell_list_path)
        chosen = kit_cells(cell_list)
        models = kit.models(cell_list.kit)
        scale = kit.kit_header(cell_list.kit).scale
        grid_data = grids.load(cells.grid_path(cell_list))
        settles = {corner.name: {cell.name: grids.cell_grid(grid_data,
                                                            SETTLE_CORNERS[corner.name],
                                                            cell)[1]
                                 for cell in chosen}
                   for corner in CORNERS}
        libraries = [kit.liberty(cell_list.kit, f"{corner.name}_ccsnoise")
                     for corner in CORNERS]
        planned = [corner_deck(chosen, models, corner) for corner in CORNERS]
    except (cells.CellListError, kit.KitError, grids.GridError, spice.RunError,
            OSError) as error:
        raise KitNoiseError(str(error)) from None

    kit_found, steps, peaks = {}, {}, []
    for corner, path in zip(CORNERS, libraries):
        try:
            header_text = kit.header_text(path)
            transposed = orientation(header_text, path.name)
            check_noise_template(header_text, path.name)
            kit_glitches = {}
            for cell in chosen:
                stages = first_stages(kit.cell_text(path, cell.name), cell.name, cell.output,
                                      path.name)
                tables = read_tables(stages, cell.name, transposed, path.name)
                kit_glitches[cell.name] = read_propagated(stages, cell.name, path.name)
                for found in (tables, kit_glitches[cell.name]):
                    if set(found) != set(cell.inputs):
                        raise KitNoiseError(f"{path.name}: {cell.name} has first stages of "
                                            f"pins {sorted(found)}, its inputs are "
                                            f"{cell.inputs}")
                for pin in cell.inputs:
                    where = f"{cell.name} pin {pin} at {corner.name}, kit contour"
                    kit_found[corner.name, cell.name, pin] = kit_levels(tables[pin],
                                                                        corner.vdd, where)
                    steps.setdefault(corner.name, []).extend(input_steps(tables[pin],
                                                                         corner.vdd))
            peaks.append(peak_parts(chosen, kit_glitches, corner, models,
                                    settles[corner.name], scale))
        except (kit.KitError, OSError) as error:
            raise KitNoiseError(str(error)) from None

    try:
        engine = spice.Engine(Path(build), jobs, log)
        peak_sessions = [spice.sessions([part for part, *_ in found], engine.jobs)
                         for found in peaks]
        points = sum(len(item[3]) for found in peaks for item in found)
        log(f"kit noise: {len(planned)} sweep sessions, "
            f"{sum(len(deck.points) for _, deck in planned)} sweeps; "
            f"{sum(map(len, peak_sessions))} glitch sessions, {points} kit glitches")
        keys = [engine.key(deck) for _, deck in planned]
        everything = engine.run_all([deck for _, deck in planned]
                                    + [session.deck for found in peak_sessions
                                       for session in found])
    except (spice.RunError, measure.MeasureError) as error:
        raise KitNoiseError(str(error)) from None
    outputs, rest = everything[:len(planned)], everything[len(planned):]
    peak_found = []
    for corner, found, sessions_ in zip(CORNERS, peaks, peak_sessions):
        peak_found += peak_rows(corner, found, sessions_, rest[:len(sessions_)])
        rest = rest[len(sessions_):]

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
        target.write_text("\n".join(report_lines(runs, rows) + peak_lines(peak_found)))
    except OSError as error:
        raise KitNoiseError(f"cannot write {target}: {error}") from None
    return rows
