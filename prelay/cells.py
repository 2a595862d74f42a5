# ------------------------------------------------------------------
# cells.py  cell list and corner reader
# ------------------------------------------------------------------
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from prelay import kit as kits
from prelay import logic
from prelay.logic import Function, LogicError


class CellListError(Exception):
    pass


PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMP_RANGE = (-40.0, 125.0)
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")

LIST_KEYS = {"kit": True, "kit_cell": True, "corners": True, "cells": True}
CORNER_KEYS = {"name": True, "process": True, "vdd": True, "temp": True}
KIT_CELL_KEYS = {"name": True, "inputs": True, "output": True, "function": True,
                 "three_state": False}


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Cell:
    name: str
    inputs: list
    output: str
    function: Function
    netlist: Path
    ports: list
    kit_cell: bool
    three_state: Function = None

    def drive(self, levels):
        return logic.drive(self.function, self.three_state, levels)


@dataclass
class CellList:
    path: Path
    library: str
    kit: str
    corners: list
    cells: list


def corner_name(process, vdd, temp):
    temp_text = f"n{abs(int(temp)):02d}" if temp < 0 else f"{int(temp):03d}"
    volts = f"{vdd:.2f}".replace(".", "v")
    return f"{process}_{temp_text}C_{volts}"


def _keys(record, table, where):
    if not isinstance(record, dict):
        raise CellListError(f"{where}: expected a mapping, found {type(record).__name__}")
    for key in record:
        if key not in table:
            raise CellListError(f"{where}: unknown key {key!r}")
    for key, required in table.items():
        if required and key not in record:
            raise CellListError(f"{where}: missing key {key!r}")


def _number(value, where, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CellListError(f"{where}: key {key!r} must be a number, found {value!r}")
    return float(value)


def read_corner(record, where):
    _keys(record, CORNER_KEYS, where)
    name = str(record["name"])
    where = f"{where} ({name})"
    process = record["process"]
    if process not in PROCESSES:
        raise CellListError(f"{where}: key 'process' must be one of {PROCESSES}, found {process!r}")
    vdd = _number(record["vdd"], where, "vdd")
    temp = _number(record["temp"], where, "temp")
    if vdd <= 0:
        raise CellListError(f"{where}: key 'vdd' must be positive, found {vdd}")
    if not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
        raise CellListError(f"{where}: key 'temp' {temp} C is outside "
                            f"{TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")
    expected = corner_name(process, vdd, temp)
    if name != expected:
        raise CellListError(f"{where}: key 'name' disagrees with process, vdd and temp "
                            f"(expected {expected})")
    return Corner(name, process, vdd, temp)


def subckt_ports(netlist, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", netlist.read_text(),
                      re.I | re.M)
    if not match:
        raise CellListError(f"{netlist} has no subcircuit {cell}")
    return match.group(1).split()


def _function(record, key, where):
    try:
        return Function(str(record[key]))
    except LogicError as error:
        raise CellListError(f"{where}: key {key!r}: {error}") from None


def read_kit_cell(record, where, kit):
    _keys(record, KIT_CELL_KEYS, where)
    name = str(record["name"])
    where = f"{where} ({name})"
    inputs, output = record["inputs"], record["output"]
    if not isinstance(inputs, list) or not inputs or not all(isinstance(p, str) for p in inputs):
        raise CellListError(f"{where}: key 'inputs' must be a list of pin names")
    if not isinstance(output, str):
        raise CellListError(f"{where}: key 'output' must be a pin name")
    function = _function(record, "function", where)
    three_state = _function(record, "three_state", where) if "three_state" in record else None
    used = set(function.pins) | set(three_state.pins if three_state else [])
    if sorted(used) != sorted(inputs):
        key = "function" if three_state is None else "function' and 'three_state"
        raise CellListError(f"{where}: key '{key}' uses pins {sorted(used)}, "
                            f"inputs are {sorted(inputs)}")

    netlist = kits.spice(kit)
    try:
        ports = subckt_ports(netlist, name)
    except CellListError as error:
        raise CellListError(f"{where}: key 'name': {error}") from None
    expected = list(inputs) + list(SUPPLIES) + [output]
    if ports != expected:
        raise CellListError(f"{where}: kit ports {ports} differ from inputs, supplies and "
                            f"output {expected}")
    return Cell(name, list(inputs), output, function, netlist, ports, True, three_state)


def read(path):
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as error:
        raise CellListError(f"{path}: {error}") from None
    _keys(data, LIST_KEYS, str(path))
    kit = data["kit"]
    try:
        kits.kit_folder(kit)
    except kits.KitError as error:
        raise CellListError(f"{path}: key 'kit': {error}") from None
    if data["kit_cell"] is not True:
        raise CellListError(f"{path}: key 'kit_cell': only kit cells are read so far")
    if not isinstance(data["corners"], list) or not data["corners"]:
        raise CellListError(f"{path}: key 'corners' must be a non-empty list")
    if not isinstance(data["cells"], list) or not data["cells"]:
        raise CellListError(f"{path}: key 'cells' must be a non-empty list")

    corners = [read_corner(record, f"{path}: corner {index}")
               for index, record in enumerate(data["corners"])]
    cells = [read_kit_cell(record, f"{path}: cell {index}", kit)
             for index, record in enumerate(data["cells"])]
    names = [cell.name for cell in cells]
    if len(set(names)) != len(names):
        raise CellListError(f"{path}: a cell is listed twice")
    return CellList(path, path.stem, kit, corners, cells)
