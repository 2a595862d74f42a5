# ------------------------------------------------------------------
# geometry.py  device drain and source geometry against extractions
# ------------------------------------------------------------------
import re
from dataclasses import dataclass
from pathlib import Path

KEYS = ("ad", "as", "pd", "ps", "w")
TOLERANCE = 0.05


class GeometryError(Exception):
    pass


@dataclass
class Placed:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    ad: float
    as_: float
    pd: float
    ps: float

    def terminals(self):
        """(net, area, perimeter) of the drain and of the source."""
        return [(self.drain, self.ad, self.pd), (self.source, self.as_, self.ps)]


@dataclass
class Difference:
    cell: str
    device: str
    net: str
    figure: str
    kit: float
    own: float

    @property
    def error(self):
        return self.own / self.kit - 1


# ---- reader -----------------------------------------------------------

def _lines(text):
    """Card lines with continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def _kind(model):
    for kind in ("nfet", "pfet"):
        if re.search(rf"__{kind}_", model):
            return kind
    return None


def read(path, nets=None):
    """MOS devices of a netlist with their geometry; nets renames nets."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise GeometryError(f"{path}: {error}") from None
    nets = nets or {}
    found = []
    for line in _lines(text):
        fields = line.split()
        if not fields or fields[0][0] not in "XxMm" or len(fields) < 6:
            continue
        kind = _kind(fields[5])
        if kind is None:
            continue
        values = {}
        for field in fields[6:]:
            key, _, value = field.partition("=")
            try:
                values[key.lower()] = float(value)
            except ValueError:
                raise GeometryError(f"{path}: device {fields[0]}: cannot read {field!r}") from None
        lacking = [key for key in KEYS if key not in values]
        if lacking:
            raise GeometryError(f"{path}: device {fields[0]} lacks {', '.join(lacking)}")
        drain, gate, source = (nets.get(net, net) for net in fields[1:4])
        found.append(Placed(fields[0], kind, drain, gate, source, values["w"], values["ad"],
                            values["as"], values["pd"], values["ps"]))
    if not found:
        raise GeometryError(f"{path}: no MOS device lines")
    return found


# ---- comparison -------------------------------------------------------

def _group_key(device):
    return (device.kind, device.gate, tuple(sorted((device.drain, device.source))),
            round(device.width, 3))


def _by_net(device):
    """Area and perimeter of each terminal, in net order."""
    return tuple(value for net, area, perimeter in sorted(device.terminals())
                 for value in (area, perimeter))


def compare(cell, kit, own, tolerance=TOLERANCE):
    """Differences beyond tolerance between kit and own devices.

    Devices are matched by type, gate net, terminal nets and width; within
    such a group the fingers are paired in order of their geometry, because
    fingers of one device are interchangeable.
    """
    groups = {}
    for side, devices in (("kit", kit), ("own", own)):
        for device in devices:
            groups.setdefault(_group_key(device), {"kit": [], "own": []})[side].append(device)

    differences = []
    for key, sides in sorted(groups.items()):
        if len(sides["kit"]) != len(sides["own"]):
            raise GeometryError(f"{cell}: {len(sides['kit'])} kit and {len(sides['own'])} own "
                                f"devices of type {key[0]}, gate {key[1]}, nets "
                                f"{' '.join(key[2])} and width {key[3]} um")
        pairs = zip(sorted(sides["kit"], key=_by_net), sorted(sides["own"], key=_by_net))
        for kit_device, own_device in pairs:
            own_terminals = {net: (area, perimeter)
                             for net, area, perimeter in own_device.terminals()}
            for net, area, perimeter in kit_device.terminals():
                for figure, kit_value, own_value in (("area", area, own_terminals[net][0]),
                                                     ("perimeter", perimeter,
                                                      own_terminals[net][1])):
                    if kit_value <= 0 or abs(own_value / kit_value - 1) > tolerance:
                        differences.append(Difference(cell, kit_device.name, net, figure,
                                                      kit_value, own_value))
    return differences
