# crosstrip

crosstrip is the load-transient detector of a radiation-hardened buck controller. It watches the converter's feedback voltage and tells a real load step from a single-event transient on the error amplifier output, on IHP SG13G2 1.2 V devices. The detector is drawn with a layout-primitive library of our own over the kit's SG13_dev PCells, and this release starts with that library: the common-centroid pair and the two-pair quad of the comparator's input stage, with the centroid check that guards their matching.

## Getting started

You need the machine's EDA tools on PATH (ngspice, Magic, Netgen, KLayout), the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3.11 with `venv`, and the sign-off tool `signoff`. The project's Python packages (numpy, scipy, pytest, klayout) are installed into `.venv` by the Makefile on first use.

Two commands cover the normal work:

| Command | What it does |
|---|---|
| `make signoff` | builds every layout and netlist from source into `build/` and runs `signoff run` on every configuration |
| `make check` | runs every test (pytest and the centroid check on the build), then `make signoff`; this is what CI calls |

`signoff` is the project's sign-off. It judges DRC, LVS, extraction, the specification rows, the committed views and the planted faults, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list in `signoff/pending`, which CI prints at the end of every run.

Other targets:

| Target | Use |
|---|---|
| `make layout` | writes `build/gds/CELL.gds` and `build/netlists/CELL.spice` for every cell |
| `make netlists` | copies the built netlists over the committed ones in `netlists/` after a generator change |
| `make centroid` | runs the centroid check on every built cell that declares matched groups |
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
| Device layer | `draw_row` | a row of single-gate PCell fingers at one pitch, each finger in its own cell with a gate contact row and Metal1 straps down to a bank of Metal2 buses, one bus a net, with a tap strip under the rail bus |
| Pair | `pair` | two devices as ABBA fingers (ABBAABBA for four fingers a device) with a dummy at each end |
| Quad | `quad` | the input pairs of the four-input stage as M1 M2 M3 M4 M4 M3 M2 M1, so both pairs share one centre |

Each finger has a diffusion of its own, and the fingers of the second half of a row are mirrored, so every device sees the same drain and source sides. A dummy has its own diffusion with gate, drain and source on the rail, and LVS drops it. No dummy shares a diffusion with a device, so no off channel leaks into a drain node. The build extracts every cell it draws and stops on any finger outside the subcircuit whose two diffusions sit on different nets.

Gate lengths under 0.5 um are refused, because the gate contact no longer fits between the two diffusion straps. Finger widths under 0.3 um that are off the 10 nm grid are refused, because the kit's PCell draws them without contacts.

Ports are drawn as Metal2 pin shapes with labels on the buses in the top cell, with the names below.

| Cell | Ports | Devices |
|---|---|---|
| pair_nmos | DA DB GA GB S VSS | MA, MB: sg13_lv_nmos, W = 10 um in two fingers, L = 5 um |
| pair_pmos | DA DB GA GB S VDD | MA, MB: sg13_lv_pmos, W = 10 um in two fingers, L = 5 um |
| quad_nmos | DA DB G1 G2 G3 G4 S12 S34 VSS | M1 (DA, G1, S12), M2 (DB, G2, S12), M3 (DA, G3, S34), M4 (DB, G4, S34): sg13_lv_nmos, 10/5 um in two fingers |

The quad meets the plan's input area of W·L ≥ 50 um² a device. M1 and M3 share the folding node DA, and M2 and M4 share DB.

## Centroid check

```
python -m crosstrip.checks.centroid build/gds/quad_nmos.gds netlists/quad_nmos.spice
```

The check extracts every gate finger of the top cell with klayout.db and names its nets from the top cell's labels. It assigns each finger to a device of the subcircuit by kind, gate net and diffusion nets, so a mirror's diode and output or the quad's M2 and M3 are told apart although they share a gate net. The generator declares the matched groups as `* match` lines at the head of the netlist. For each group, the width-weighted centres of its devices must lie within one 5 nm grid step of each other, and every device of the group must resolve to at least one finger. The check prints each group's centres and distance, ends with `centroid: PASS` or `centroid: FAIL`, and exits with 0, 1 on a failure, or 2 when an input cannot be read.

## Results

The figures below come from `signoff run signoff/detector.toml` (signoff 1.6c) at the commit that added this table, on extracted netlists with parasitics "rc".

| Cell | DRC | LVS | Area (um²) | Wiring capacitance (fF) |
|---|---|---|---|---|
| pair_nmos | clean | 2 devices, 6 ports match | 384.85 | 53.94 |
| pair_pmos | clean | 2 devices, 6 ports match | 415.46 | 56.39 |
| quad_nmos | clean | 4 devices, 9 ports match | 735.71 | 127.18 |

The same run catches the planted aabb_pair fault. The specification rows of the detector stay open until the comparator is built and measured, and `signoff/pending` lists them with the parts still to be built.

## Faults

| Fault | Planted | Caught by |
|---|---|---|
| aabb_pair | `tests/faults/aabb_pair.patch` makes the pair generator draw AABB | `make centroid`, which prints `centroid: FAIL` |

The tests also move fingers in copies of the built GDS: the pair redrawn as AABB (two finger pitches off, 11.96 um for these fingers in a hand calculation that `tests/test_centroid.py` holds the check's figure to), the quad reordered as M1 M3 M3 M4 M4 M2 M2 M1, a device deleted from a group, and one finger moved 8 nm and 12 nm, either side of the one-step limit.

## Repository

| Path | Content |
|---|---|
| crosstrip/layout | primitive library |
| crosstrip/checks | centroid check |
| crosstrip/build.py | builds every cell of the detector configuration |
| netlists/ | subcircuits written by the generators, held equal to the build by `[[rebuilt]]` |
| signoff/ | detector.toml, the locked limits and the open list |
| tests/ | pytest, with cases/ and faults/ |

The files `signoff/*.limits.toml` are copies of the locked specification, made with `rsync -rl --exclude pending ../shared/lock/ .`. Do not edit them.
