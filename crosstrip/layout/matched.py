"""Matched rows: devices split into fingers in a given order between end dummies"""

from .device import Finger, draw_row
from .kit import um
from .netlist import Mos, Subckt


def unique(names):
    return list(dict.fromkeys(names))


def matched_row(layout, name, kind, devices, sequence, finger_width, length, rail, groups):
    """Draw the fingers of devices (name: (drain, gate, source)) in sequence, dummies at both ends.

    The second half of the row is mirrored, so each device sees the same drain and source sides.
    """
    fingers = [Finger("", rail, rail, rail)]
    for index, device in enumerate(sequence):
        drain, gate, source = devices[device]
        mirrored = index >= len(sequence) / 2
        fingers.append(Finger(device, source if mirrored else drain, gate, drain if mirrored else source))
    fingers.append(Finger("", rail, rail, rail))

    drains = [nets[0] for nets in devices.values()]
    gates = [nets[1] for nets in devices.values()]
    sources = [nets[2] for nets in devices.values()]
    buses = [net for net in unique(drains + gates + sources) if net != rail] + [rail]
    row = draw_row(layout, name, kind, fingers, um(finger_width), um(length), buses, rail)

    counts = {device: sequence.count(device) for device in devices}
    mos = [Mos(device, kind, *nets, rail, finger_width * counts[device], length, counts[device])
           for device, nets in devices.items()]
    ports = unique(drains + gates + sources + [rail])
    return row, Subckt(name, ports, mos, groups)
