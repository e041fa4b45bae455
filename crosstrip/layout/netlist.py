"""SPICE subcircuits of drawn cells"""

import re
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
CAP_MODEL = "cap_cmim"
RES_MODEL = "rppd"


@dataclass
class Mos:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float
    fingers: int
    split: bool = False

    def line(self):
        """The device line; a split device is written as its fingers in parallel (m) rather than as one device
        of several fingers (ng)."""
        if self.split:
            size = f"w={self.width / self.fingers:g}u l={self.length:g}u ng=1 m={self.fingers}"
        else:
            size = f"w={self.width:g}u l={self.length:g}u ng={self.fingers}"
        return f"{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {MODELS[self.kind]} {size}"


@dataclass
class Cap:
    """Units of cap_cmim in parallel, top plate first as the kit's LVS reads them."""

    name: str
    top: str
    bottom: str
    width: float
    length: float
    units: int
    kind: str = "cap"

    def line(self):
        return f"X{self.name} {self.top} {self.bottom} {CAP_MODEL} w={self.width:g}u l={self.length:g}u m={self.units}"


@dataclass
class Res:
    """One rppd segment with its bulk, as the kit's model subcircuit takes it."""

    name: str
    plus: str
    minus: str
    bulk: str
    width: float
    length: float
    kind: str = "res"

    def line(self):
        return f"X{self.name} {self.plus} {self.minus} {self.bulk} {RES_MODEL} w={self.width:g}u l={self.length:g}u"


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list
    groups: list = field(default_factory=list)
    rings: list = field(default_factory=list)

    def text(self, generator):
        lines = [f"* {self.name}, written by {generator}"]
        lines += [f"* match {' '.join(group)}" for group in self.groups]
        lines += [f"* ring {cell} {' '.join(guarded)}" for cell, guarded in self.rings]
        lines.append(f".subckt {self.name} {' '.join(self.ports)}")
        lines += [device.line() for device in self.devices]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def device(self, name):
        return next(device for device in self.devices if device.name == name)


_KINDS = {model: kind for kind, model in MODELS.items()}


def read_subckt(path, name=None):
    """The subcircuit name (default: the first) of a netlist written by Subckt.text, with its matched groups
    and rings.

    An instance of another subcircuit of the same file is flattened into it: its devices are named by
    the instance path (XQUAD.M1) and its inner nets likewise (XQUAD.N), as the checks read them.
    """
    path = Path(path)
    text = path.read_text()
    groups = [line.split()[2:] for line in text.splitlines() if line.startswith("* match ")]
    rings = []
    for line in text.splitlines():
        if line.startswith("* ring "):
            words = line.split()
            if len(words) < 4:
                raise ValueError(f"{path}: ring line '{line}' names no guarded device")
            rings.append((words[2], words[3:]))
    cells = {}
    first = None
    rest = text
    while True:
        head = re.search(r"(?im)^\.subckt\s+(\S+)[ \t]*(.*)$", rest)
        if not head:
            break
        body = rest[head.end():]
        end = re.search(r"(?im)^\.ends\b", body)
        if not end:
            raise ValueError(f"{path}: subcircuit {head.group(1)} has no .ends")
        found = head.group(1)
        if found.lower() in cells:
            raise ValueError(f"{path}: subcircuit {found} is defined twice")
        cells[found.lower()] = (found, head.group(2).split(), body[:end.start()].splitlines())
        first = first or found.lower()
        rest = body[end.end():]
    if first is None:
        raise ValueError(f"{path}: no .subckt line")
    top = first if name is None else name.lower()
    if top not in cells:
        raise ValueError(f"{path}: no {name} subcircuit")
    found, ports, _ = cells[top]
    devices = _flatten(path, cells, top, "", {port: port for port in ports}, [])
    return Subckt(found, ports, devices, groups, rings)


def _flatten(path, cells, cell, prefix, nets, within):
    """The devices of cell with its ports mapped by nets, under the instance path prefix."""
    if cell in within:
        raise ValueError(f"{path}: subcircuit {cell} instantiates itself")
    _, _, lines = cells[cell]

    def net(name):
        return nets.get(name, prefix + name)

    devices = []
    for line in lines:
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].upper().startswith("X") and len(words) >= 4 and words[3] == CAP_MODEL:
            values = dict(word.split("=", 1) for word in words[4:] if "=" in word)
            try:
                devices.append(Cap(prefix + words[0][1:], net(words[1]), net(words[2]), _micro(values["w"]),
                                   _micro(values["l"]), int(values.get("m", 1))))
            except (KeyError, ValueError) as error:
                raise ValueError(f"{path}: cannot read the size of '{line}' ({error})") from None
            continue
        if words[0].upper().startswith("X") and len(words) >= 5 and words[4] == RES_MODEL:
            values = dict(word.split("=", 1) for word in words[5:] if "=" in word)
            try:
                devices.append(Res(prefix + words[0][1:], net(words[1]), net(words[2]), net(words[3]),
                                   _micro(values["w"]), _micro(values["l"])))
            except (KeyError, ValueError) as error:
                raise ValueError(f"{path}: cannot read the size of '{line}' ({error})") from None
            continue
        if words[0].upper().startswith("X") and words[-1].lower() in cells:
            inner = cells[words[-1].lower()][1]
            if len(words) - 2 != len(inner):
                raise ValueError(f"{path}: '{line}' wires {len(words) - 2} nets to the {len(inner)} ports of "
                                 f"{words[-1]}")
            mapping = {port: net(word) for port, word in zip(inner, words[1:-1])}
            devices += _flatten(path, cells, words[-1].lower(), f"{prefix}{words[0]}.", mapping, within + [cell])
            continue
        if not words[0].upper().startswith("M") or len(words) < 6 or words[5] not in _KINDS:
            raise ValueError(f"{path}: cannot read device line '{line}'")
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            fingers, parallel = int(values.get("ng", 1)), int(values.get("m", 1))
            if fingers > 1 and parallel > 1:
                raise ValueError(f"ng={fingers} with m={parallel}, which no generator here writes")
            devices.append(Mos(prefix + words[0], _KINDS[words[5]], *(net(word) for word in words[1:5]),
                               _micro(values["w"]) * parallel, _micro(values["l"]), fingers * parallel,
                               parallel > 1))
        except (KeyError, ValueError) as error:
            raise ValueError(f"{path}: cannot read the size of '{line}' ({error})") from None
    return devices


def _micro(text):
    match = re.fullmatch(r"([0-9.eE+-]+)u", text)
    if not match:
        raise ValueError(f"size {text} is not in micrometres")
    return float(match.group(1))
