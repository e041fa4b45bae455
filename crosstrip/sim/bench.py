"""Bench decks for the project's own ngspice runs"""

from pathlib import Path

from . import spice

TRIP_DECK = spice.ROOT / "benches" / "trip.sp"
DELAY_DECK = spice.ROOT / "benches" / "delay.sp"
SCHEMATIC = spice.ROOT / "netlists" / "comparator.spice"


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise spice.SpiceError(f"cannot read {path} ({error})") from None


def parts(path=TRIP_DECK, text=None):
    """A bench deck's title, circuit and control lines."""
    if text is None:
        text = read(path)
    title, _, rest = text.partition("\n")
    circuit, found, control = rest.partition(".control\n")
    control, ended, _ = control.partition(".endc")
    if not found or not ended:
        raise spice.SpiceError(f"{path} has no .control section")
    return title, circuit, control


def head(title, corner, netlist, mismatch=False, seed=None):
    """What signoff puts ahead of a deck's own lines: models, seed, VDD and the cells."""
    lines = [title, spice.header(corner, mismatch)]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".param vdd={corner['vdd']:g}", f".include {netlist}", ""]
    return "\n".join(lines)


def setup(corner, netlist="comparator.spice", vfb=0.6, pd=0.0, mismatch=False):
    """Comparators A (EN1) and B (EN2) as the trip bench wires them, at one corner, VFB and PD."""
    title, circuit, _ = parts()

    # Replace the bench's own VFB and PD sources
    for line, replacement in (("Vfb vfb 0 0.6", f"Vfb vfb 0 {vfb:g}"), ("Vpd pd 0 0", f"Vpd pd 0 {pd:g}")):
        if line not in circuit.splitlines():
            raise spice.SpiceError(f"{TRIP_DECK} has no line '{line}'")
        circuit = circuit.replace(f"{line}\n", f"{replacement}\n", 1)
    return head(title, corner, netlist, mismatch) + circuit


def trip_search():
    """The trip bench's sweeps, which leave the trip points in the variables trip1 and trip2."""
    return parts()[2]


def deck(path, corner, netlist="comparator.spice", mismatch=False, seed=None, control=None):
    """A whole bench deck as signoff runs it: title, models, seed, VDD and cells ahead of the deck's own lines.

    A control section given here takes the place of the deck's own.
    """
    if mismatch and seed is None:
        raise spice.SpiceError(f"{path}: a mismatch run needs a fixed seed")
    text = read(path)
    title, circuit, _ = parts(path, text)
    rest = text.partition("\n")[2] if control is None else f"{circuit}.control\n{control.rstrip()}\n.endc\n.end\n"
    return head(title, corner, netlist, mismatch, seed) + rest


def run(path, corner_name, folder, mismatch=False, seed=None, control=None, schematic=SCHEMATIC):
    """Run a bench deck at one corner on the comparator's schematic and return what it printed."""
    corner = spice.corners().get(corner_name)
    if corner is None:
        raise spice.SpiceError(f"no corner {corner_name} in {spice.LIMITS}")
    text = deck(path, corner, mismatch=mismatch, seed=seed, control=control)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "comparator.spice").write_text(spice.schematic(schematic))
    return spice.values(spice.run(text, folder))
