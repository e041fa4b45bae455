# crosstrip

crosstrip is the load-transient detector of a radiation-hardened buck controller. It watches the converter's feedback voltage and tells a real load step from a single-event transient on the error amplifier output, on IHP SG13G2 1.2 V devices. The detector is drawn with a layout-primitive library of our own over the kit's SG13_dev PCells, and this release starts with that library: the common-centroid pair and the two-pair quad of the comparator's input stage, the cascode mirrors of its folded load, and the guard rings that enclose every analog section, with the centroid check that guards their matching and the ring check that guards the rings.

## Getting started

You need the machine's EDA tools on PATH (ngspice, Magic, Netgen, KLayout), the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3.11 with `venv`, and the sign-off tool `signoff`. The project's Python packages (numpy, scipy, pytest, klayout) are installed into `.venv` by the Makefile on first use.

Two commands cover the normal work:

| Command | What it does |
|---|---|
| `make signoff` | builds every layout and netlist from source into `build/` and runs `signoff run` on every configuration |
| `make check` | runs every test (pytest, and the centroid and ring checks on the build), then `make signoff`; this is what CI calls |

`signoff` is the project's sign-off. It judges DRC, LVS, extraction, the specification rows, the committed views and the planted faults, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list in `signoff/pending`, which CI prints at the end of every run.

Other targets:

| Target | Use |
|---|---|
| `make layout` | writes `build/gds/CELL.gds` and `build/netlists/CELL.spice` for every cell |
| `make netlists` | copies the built netlists over the committed ones in `netlists/` after a generator change |
| `make centroid` | runs the centroid check on every built cell that declares matched groups |
| `make rings` | runs the ring check on every built cell that declares guard rings |
| `make test` | pytest alone |

## Primitive library

Every primitive is a Python function in `crosstrip/layout` that draws a cell into a given KLayout layout and returns the SPICE subcircuit of what it drew, so one call gives both views.

```python
from crosstrip.layout import new_layout, pair

layout = new_layout()
row, subckt = pair(layout, "pair_nmos", "nmos", width=10.0, length=5.0)
row.cell.write("pair_nmos.gds")
print(subckt.text("my script"))
```

| Primitive | Function | Drawn |
|---|---|---|
| Device layer | `draw_row`, `draw_rows` | one or two lines of single-gate PCell fingers, each finger in its own cell with a gate contact row and Metal1 straps to a bank of Metal2 buses, one bus a net. A single line gets a tap strip under the rail bus |
| Pair | `pair` | two devices as ABBA fingers (ABBAABBA for four fingers a device) with a dummy at each end |
| Quad | `quad` | the input pairs of the four-input stage as M1 M2 M3 M4 M4 M3 M2 M1, so both pairs share one centre |
| Cascode mirror | `cascode_mirror` | the NMOS low-voltage cascode mirror, its cascodes above the bank and its mirror devices below it, each line common-centroid |
| Source pair | `source_pair` | the PMOS folding sources above the bank and their cascodes below it, each line common-centroid |
| Substrate ring | `substrate_ring` | a closed p+ ring in pSD around everything a cell holds, tied to its VSS bus |
| N-well ring | `nwell_ring` | a closed n+ ring in n-well around everything a cell holds, tied to its VDD bus |

Each finger has a diffusion of its own, and the fingers of the second half of a line are mirrored, so every device sees the same drain and source sides. A dummy has its own diffusion with gate, drain and source on the rail, and LVS drops it. No dummy shares a diffusion with a device, so no off channel leaks into a drain node. The build extracts every cell it draws and stops on any finger outside the subcircuit whose two diffusions sit on different nets.

In a two-line cell the upper line stands above the bank and the lower line is flipped below it. The bank holds the upper line's buses on top, the rail in the middle and the lower line's buses at the bottom, so the straps of the two lines never run past each other. A net that both lines use (other than the rail) gets a bus in each half, joined by Metal1 jumpers beyond both ends of the fingers, and only the upper bus carries its label. Two-line cells have no tap strip and are wrapped in a ring.

A ring sits 0.4 um outside the outline of the cell it wraps, which covers pSD.j (0.30 um from pSD to an NFET gate) with the ring's 0.03 um of pSD. Its Activ, Cont and Metal1 are 0.4 um wide, drawn as four sides each, with contacts on the centre line at no less than 0.345 um pitch. The substrate ring carries pSD 0.03 um beyond its Activ. The n-well ring sits in one NWell box 0.24 um beyond its Activ (NW.e), which also covers the wrapped cell. The ring's net bus is run out over the left and right sides, with two Via1 a side. The ring functions return a `Ring` with its own cell and the inner and outer outlines of its Activ in um.

Gate lengths under 0.5 um are refused, because the gate contact no longer fits between the two diffusion straps. Finger widths under 0.3 um that are off the 10 nm grid are refused, because the kit's PCell draws them without contacts.

Ports are drawn as Metal2 pin shapes with labels on the buses in the top cell, with the names below.

| Cell | Ports | Devices |
|---|---|---|
| pair_nmos | DA DB GA GB S VSS | MA, MB: sg13_lv_nmos, W = 10 um in two fingers, L = 5 um |
| pair_pmos | DA DB GA GB S VDD | MA, MB: sg13_lv_pmos, W = 10 um in two fingers, L = 5 um |
| quad_nmos | DA DB G1 G2 G3 G4 S12 S34 VSS | M1 (DA, G1, S12), M2 (DB, G2, S12), M3 (DA, G3, S34), M4 (DB, G4, S34): sg13_lv_nmos, 10/5 um in two fingers |
| mirror_nmos | XA YA1 XB YB1 IN OUT VC VSS | MA1 (XA, IN, YA1) and MA2 (YA1, IN, VSS) on the diode side, MB1 (XB, IN, YB1) and MB2 (YB1, IN, VSS) on the output side: sg13_lv_nmos, 2.1/10 um in two fingers; cascodes MCA (IN, VC, XA) and MCB (OUT, VC, XB): 2/1 um in two fingers; inside a substrate ring |
| mirror_pmos | FA FB OA OB VB VC VDD | folding sources MA (FA, VB, VDD) and MB (FB, VB, VDD): sg13_lv_pmos, 5.6/10 um in two fingers; cascodes MCA (OA, VC, FA) and MCB (OB, VC, FB): 4/1 um in two fingers; inside an n-well ring |

The quad meets the plan's input area of W·L ≥ 50 um² a device. M1 and M3 share the folding node DA, and M2 and M4 share DB.

In mirror_nmos, IN is the top of the diode side and the gate of every mirror device, and OUT is the output. Each mirror device is two 2.1/10 um devices in series, 2.1/20 um in all, because the lv models hold only up to L = 10 um. The mirror line is drawn MA1 MB1 MA2 MB2 MB2 MA2 MB1 MA1, so the upper devices of the two stacks, the lower devices and all four share one centre, and the cascodes are drawn ABBA. Its matched groups are MA1 MB1, MA2 MB2, all four mirror devices, and MCA MCB. mirror_pmos matches MA MB and MCA MCB, each ABBA.

These are the plan's strong-inversion loads, the folding sources at I_F = 2 uA and the mirror at I_T = 1 uA, and they stand until the sizing script writes the comparator's sizes. In a hand estimate with the plan's gm/ID of about 8 /V for the loads and 25 /V for the inputs at 0.5 uA, the folding sources give σ(ΔVT) = 2.2/√56 = 0.29 mV at gm = 16 uS, and the mirror 3.9/√42 = 0.60 mV at gm = 8 uS. Referred by their gm to the input device's 12.5 uS, that is 0.38 mV each and 0.54 mV together, inside the 0.6 mV load target. The cascode sizes are starting values (moderate inversion at 1 uA, about 0.14 V of VDSAT in a hand estimate) and have not been simulated.

## Centroid check

```
python -m crosstrip.checks.centroid build/gds/quad_nmos.gds netlists/quad_nmos.spice
```

The check extracts every gate finger of the top cell with klayout.db and names its nets from the top cell's labels. It assigns each finger to a device of the subcircuit by kind, gate net and diffusion nets, so a mirror's diode and output or the quad's M2 and M3 are told apart although they share a gate net. The generator declares the matched groups as `* match` lines at the head of the netlist. For each group, the width-weighted centres of its devices must lie within one 5 nm grid step of each other, and every device of the group must resolve to at least one finger. The check prints each group's centres and distance, ends with `centroid: PASS` or `centroid: FAIL`, and exits with 0, 1 on a failure, or 2 when an input cannot be read.

## Ring check

```
python -m crosstrip.checks.ring build/gds/mirror_nmos.gds netlists/mirror_nmos.spice
```

The generator declares each ring at the head of the netlist as a `* ring` line, with the ring's own cell and the devices it guards. For each ring the check takes the shapes of the ring cell in the top cell's frame and requires its Activ, its Cont and its Metal1 each to merge into one piece with exactly one hole. Contacts are joined where neighbours are at most 0.36 um apart (twice Cnt.b), so one missing contact already opens the chain. A p+ ring out of NWell is a substrate ring and guards NMOS devices, and an n+ ring in NWell is an n-well ring and guards PMOS devices. Every guarded device must be of that kind, must resolve to all its fingers (identified as in the centroid check), and every gate finger must lie within the holes of all three loops. The check prints each loop, the inner outline and enclosed area, and each guarded device, ends with `ring: PASS` or `ring: FAIL`, and exits with 0, 1 on a failure, or 2 when an input cannot be read or the netlist declares no ring.

A ring with one side deleted still forms one connected piece, so it extracts as one net, and LVS and extraction cannot see the gap. Only the ring check catches it.

## Results

The figures below come from `signoff run signoff/detector.toml` (signoff 1.6c) at the commit that added the mirrors and rings, on extracted netlists with parasitics "rc".

| Cell | DRC | LVS | Area (um²) | Wiring capacitance (fF) |
|---|---|---|---|---|
| pair_nmos | clean | 2 devices, 6 ports match | 384.85 | 53.94 |
| pair_pmos | clean | 2 devices, 6 ports match | 415.46 | 56.39 |
| quad_nmos | clean | 4 devices, 9 ports match | 735.71 | 127.18 |
| mirror_nmos | clean | 6 devices, 8 ports match | 1385.39 | 236.39 |
| mirror_pmos | clean | 4 devices, 7 ports match | 1023.16 | 128.93 |

The same run catches the planted aabb_pair and ring_gap faults. `make rings` at the same commit passes the ring check on both mirrors. In its output mirror_nmos's ring encloses 113.92 by 11.21 um (1277.04 um²) and mirror_pmos's 69.38 by 13.20 um (915.82 um²), which `tests/test_ring.py` holds against a hand calculation from the finger pitch, the bus bank and the ring spacing. The specification rows of the detector stay open until the comparator is built and measured, and `signoff/pending` lists them with the parts still to be built.

## Faults

| Fault | Planted | Caught by |
|---|---|---|
| aabb_pair | `tests/faults/aabb_pair.patch` makes the pair generator draw AABB | `make centroid`, which prints `centroid: FAIL` |
| ring_gap | `tests/faults/ring_gap.py` deletes the top side of mirror_nmos's substrate ring (Activ, pSD, Cont and Metal1) in the built GDS | the ring check on that GDS, which prints `ring: FAIL` |

The tests also move fingers in copies of the built GDS: the pair redrawn as AABB (two finger pitches off, 11.96 um for these fingers in a hand calculation that `tests/test_centroid.py` holds the check's figure to), the quad reordered as M1 M3 M3 M4 M4 M2 M2 M1, a device deleted from a group, and one finger moved 8 nm and 12 nm, either side of the one-step limit. For the mirrors they move the diode and output fingers of mirror_nmos to AABB (MA1 and MB1 six pitches of 10.98 um apart, MA2 and MB2 two), the folding sources of mirror_pmos to AABB, and the cascodes of both to AABB. For the rings they delete one side of a ring on Activ, Cont or Metal1 alone, draw one more device 5 um outside a ring that claims to guard it, and declare a PMOS device in a substrate ring.

## Repository

| Path | Content |
|---|---|
| crosstrip/layout | primitive library |
| crosstrip/checks | centroid and ring checks |
| crosstrip/build.py | builds every cell of the detector configuration |
| netlists/ | subcircuits written by the generators, held equal to the build by `[[rebuilt]]` |
| signoff/ | detector.toml, the locked limits and the open list |
| tests/ | pytest, with cases/ and faults/ |

The files `signoff/*.limits.toml` are copies of the locked specification, made with `rsync -rl --exclude pending ../shared/lock/ .`. Do not edit them.
