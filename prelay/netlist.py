# ------------------------------------------------------------------
# netlist.py  subcircuits of the project's own cells
# ------------------------------------------------------------------
import math
from dataclasses import dataclass
from pathlib import Path

from prelay import decks
from prelay.cells import fingers

# ---- area estimate --------------------------------------------------

# One gate column of an hd row holds 0.65 um of nfet and 1.0 um of pfet
# width at a 0.46 um pitch, and a cell spans one column more than it has
# gates, three at least (the hd inverters, buffers and NAND2s fit this).
# The hv row is the hd one scaled by the kit's rules for thick-oxide
# devices (magic tech file): the gate grows by 0.35 um and its contact
# spacing by 5 nm a side (licon.11), the nwell overlap of the pfet by
# 0.15 um (diff/tap.17 against diff/tap.8), and the devices of a column to
# 0.75 um and 1.5 um. No thick-oxide cell layout is on this machine to
# compare it with. A length above the rule's adds to the pitch.
AREA_RULES = {
    "prelay":    {"row_um": 2.72, "pitch_um": 0.46, "l_um": 0.15, "nfet_um": 0.65,
                  "pfet_um": 1.0, "least_columns": 3},
    "prelay_hv": {"row_um": 3.47, "pitch_um": 0.82, "l_um": 0.50, "nfet_um": 0.75,
                  "pfet_um": 1.5, "least_columns": 3},
}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float


def _device(drain, gate, source, bulk, device, total, design):
    return [Device(drain, gate, source, bulk, device.model, width, design.l_um)
            for width in fingers(total, design.finger_um)]


def devices(cell):
    """Transistors of an own cell, one finger each, in the kit's d g s b order."""
    design = cell.design
    flavour = design.flavour
    found = []
    if design.kind == "nand2":
        size = design.sizes[0]
        for pin in cell.inputs:
            found += _device(cell.output, pin, "VPWR", "VPB", flavour.pfet,
                             size * design.wp_um, design)
        found += _device(cell.output, "A", "n1", "VNB", flavour.nfet, size * design.wn_um, design)
        found += _device("n1", "B", "VGND", "VNB", flavour.nfet, size * design.wn_um, design)
        return found

    last = len(design.sizes) - 1
    for stage, size in enumerate(design.sizes):
        stage_in = cell.inputs[0] if stage == 0 else f"n{stage}"
        stage_out = cell.output if stage == last else f"n{stage + 1}"
        found += _device(stage_out, stage_in, "VGND", "VNB", flavour.nfet,
                         size * design.wn_um, design)
        found += _device(stage_out, stage_in, "VPWR", "VPB", flavour.pfet,
                         size * design.wp_um, design)
    return found


def area_of(devices, library):
    """Area estimate in um2 from the device widths on each gate net."""
    if library not in AREA_RULES:
        raise NetlistError(f"no area rule for library {library}")
    rule = AREA_RULES[library]
    widths = {}
    for device in devices:
        kind = "nfet" if device.bulk == "VNB" else "pfet"
        entry = widths.setdefault(device.gate, {"nfet": 0.0, "pfet": 0.0})
        entry[kind] += device.width
    columns = sum(max(math.ceil(round(entry["nfet"] / rule["nfet_um"], 6)),
                      math.ceil(round(entry["pfet"] / rule["pfet_um"], 6)))
                  for entry in widths.values())
    pitch = pitch_of(rule, max(device.length for device in devices))
    return max(rule["least_columns"], columns + 1) * pitch * rule["row_um"]


def pitch_of(rule, length):
    return round(rule["pitch_um"] + max(0.0, length - rule["l_um"]), 6)


def area(cell):
    try:
        return area_of(devices(cell), cell.library)
    except NetlistError as error:
        raise NetlistError(f"{cell.name}: {error}") from None


def area_note(cell):
    rule = AREA_RULES[cell.library]
    pitch = pitch_of(rule, cell.design.l_um)
    return (f"area is an estimate from the device widths ({rule['nfet_um']} um nfet and "
            f"{rule['pfet_um']} um pfet a gate column, {pitch:g} um pitch, "
            f"{rule['row_um']} um row), not from a layout")


# ---- writer -----------------------------------------------------------

def text(cell, generator):
    lines = [f"X{index} {d.drain} {d.gate} {d.source} {d.bulk} {d.model} "
             f"w={d.width:.3f} l={d.length:.3f}"
             for index, d in enumerate(devices(cell))]
    design = cell.design
    return decks.render("cell.sp.j2", cell=cell.name, ports=cell.ports, devices=lines,
                        generator=generator, kind=design.kind, flavour=design.flavour.name,
                        sizes=[f"{size:.4g}" for size in design.sizes])


def write(cell, folder, generator):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.sp"
    content = text(cell, generator)
    if not path.is_file() or path.read_text() != content:
        path.write_text(content)
    cell.netlist = path.resolve()
    return path


def write_all(cell_list, build, log=print):
    """Subcircuits of the own cells of a list, in build/netlist."""
    generator = f"prelay netlist {cell_list.path}"
    written = [write(cell, Path(build) / "netlist", generator)
               for cell in cell_list.cells if not cell.kit_cell]
    if written:
        log(f"{len(written)} netlists in {Path(build) / 'netlist'}")
    return written
