# ------------------------------------------------------------------
# kit.py  process kit paths, Liberty header and cell views
# ------------------------------------------------------------------
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from prelay.flavours import RATING_1V8


class KitError(Exception):
    pass


# ---- kits on this machine -------------------------------------------

KITS = {
    "sky130_fd_sc_hd": {"pdk": "sky130A", "header_corner": "tt_025C_1v80",
                        "rating": RATING_1V8},
}

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
         "pulling_resistance_unit", "capacitive_load_unit")
PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def _kit(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; known: {', '.join(sorted(KITS))}")
    return KITS[name]


def rating(name):
    """Supply rating of the devices that the kit's cells are built from."""
    return _kit(name)["rating"]


def kit_folder(name):
    folder = pdk_root() / _kit(name)["pdk"] / "libs.ref" / name
    if not folder.is_dir():
        raise KitError(f"kit {name} not found at {folder}")
    return folder


def models(name):
    path = pdk_root() / _kit(name)["pdk"] / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"device models not found at {path}")
    return path


def spice(name):
    path = kit_folder(name) / "spice" / f"{name}.spice"
    if not path.is_file():
        raise KitError(f"kit SPICE not found at {path}")
    return path


def liberty(name, corner):
    path = kit_folder(name) / "lib" / f"{name}__{corner}.lib"
    if not path.is_file():
        raise KitError(f"kit Liberty not found at {path}")
    return path


# ---- header ---------------------------------------------------------

@dataclass
class Header:
    source: Path
    thresholds: dict
    units: dict
    scale: dict

    @property
    def derate(self):
        return self.thresholds["slew_derate_from_library"]

    def level(self, name, edge, vdd):
        return self.thresholds[f"{name}_pct_{edge}"] / 100.0 * vdd


def _unit_scale(text, base):
    match = re.fullmatch(r"\s*([0-9.]+)\s*([fpnumk]?)" + base + r"\s*", text, re.I)
    if not match:
        raise KitError(f"cannot read unit {text!r}")
    prefix = match.group(2)
    prefix = prefix if prefix in ("m", "M") else prefix.lower()
    if prefix == "M":
        raise KitError(f"cannot read unit {text!r}")
    return float(match.group(1)) * PREFIX[prefix]


def _text(value):
    return str(value).strip().strip('"')


def header_text(path):
    text = Path(path).read_text()
    start = text.find("cell (")
    if start < 0:
        start = text.rfind("}")
    return text[:start] + "\n}\n"


def read_header(path):
    """Thresholds, derate and units from a Liberty header; every one required."""
    try:
        library = parse_liberty(header_text(path))
    except Exception as error:
        raise KitError(f"cannot parse the header of {path}: {error}") from None
    found = {attribute.name: attribute.value for attribute in library.attributes}

    thresholds = {}
    for name in THRESHOLDS:
        if name not in found:
            raise KitError(f"{path}: header has no {name}")
        try:
            thresholds[name] = float(found[name])
        except (TypeError, ValueError):
            raise KitError(f"{path}: {name} is not a number: {found[name]!r}") from None

    units = {}
    for name in UNITS:
        if name not in found:
            raise KitError(f"{path}: header has no {name}")
        value = found[name]
        if name == "capacitive_load_unit":
            if not isinstance(value, list) or len(value) != 2:
                raise KitError(f"{path}: cannot read capacitive_load_unit {value!r}")
            units[name] = (float(value[0]), _text(value[1]))
        else:
            units[name] = _text(value)

    scale = {
        "time": _unit_scale(units["time_unit"], "s"),
        "voltage": _unit_scale(units["voltage_unit"], "V"),
        "current": _unit_scale(units["current_unit"], "A"),
        "power": _unit_scale(units["leakage_power_unit"], "W"),
        "resistance": _unit_scale(units["pulling_resistance_unit"], "ohm"),
        "capacitance": units["capacitive_load_unit"][0]
        * _unit_scale("1" + units["capacitive_load_unit"][1], "F"),
    }
    scale["energy"] = scale["capacitance"] * scale["voltage"] ** 2
    for edge in ("rise", "fall"):
        lower = thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = thresholds[f"slew_upper_threshold_pct_{edge}"]
        if not 0 <= lower < upper <= 100:
            raise KitError(f"{path}: slew thresholds {lower} and {upper} are out of order")
    if thresholds["slew_derate_from_library"] <= 0:
        raise KitError(f"{path}: slew_derate_from_library is not positive")
    return Header(Path(path), thresholds, units, scale)


def table_header(path):
    """Header of a written library, whose tables must be in ns and pF."""
    header = read_header(path)
    if not (math.isclose(header.scale["time"], 1e-9)
            and math.isclose(header.scale["capacitance"], 1e-12)):
        raise KitError(f"{path}: units are {header.units['time_unit']} and "
                       f"{header.units['capacitive_load_unit']}, expected 1ns and 1pf")
    return header


def kit_header(name):
    """Header of the kit's Liberty at the corner whose thresholds every library takes."""
    return read_header(liberty(name, _kit(name)["header_corner"]))


# ---- cell views -----------------------------------------------------

def cell_text(path, cell):
    """One cell group of a Liberty file, as text."""
    text = Path(path).read_text()
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise KitError(f"{path} has no cell {cell}")
    depth, position = 0, text.index("{", start)
    for position in range(position, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[start:position + 1]
    raise KitError(f"{path}: cell {cell} is not closed")


def kit_index(kit, corner, cell):
    """Index points of the kit's delay tables of one cell, per related pin."""
    group = parse_liberty("library (index) {\n" + cell_text(liberty(kit, corner), cell) + "\n}\n")
    indices = {}
    for pin in group.get_groups("cell")[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = _text(timing["related_pin"])
            for table in timing.get_groups("cell_rise") + timing.get_groups("cell_fall"):
                slews = [float(x) for x in _text(table["index_1"][0]).split(",")]
                loads = [float(x) for x in _text(table["index_2"][0]).split(",")]
                indices[related] = (slews, loads)
    if not indices:
        raise KitError(f"{cell} has no delay tables in the kit's {corner} Liberty")
    return indices


def lef_area(kit, cell):
    path = kit_folder(kit) / "lef" / f"{kit}.lef"
    text = path.read_text()
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$.*?^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)",
                      text, re.M | re.S)
    if not match:
        raise KitError(f"{path} has no SIZE for {cell}")
    return float(match.group(1)) * float(match.group(2))
