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
    ad: float = 0.0
    as_: float = 0.0
    pd: float = 0.0
    ps: float = 0.0


def _device(drain, gate, source, bulk, kind, total, design):
    model = getattr(design.flavour, kind).model
    return [Device(drain, gate, source, bulk, model, width, design.l_um)
            for width in fingers(total, design.finger_um[kind])]


# ---- diffusion rule ---------------------------------------------------

def _right_end(group, start):
    """Net at the far end of a group of fingers laid from start."""
    if len(group) % 2 == 0:
        return start
    return group[0].drain if start == group[0].source else group[0].source


def strips(groups):
    """Diffusions of fingers laid in a row, each a list of (finger, terminal).

    The groups (the fingers of one device each) are laid in the order given,
    source and drain alternating. A group continues the strip on a shared
    diffusion where its nets hold the net at the strip's end; otherwise a new
    strip starts, turned so that its far end can be shared with the next
    group, the source first where both turns can.
    """
    diffusions = []
    end = None
    for index, group in enumerate(groups):
        nets = (group[0].source, group[0].drain)
        if end in nets:
            start = end
        else:
            following = ()
            if index + 1 < len(groups):
                following = (groups[index + 1][0].source, groups[index + 1][0].drain)
            start = next((net for net in nets if _right_end(group, net) in following), nets[0])
            diffusions.append([])
        net = start
        for finger in group:
            other = finger.drain if net == finger.source else finger.source
            diffusions[-1].append((finger, "source" if net == finger.source else "drain"))
            diffusions.append([(finger, "source" if other == finger.source else "drain")])
            net = other
        end = net
    return diffusions


def place(groups, diffusion):
    """Drain and source area (um2) and perimeter (um) of every finger.

    A diffusion at the end of a strip is end_um long. A shared one is
    shared_um long and each of its two fingers takes half of it at its own
    width. The perimeter includes the gate edge, as magic extracts it.
    """
    for touching in strips(groups):
        for finger, terminal in touching:
            if len(touching) == 1:
                area = diffusion.end_um * finger.width
                perimeter = 2 * diffusion.end_um + 2 * finger.width
            else:
                area = diffusion.shared_um * finger.width / 2
                perimeter = diffusion.shared_um + finger.width
            if terminal == "drain":
                finger.ad, finger.pd = round(area, 6), round(perimeter, 6)
            else:
                finger.as_, finger.ps = round(area, 6), round(perimeter, 6)


def devices(cell):
    """Transistors of an own cell, one finger each, in the kit's d g s b order,
    with drain and source geometry from the diffusion rule."""
    design = cell.design
    groups = {"nfet": [], "pfet": []}
    if design.kind == "nand2":
        size = design.sizes[0]
        for pin in cell.inputs:
            groups["pfet"].append(_device(cell.output, pin, "VPWR", "VPB", "pfet",
                                          size * design.wp_um, design))
        groups["nfet"].append(_device(cell.output, "A", "n1", "VNB", "nfet",
                                      size * design.wn_um, design))
        groups["nfet"].append(_device("n1", "B", "VGND", "VNB", "nfet",
                                      size * design.wn_um, design))
    else:
        last = len(design.sizes) - 1
        for stage, size in enumerate(design.sizes):
            stage_in = cell.inputs[0] if stage == 0 else f"n{stage}"
            stage_out = cell.output if stage == last else f"n{stage + 1}"
            groups["nfet"].append(_device(stage_out, stage_in, "VGND", "VNB", "nfet",
                                          size * design.wn_um, design))
            groups["pfet"].append(_device(stage_out, stage_in, "VPWR", "VPB", "pfet",
                                          size * design.wp_um, design))
    for kind in groups:
        place(groups[kind], design.flavour.diffusion)

    if design.kind == "nand2":
        return [finger for group in groups["pfet"] + groups["nfet"] for finger in group]
    return [finger for nfet, pfet in zip(groups["nfet"], groups["pfet"])
            for finger in nfet + pfet]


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
             f"ad={d.ad:g} pd={d.pd:g} as={d.as_:g} ps={d.ps:g} "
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
