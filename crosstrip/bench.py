"""The trip bench's set-up for the project's own ngspice runs"""

from . import spice

TRIP_DECK = spice.ROOT / "benches" / "trip.sp"


def parts():
    """The trip bench's title, circuit and control lines, from the deck that signoff runs."""
    try:
        text = TRIP_DECK.read_text()
    except OSError as error:
        raise spice.SpiceError(f"cannot read {TRIP_DECK} ({error})") from None
    title, _, rest = text.partition("\n")
    circuit, found, control = rest.partition(".control\n")
    control, ended, _ = control.partition(".endc")
    if not found or not ended:
        raise spice.SpiceError(f"{TRIP_DECK} has no .control section")
    return title, circuit, control


def setup(corner, netlist="comparator.spice", vfb=0.6, pd=0.0, mismatch=False):
    """Comparators A (EN1) and B (EN2) as the trip bench wires them, at one corner, VFB and PD."""
    title, circuit, _ = parts()

    # Replace the bench's own VFB and PD sources
    for line, replacement in (("Vfb vfb 0 0.6", f"Vfb vfb 0 {vfb:g}"), ("Vpd pd 0 0", f"Vpd pd 0 {pd:g}")):
        if line not in circuit.splitlines():
            raise spice.SpiceError(f"{TRIP_DECK} has no line '{line}'")
        circuit = circuit.replace(f"{line}\n", f"{replacement}\n", 1)
    return "\n".join([title, spice.header(corner, mismatch), f".param vdd={corner['vdd']:g}",
                      f".include {netlist}", circuit])


def trip_search():
    """The trip bench's sweeps, which leave the trip points in the variables trip1 and trip2."""
    return parts()[2]
