"""Matched rows: devices split into fingers in a given order between end dummies"""

from dataclasses import dataclass, field

from .device import Finger, Line, draw_rows
from .kit import um
from .netlist import Mos, Subckt


@dataclass
class Sequence:
    """Device names in finger order, with the size of every finger of the line.

    widths gives a device its own finger width (um); its fingers share the line's pitch and baseline.
    """

    order: list
    finger_width: float
    length: float
    widths: dict = field(default_factory=dict)

    def width_of(self, device):
        return self.widths.get(device, self.finger_width)


def unique(names):
    return list(dict.fromkeys(names))


def line_fingers(devices, sequence, rail):
    """Fingers of one line with a dummy at each end, each finger at its device's width (nm).

    The second half of the line is mirrored, so each device sees the same drain and source sides.
    """
    fingers = [Finger("", rail, rail, rail)]
    for index, device in enumerate(sequence.order):
        drain, gate, source = devices[device]
        mirrored = index >= len(sequence.order) / 2
        fingers.append(Finger(device, source if mirrored else drain, gate, drain if mirrored else source,
                              um(sequence.width_of(device))))
    fingers.append(Finger("", rail, rail, rail))
    return fingers


def matched_rows(layout, name, kind, devices, sequences, rail, groups, tap=True, spaced=()):
    """Draw the fingers of devices (name: (drain, gate, source)) in one or two lines of sequences.

    With layout None nothing is drawn, and the row returned is None. A single line leaves a free track
    under the bus of each net in spaced.
    """
    placed = [device for sequence in sequences for device in sequence.order]
    if set(placed) != set(devices):
        raise ValueError(f"the lines place {sorted(set(placed))}, not the devices {sorted(devices)}")
    drains = [nets[0] for nets in devices.values()]
    gates = [nets[1] for nets in devices.values()]
    sources = [nets[2] for nets in devices.values()]
    buses = [net for net in unique(drains + gates + sources) if net != rail] + [rail]
    if spaced:
        if len(sequences) != 1 or set(spaced) - set(buses[:-1]):
            raise ValueError(f"{name}: free tracks go under the buses of one line's nets, not {list(spaced)}")
        buses = [each for net in buses for each in ([net, None] if net in spaced else [net])]
    row = None
    if layout is not None:
        lines = [Line(line_fingers(devices, sequence, rail), um(sequence.finger_width), um(sequence.length))
                 for sequence in sequences]
        row = draw_rows(layout, name, kind, lines, buses, rail, tap)

    mos = []
    for sequence in sequences:
        for device in unique(sequence.order):
            count = sequence.order.count(device)
            mos.append(Mos(device, kind, *devices[device], rail, sequence.width_of(device) * count, sequence.length,
                           count))
    mos.sort(key=lambda each: list(devices).index(each.name))
    ports = unique(drains + gates + sources + [rail])
    return row, Subckt(name, ports, mos, groups)


def matched_row(layout, name, kind, devices, sequence, finger_width, length, rail, groups, widths=None, spaced=()):
    """Draw the fingers of devices in sequence on one line, dummies at both ends."""
    return matched_rows(layout, name, kind, devices, [Sequence(sequence, finger_width, length, widths or {})], rail,
                        groups, spaced=spaced)
