# ------------------------------------------------------------------
# crosstalk.py  victim peaks on coupled lines against noise margins
# ------------------------------------------------------------------
import hashlib
from dataclasses import dataclass
from pathlib import Path

from prelay import cells, decks, grids, kit, measure, netlist, spice, wire
from prelay.noise import margins
from prelay.characterise import transient_options, window
from prelay.decks import number


class CrosstalkError(Exception):
    pass


# ---- method constants -----------------------------------------------

LENGTHS = (1.0, 2.0, 5.0, 10.0)      # mm
SECTIONS = 50            # sections of each line, whatever its length
T0 = 0.1e-9              # aggressor ramp start
RAMP = 0.1e-9            # aggressor driver's input ramp, 0 to 100 %
RUN_STEPS = 4000         # largest time step is the run over this
HELD_SHARE = 0.01        # victim within this share of vdd of its rail at the ramp start
SWUNG_SHARE = 0.05       # aggressor within this share of vdda of its new rail at the end
RELEASED_LENGTH = 1.0    # mm
RELEASED_LIMIT = 0.05    # released victim against the charge-sharing figure

# The charge-sharing figure of the released victim is typed from the
# paper's section 3 (0.624 and 1.56 pF/mm), not read from the wire file,
# so that a slip of the unit reader fails the check.
RELEASED_SHARE = 0.624 / (0.624 + 1.56)

MEASURES = ("vstart", "vext", "aswung", *measure.GUARD)


@dataclass(frozen=True)
class Case:
    name: str
    victim_driver: str
    receiver: str
    aggressor: str
    victim_corner: str
    aggressor_corner: str
    expected: str


# The cases of the plan's crosstalk section: the paper's line at one
# supply, a 1.8 V aggressor beside a victim driven and received at 1.2 V
# by hvt cells, the same victim with its driver released (the figure that
# the plan's flag rests on), and the fast corner with lvt receivers. A
# case without a victim driver runs released.
CASES = (
    Case("paper line at 1.8 V", "prelay_rpt_std_7", "prelay_rpt_std_7", "prelay_rpt_std_7",
         "tt_025C_1v80", "tt_025C_1v80", "no flag"),
    Case("1.8 V aggressor, 1.2 V hvt victim", "prelay_rpt_hvt_7", "prelay_rpt_hvt_7",
         "prelay_rpt_std_7", "tt_025C_1v20", "tt_025C_1v80", "flag"),
    Case("1.8 V aggressor, 1.2 V hvt victim released", "", "prelay_rpt_hvt_7",
         "prelay_rpt_std_7", "tt_025C_1v20", "tt_025C_1v80", "flag"),
    Case("ff_n40C_1v95, lvt receivers", "prelay_rpt_lvt_8", "prelay_rpt_lvt_8",
         "prelay_rpt_std_7", "ff_n40C_1v95", "ff_n40C_1v95", "flag possible"),
)
RELEASED = Case("released victim", "", "prelay_rpt_std_7", "prelay_rpt_std_7",
                "tt_025C_1v80", "tt_025C_1v80", "")


# ---- flags ----------------------------------------------------------

def flagged(peak, margin):
    """A receiver is flagged when the victim peak exceeds its margin."""
    return peak > margin


def worst(rows):
    """The row whose peak stands highest against its margin."""
    if not rows:
        raise CrosstalkError("no rows to pick the worst peak from")
    return max(rows, key=lambda row: row["peak"] / row["margin"])


def receiver_margin(table, receiver, corner, state):
    """NM_L of the receiver's flavour at the corner for a victim held low,
    NM_H for one held high."""
    try:
        return margins.margin(table, receiver.design.flavour.name, corner, state)
    except margins.NoiseError as error:
        raise CrosstalkError(f"receiver {receiver.name}: {error}") from None


# ---- decks ----------------------------------------------------------

def _ports(cell, inputs, output, supply, well):
    nodes = {"VGND": "vgnd", "VNB": "vnb", "VPB": well, "VPWR": supply, cell.output: output}
    return [inputs[port] if port in inputs else nodes[port] for port in cell.ports] + \
        [cell.name]


def _cell(cell_list, name):
    found = [cell for cell in cell_list.cells if cell.name == name]
    if not found:
        raise CrosstalkError(f"{cell_list.path} has no cell {name}")
    cell = found[0]
    if len(cell.inputs) != 1:
        raise CrosstalkError(f"{name}: a line driver or receiver must have one input")
    return cell


def _corner(cell_list, name, library):
    found = [corner for corner in cell_list.corners
             if corner.name == name and corner.library == library]
    if not found:
        raise CrosstalkError(f"{cell_list.path} has no corner {name} of {library}")
    return found[0]


def input_level(cell, output_level):
    """Input level (0 or 1) at which the cell's output sits at output_level."""
    for level in (0, 1):
        if cell.function({cell.inputs[0]: level}) == output_level:
            return level
    raise CrosstalkError(f"{cell.name}: output never reaches {output_level}")


def case_deck(case, cell_list, line, models, grid_data, states=margins.LEVELS,
              lengths=LENGTHS):
    """One session of a case: each length and victim state a point."""
    released = not case.victim_driver
    receiver = _cell(cell_list, case.receiver)
    aggressor = _cell(cell_list, case.aggressor)
    victim_corner = _corner(cell_list, case.victim_corner, receiver.library)
    aggressor_corner = _corner(cell_list, case.aggressor_corner, aggressor.library)
    if (victim_corner.process, victim_corner.temp) != (aggressor_corner.process,
                                                       aggressor_corner.temp):
        raise CrosstalkError(f"{case.name}: the victim and aggressor corners differ in "
                             "process or temperature")
    if line.c_coupling is None or line.c_self is None:
        raise CrosstalkError(f"{line.path}: the crosstalk ladder needs c_coupling and c_self")

    used = [receiver, aggressor]
    victim_ports = None
    if not released:
        driver = _cell(cell_list, case.victim_driver)
        used.append(driver)
        victim_ports = _ports(driver, {driver.inputs[0]: "vin"}, "v0", "vpwr", "vpb")
    _, settle = grids.cell_grid(grid_data, aggressor_corner.name, aggressor)

    points, columns = [], {name: [] for name in (
        "vdds", "temps", "vddas", "levels", "astarts", "aends", "rsections", "lsections",
        "cselfs", "ccouples", "extremes", "ends", "stops", "steps")}
    for length in lengths:
        share = length / SECTIONS
        load_pf = (line.c_self + line.c_coupling) * length * 1e12
        end = T0 + RAMP + window(settle, load_pf) * 1e-9
        for state in states:
            rail = 0 if state == "low" else 1
            pushed = 1 - rail
            level = rail if released else input_level(driver, rail)
            start = input_level(aggressor, rail)
            finish = input_level(aggressor, pushed)
            points.append({"case": case.name, "length_mm": length, "state": state})
            values = {"vdds": victim_corner.vdd, "temps": victim_corner.temp,
                      "vddas": aggressor_corner.vdd, "levels": level * victim_corner.vdd,
                      "astarts": start * aggressor_corner.vdd,
                      "aends": finish * aggressor_corner.vdd,
                      "rsections": line.r * share, "lsections": (line.l or 0.0) * share,
                      "cselfs": line.c_self * share, "ccouples": line.c_coupling * share,
                      "ends": end, "stops": end * 1.02, "steps": end * 1.02 / RUN_STEPS}
            for name, value in values.items():
                columns[name].append(number(value))
            columns["extremes"].append("max" if state == "low" else "min")

    circuit = {"models": str(models), "process": victim_corner.process,
               "netlists": sorted({str(cell.netlist) for cell in used}),
               "options": transient_options(aggressor), "released": released,
               "victim_driver": victim_ports,
               "victim_receiver": _ports(receiver, {receiver.inputs[0]: f"v{SECTIONS}"},
                                         "vout", "vpwr", "vpb"),
               "aggressor_driver": _ports(aggressor, {aggressor.inputs[0]: "ain"}, "a0",
                                          "vpwra", "vpba"),
               "aggressor_receiver": _ports(aggressor, {aggressor.inputs[0]:
                                                        f"a{SECTIONS}"}, "aout", "vpwra",
                                            "vpba"),
               "sections": SECTIONS, "t0": number(T0), "ramp": number(RAMP)}
    title = f"crosstalk {case.name}"
    text = decks.session_text("crosstalk.sp.j2", title, circuit, columns, MEASURES)
    deck = spice.Deck(title, text, points, MEASURES, [victim_corner] * len(points))
    return deck, receiver, victim_corner, aggressor_corner, used


def peaks(deck, output, victim_corner, aggressor_corner):
    """Victim peak toward the opposite rail at each point, after checking
    that the victim started at its rail and the aggressor swung."""
    found = []
    for point, values in zip(deck.points, output.values):
        where = f"{deck.name}, {point['length_mm']:g} mm, victim {point['state']}"
        vdd, vdda = victim_corner.vdd, aggressor_corner.vdd
        rail = 0.0 if point["state"] == "low" else vdd
        if abs(values["vstart"] - rail) > HELD_SHARE * vdd:
            raise CrosstalkError(f"{where}: the victim starts at {values['vstart']:.4f} V, "
                                 f"not within {HELD_SHARE:.0%} of its rail")
        target = vdda if point["state"] == "low" else 0.0
        if abs(values["aswung"] - target) > SWUNG_SHARE * vdda:
            raise CrosstalkError(f"{where}: the aggressor ends at {values['aswung']:.4f} V, "
                                 f"not within {SWUNG_SHARE:.0%} of its new rail")
        peak = values["vext"] - rail if point["state"] == "low" else rail - values["vext"]
        found.append(peak)
    return found


# ---- run ------------------------------------------------------------

def released_check(peak, swing):
    """The released victim against the charge-sharing figure."""
    figure = RELEASED_SHARE * swing
    error = peak / figure - 1
    return {"peak": peak, "figure": figure, "error": error,
            "pass": abs(error) <= RELEASED_LIMIT}


def run(cell_list_path, wire_path, build, jobs, output=None, released_only=False, log=print):
    """Victim peaks of every case against the receivers' margins, and the
    released victim against its hand figure."""
    cell_list = cells.read(cell_list_path)
    if cell_list.kit_cell:
        raise CrosstalkError(f"{cell_list_path}: the line drivers and receivers are own cells")
    netlist.write_all(cell_list, build, log)
    line = wire.read(wire_path)
    models = kit.models(cell_list.kit)
    grid_data = grids.load(cells.grid_path(cell_list))
    chosen = () if released_only else CASES
    planned = [case_deck(case, cell_list, line, models, grid_data) for case in chosen]
    released = case_deck(RELEASED, cell_list, line, models, grid_data, states=("low",),
                         lengths=(RELEASED_LENGTH,))
    table = None if released_only else margins.load(Path(build) / margins.MARGINS)

    engine = spice.Engine(Path(build), jobs, log)
    everything = [item[0] for item in planned] + [released[0]]
    log(f"crosstalk: {len(everything)} sessions, "
        f"{sum(len(deck.points) for deck in everything)} points")
    outputs = engine.run_all(everything)

    rows = []
    for case, (deck, receiver, victim_corner, aggressor_corner, _), found in zip(
            chosen, planned, outputs):
        for point, peak in zip(deck.points, peaks(deck, found, victim_corner,
                                                  aggressor_corner)):
            margin = receiver_margin(table, receiver, victim_corner.name, point["state"])
            rows.append({"case": case.name, "length_mm": point["length_mm"],
                         "state": point["state"],
                         "driver": case.victim_driver or "released",
                         "receiver": case.receiver, "aggressor": case.aggressor,
                         "victim_corner": case.victim_corner,
                         "aggressor_corner": case.aggressor_corner,
                         "aggressor_vdd": aggressor_corner.vdd, "peak": peak,
                         "margin": margin, "flag": flagged(peak, margin)})
    deck, _, victim_corner, aggressor_corner, used = released
    (peak,) = peaks(deck, outputs[-1], victim_corner, aggressor_corner)
    check = released_check(peak, aggressor_corner.vdd)

    if output is not None:
        digests = {Path(cell.netlist).name: hashlib.sha256(Path(cell.netlist).read_bytes())
                   .hexdigest() for item in planned + [released] for cell in item[4]}
        margins_digest = None
        if table is not None:
            margins_digest = hashlib.sha256((Path(build) / margins.MARGINS).read_bytes()) \
                .hexdigest()
        write_report(output, line, rows, check, digests, margins_digest)
        log(f"wrote {output}")
    log(f"released victim: {peak * 1e3:.1f} mV against {check['figure'] * 1e3:.1f} mV "
        f"({check['error']:+.2%})")
    if not check["pass"]:
        raise CrosstalkError(f"released victim peaks at {peak * 1e3:.1f} mV, "
                             f"{check['error']:+.2%} from the charge-sharing figure of "
                             f"{check['figure'] * 1e3:.1f} mV, outside "
                             f"{RELEASED_LIMIT:.0%}")
    return rows, check


# ---- report ---------------------------------------------------------

def write_report(output, line, rows, check, digests, margins_digest):
    lines = ["# Crosstalk", "",
             "Generated by `make check-xtalk` (prelay crosstalk) from the run named below, "
             "into build/check/crosstalk.md, which `make report` copies to "
             "reports/crosstalk.md; do not edit.", "",
             "## 1 Run", "",
             f"The lines are two coupled ladders of {SECTIONS} sections each, from "
             f"{line.path.name} ({line.texts.get('r')}, {line.texts.get('l')}, c_coupling "
             f"{line.texts.get('c_coupling')} and c_self {line.texts.get('c_self')}). "
             f"{line.inductance_reading[:1].upper()}{line.inductance_reading[1:]}. The victim "
             "is held at a rail by its driver and received by another repeater. The "
             f"aggressor's driver takes a {RAMP * 1e12:g} ps input ramp and swings its line "
             "rail to rail toward the victim's other rail. The peak is the victim's largest "
             "move at the receiver input toward the opposite rail. The margin is the "
             "receiver flavour's NM_L for a victim held low and NM_H for one held high, "
             "from the noise margins of the build, and a receiver is flagged where the "
             "peak exceeds it.", "",
             "The cells' netlists and the margins file had the SHA-256 digests below.", "",
             "| File | SHA-256 |", "|------|---------|"]
    for name, digest in sorted(digests.items()):
        lines.append(f"| {name} | {digest[:16]} |")
    if margins_digest is not None:
        lines.append(f"| margins.json | {margins_digest[:16]} |")

    lines += ["", "## 2 Peaks and flags", "",
              "Each row is one length and victim state of a case.", "",
              "| Case | d (mm) | Victim | Driver | Receiver | Aggressor | Corner (victim / "
              "aggressor) | Peak (mV) | Margin (mV) | Flag |",
              "|------|-------:|--------|--------|----------|-----------|-------------------"
              "--------|----------:|------------:|------|"]
    for row in rows:
        lines.append(f"| {row['case']} | {row['length_mm']:g} | {row['state']} | "
                     f"{row['driver']} | {row['receiver']} | {row['aggressor']} | "
                     f"{row['victim_corner']} / {row['aggressor_corner']} | "
                     f"{row['peak'] * 1e3:.1f} | {row['margin'] * 1e3:.1f} | "
                     f"{'flagged' if row['flag'] else 'no'} |")

    lines += ["", "## 3 Cases", "",
              "The table below sets each case against what the plan's crosstalk section "
              "expects of it. A case that does not come out as expected stays in and is "
              "listed here with its figures.", "",
              "| Case | Expected | Flagged rows | Worst peak over margin | Outcome |",
              "|------|----------|-------------:|------------------------|---------|"]
    for case in CASES:
        chosen = [row for row in rows if row["case"] == case.name]
        if not chosen:
            continue
        count = sum(row["flag"] for row in chosen)
        top = worst(chosen)
        if case.expected == "no flag":
            outcome = "as expected" if count == 0 else "differs"
        elif case.expected == "flag":
            outcome = "as expected" if count else "differs"
        else:
            outcome = "flagged" if count else "not flagged"
        lines.append(f"| {case.name} | {case.expected} | {count} of {len(chosen)} | "
                     f"{top['peak'] * 1e3:.1f} mV over {top['margin'] * 1e3:.1f} mV "
                     f"({top['length_mm']:g} mm, {top['state']}) | {outcome} |")

    held = [row for row in rows if row["case"] == CASES[1].name]
    released = [row for row in rows if row["case"] == CASES[2].name]
    if held and released and not any(row["flag"] for row in held) and \
            any(row["flag"] for row in released):
        top = worst(held)
        lines += ["", f"The held victim of the 1.2 V case is not flagged: its driver holds "
                  f"the line, and its largest peak is {top['peak'] * 1e3:.1f} mV "
                  f"({top['length_mm']:g} mm, victim {top['state']}) against "
                  f"{top['margin'] * 1e3:.1f} mV. The plan's flag rests on the released "
                  "figure, which the released case shows."]
    fast = [row for row in rows if row["case"] == CASES[3].name and row["state"] == "low"]
    if fast:
        ceiling = RELEASED_SHARE * fast[0]["aggressor_vdd"]
        if fast[0]["margin"] > ceiling:
            lines += ["", f"At {fast[0]['victim_corner']} the plan gives an lvt NM_L of "
                      f"518 mV under the released ceiling of {ceiling * 1e3:.0f} mV. The "
                      f"lvt unit inverter of this list gives {fast[0]['margin'] * 1e3:.1f} "
                      "mV, above the ceiling, so no victim of that case can be flagged."]

    lines += ["", "## 4 Released victim", "",
              f"With its driver released, a {RELEASED_LENGTH:g} mm victim held low by 1 Gohm "
              f"peaked at {check['peak'] * 1e3:.1f} mV. The charge-sharing figure "
              f"c_coupling / (c_coupling + c_self) = 0.624 / (0.624 + 1.56) = "
              f"{RELEASED_SHARE:.4f} of the aggressor swing is {check['figure'] * 1e3:.1f} "
              f"mV, and the simulation lies {check['error']:+.2%} from it, against a limit "
              f"of {RELEASED_LIMIT:.0%} ({'met' if check['pass'] else 'missed'})."]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines) + "\n")

