# crosstrip

crosstrip is the load-transient detector of a radiation-hardened buck controller. It watches the converter's feedback voltage and tells a real load step from a single-event transient on the error amplifier output, on IHP SG13G2 1.2 V devices. The detector is drawn with a layout-primitive library of our own over the kit's SG13_dev PCells, and this release starts with that library: the common-centroid pair and the two-pair quad of the comparator's input stage, the cascode mirrors of its folded load, the guard rings that enclose every analog section, and the cap_cmim array for bias decoupling and ratioed capacitors, with the centroid check that guards their matching, the ring check that guards the rings and the capacitance check that holds the array against the kit model's area and perimeter terms. Every primitive is signed off at the detector's sizes and at both ends of the sizes it draws. The comparator, the detector's central block, is sized by a hand-analysis script on a fit of the kit's models, drawn whole from the library's primitives with the same sizes file as its schematic, and measured on its extracted netlist at nine corners. The bias generator with its BIAS_OK supervisor and the enable and blanking logic, with its Verilog model, are drawn and signed off on their extracted netlists. The detector is drawn whole from these blocks, but its own rows are still measured on its schematic, because its extracted netlist makes the benches four to five times slower (Bench run time). A threshold and delay script tells you, from a signoff run, which divider ratios of your converter the detector serves. The non-overlapping gate driver of the power stage is sized by its own hand-analysis script, drawn from the library's gate rows and signed off on its extracted netlist at nine corners in its own configuration.

## Getting started

You need the machine's EDA tools on PATH (ngspice, Magic, Netgen, KLayout, Icarus Verilog and Verilator), the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3.11 with `venv`, and the sign-off tool `signoff`. The project's Python packages (numpy, scipy, pytest, klayout) are installed into `.venv` by the Makefile on first use.

Two commands cover the normal work:

| Command | What it does |
|---|---|
| `make signoff` | builds every layout and netlist from source into `build/` and runs `signoff run` on every configuration |
| `make check` | runs every test (pytest, the Icarus testbench of the logic, and the centroid, ring, latch-up, capacitance and saturation checks), then `make signoff`, then `make fftiming` on the flip-flop bench's run log and `make threshold` on the report and delay bench's logs that the signoff run leaves, printing the time of each; this is what CI calls |

`signoff` is the project's sign-off. It judges DRC, LVS, extraction, the specification rows, the committed views and the planted faults, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list in `signoff/pending`, which CI prints at the end of every run.

Other targets:

| Target | Use |
|---|---|
| `make layout` | writes `build/gds/CELL.gds` and `build/netlists/CELL.spice` for every cell, and `build/whole/detector.spice`, the detector's schematic with its blocks' subcircuits for the layout checks |
| `make netlists` | copies the built netlists over the committed ones in `netlists/` after a generator change |
| `make centroid` | runs the centroid check on every built cell that declares matched groups |
| `make rings` | runs the ring check on every built cell that declares guard rings |
| `make latchup` | runs the latch-up check on every built cell that holds MOS Activ |
| `make capacitance` | extracts each cap array with `signoff extract` and holds its capacitance against the kit model's area and perimeter terms |
| `make pictures` | draws the pictures of the primitives and of the drawn blocks in `doc/pictures` from the built GDS |
| `make kit` | fits the kit's lv MOS models at the nine corners into `build/design/kit.toml` |
| `make design` | runs the sizing scripts of the comparator and the gate driver on `design/kit.toml` and writes `build/design/comparator.toml`, `bias.toml` and `gate_driver.toml` |
| `make comparator` | draws the comparator and rewrites its schematic from `design/comparator.toml`, copying the schematic into `netlists/` |
| `make gate-driver` | draws the gate driver and rewrites `netlists/gate_driver.spice` from `design/gate_driver.toml` |
| `make saturation` | checks the saturation margin of every comparator device at its trip point |
| `make threshold` | runs the threshold and delay script on the example converter and the last signoff run, and the direct sweep of its thresholds on the extracted comparator |
| `make test` | pytest alone, after `make cosim` |
| `make logic` | compiles the logic's Verilog model with its testbench in Icarus and runs it |
| `make cosim` | compiles the Verilog model with vlnggen (Verilator) into `build/logic/detector_logic.so` for d_cosim and checks its port order against the logic bench |
| `make logic-schematic`, `make logic-bench` | draw the logic and rewrite `netlists/logic.spice`, and rewrite `benches/logic.sp` with `benches/logic_model.cir`, from their generators |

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
| Device layer | `draw_row`, `draw_rows` | one or two lines of single-gate PCell fingers, each finger in its own cell with a gate contact row and Metal1 straps to a bank of Metal2 buses, one bus a net. A single line gets a tap strip under the rail bus. A finger may take a width of its own on the line's baseline and pitch, and a bus list may leave a track free (None) |
| Pair | `pair` | two devices as ABBA fingers (ABBAABBA for four fingers a device) with a dummy at each end |
| Quad | `quad` | the input pairs of the four-input stage as M1 M2 M3 M4 M4 M3 M2 M1, so both pairs share one centre; each device may take its own width (`widths`), and `spaced=True` leaves a free track under each drain bus |
| Cascode mirror | `cascode_mirror` | the NMOS low-voltage cascode mirror, its cascodes above the bank and its mirror devices below it, each line common-centroid |
| Source pair | `source_pair` | the PMOS folding sources above the bank and their cascodes below it, each line common-centroid |
| Ratioed pair | `ratioed_pair` | two devices in ratio 1 : K on one line, the second with K times the first's fingers, in a mirror-symmetric order (B B A B B repeated for K = 4) that puts both centres on the line's axis, with a dummy at each end; their cascodes may take a second line above the bank in the same kind of order |
| Substrate ring | `substrate_ring` | a closed p+ ring in pSD around everything a cell holds, tied to its VSS bus |
| N-well ring | `nwell_ring` | a closed n+ ring in n-well around everything a cell holds, tied to its VDD bus |
| Short-gate style | `short_row`, `short_cell` | devices of 0.13 to 0.5 um gate length, each finger a PCell on its own diffusion with its gate run past the diffusion's top end to a contacted poly head, a Metal1 riser up to a bank of gate buses above the fingers, and drain and source straps down to a bank below; a gate this short leaves no room for the long style's contact between the straps. One row, or a PMOS row above an NMOS row turned over so the two taps face each other. A net with more than one bus is joined by a Metal3 line beyond the fingers with a Via2 on each bus, since between two rows a Metal1 join would cross the taps' Metal1 and a Metal2 join the other buses; a single row is joined the same way |
| Routing | `Router`, `buses`, `strip_labels` (`crosstrip/layout/route.py`) | Metal3 columns that drop a Via2 onto each Metal2 bus of a net, and Metal4 trunks with a Via3 on each column where no one column reaches every bus, on vertical and horizontal tracks at 0.6 um pitch, so two wires of different nets never share a track where their spans meet; Metal3 that a cell already holds is kept clear of, and a port gets a Metal4 pin where its trunk meets the cell's edge |
| Gate row | `gate_row`, `gate_cell` and the gates `inverter`, `nand`, `nor`, `aoi22`, `flip_flop` (`crosstrip/layout/gates.py`) | logic gates in the short-gate style, each a cell of its PMOS row above its NMOS row with a Metal2 bus a net, placed side by side with their VDD buses level, so that the VDD and VSS rails, their tap strips and one n-well run the row's length through the gaps between gates; the nets between gates are routed above the row by the block that places it |
| Cap array | `cap_array` | two capacitors A and B of cap_cmim units in a given unit ratio, common-centroid in rows, inside a ring of dummy units, over one shared bottom plate |
| Resistor | `resistor` | equal rppd segments side by side, joined head to head on Metal1 into one series string, with a dummy segment at each end on the rail and a tap strip under the rail bus |

Each finger has a diffusion of its own, and the fingers of the second half of a line are mirrored, so every device sees the same drain and source sides. A dummy has its own diffusion with gate, drain and source on the rail, and LVS drops it. No dummy shares a diffusion with a device, so no off channel leaks into a drain node. The build extracts every cell it draws and stops on any finger outside the subcircuit whose two diffusions sit on different nets.

In a two-line cell the upper line stands above the bank and the lower line is flipped below it. The bank holds the upper line's buses on top, the rail in the middle and the lower line's buses at the bottom, so the straps of the two lines never run past each other. A net that both lines use (other than the rail) gets a bus in each half, joined by Metal1 jumpers beyond both ends of the fingers, and only the upper bus carries its label. A net of one line only has a bus across that line alone, 1.5 um past its end fingers, so the cascodes' nets of the mirrors are no longer than the cascode line. Two-line cells have no tap strip and are wrapped in a ring.

A ring sits 0.4 um outside the outline of the cell it wraps, which covers pSD.j (0.30 um from pSD to an NFET gate) with the ring's 0.03 um of pSD. Its Activ, Cont and Metal1 are 0.4 um wide, drawn as four sides each, with contacts on the centre line at no less than 0.345 um pitch. The substrate ring carries pSD 0.03 um beyond its Activ. The n-well ring sits in one NWell box 0.24 um beyond its Activ (NW.e), which also covers the wrapped cell. The ring's net bus is run out over the left and right sides, with two Via1 a side. The ring functions return a `Ring` with its own cell and the inner and outer outlines of its Activ in um.

Finger widths under 0.3 um that are off the 10 nm grid are refused with their own message, because the kit's PCell draws them without contacts.

The short-gate style is for the power-down switches, INV1 and the logic, whose gates are too short for the long style's contact between the straps. Its gate head is a 0.3 um poly square 0.18 um past the top of the Activ box, with one contact 0.25 um past it, so its Metal1 pad keeps M1.b's 0.18 um from the straps that the kit's PCell runs to the top of the diffusion. A net with more than one bus (a gate net that is also a drain or source net, or a net of both rows) is joined by a Metal3 line beyond the fingers with a Via2 on each of its buses, because between two rows a Metal1 join would cross the taps' Metal1 and a Metal2 join the other buses, and a single row takes the same join. Each row has its tap strip under its rail. Under 0.3 um the kit's PCell widens the diffusion's ends to hold the contacts, and signoff's LVS matches short_nmos_min and short_pmos_min at their 0.15 um channel width. `ShortMos(name, drain, gate, source, width, length, fingers)` gives a device, and its bulk is the row's rail (VSS or VDD):

```python
from crosstrip.layout import new_layout
from crosstrip.layout.short import ShortMos, short_cell

layout = new_layout()
row, subckt = short_cell(layout, "inv", [("pmos", [ShortMos("MP", "Y", "A", "VDD", 0.6, 0.13)]),
                                         ("nmos", [ShortMos("MN", "Y", "A", "VSS", 0.3, 0.13)])])
```

Ports of the MOS cells and the resistors are drawn as Metal2 pin shapes with labels on the buses in the top cell, and those of the cap arrays on TopMetal2 and Metal5, with the names below.

| Cell | Ports | Devices |
|---|---|---|
| pair_nmos | DA DB GA GB S VSS | MA, MB: sg13_lv_nmos, W = 10 um in two fingers, L = 5 um |
| pair_pmos | DA DB GA GB S VDD | MA, MB: sg13_lv_pmos, W = 10 um in two fingers, L = 5 um |
| quad_nmos | DA DB G1 G2 G3 G4 S12 S34 VSS | M1 (DA, G1, S12), M2 (DB, G2, S12), M3 (DA, G3, S34), M4 (DB, G4, S34): sg13_lv_nmos, 10/5 um in two fingers |
| mirror_nmos | XA YA1 XB YB1 IN OUT VC VSS | MA1 (XA, IN, YA1) and MA2 (YA1, IN, VSS) on the diode side, MB1 (XB, IN, YB1) and MB2 (YB1, IN, VSS) on the output side: sg13_lv_nmos, 2.1/10 um in two fingers; cascodes MCA (IN, VC, XA) and MCB (OUT, VC, XB): 2/1 um in two fingers; inside a substrate ring |
| mirror_pmos | FA FB OA OB VB VC VDD | folding sources MA (FA, VB, VDD) and MB (FB, VB, VDD): sg13_lv_pmos, 5.6/10 um in two fingers; cascodes MCA (OA, VC, FA) and MCB (OB, VC, FB): 4/1 um in two fingers; inside an n-well ring |
| ratioed_nmos | NG Y NC NP VSS NR | the bias generator's reference from design/bias.toml, every finger 10/1 um sg13_lv_nmos: MN1 (NG, NG, VSS) in four fingers and MN2 (Y, NG, NR) in sixteen; cascodes MN3 (NC, NC, NG) in four fingers and MN4 (NP, NC, Y) in sixteen; inside a substrate ring, 47.92 x 28.22 um drawn |
| cap_bias | A B BOT | CA (A, BOT) and CB (B, BOT): four 10 x 10 um cap_cmim units each, 0.61 pF each from the model's terms, in one row A B A B B A B A; 22 dummy units (BOT, BOT) around them |
| resistor_bias | NR NRB VSS | the bias generator's resistor R of design/bias.toml, one rppd segment of 1 x 146.8 um, R1 (NR, NRB), bulk VSS; a dummy segment (VSS, VSS) at each end |
| comparator_inv1 | VDD VSS OP PD OUT OB | INV1 of design/comparator.toml, a NOR of OB and PD: MO1 (OP, PD, VDD) 1.9/0.13 um and MO2 (OUT, OB, OP) 0.6/0.5 um, sg13_lv_pmos; MO3 (OUT, OB, VSS) 0.3/0.5 um and MO4 (OUT, PD, VSS) 0.3/0.13 um, sg13_lv_nmos |
| comparator_switches | VDD VSS VB PDB PD VSW IB | the power-down devices of design/comparator.toml: MPU (VB, PDB, VDD) and MPI (PDB, PD, VDD), 0.3/0.13 um sg13_lv_pmos; MSW (VSW, PDB, VSS) 1/0.13 um, MNT (IB, PD, VSS) and MNI (PDB, PD, VSS) 0.3/0.13 um, sg13_lv_nmos |
| gate_inverter, gate_nand2, gate_nand3, gate_nor2, gate_nor3, gate_aoi22 | VDD, VSS, then each net as the devices name it: the output Y, the inputs A, B, C (A1, A2, B1, B2 for the AOI22) and the inner nets of a series stack | one gate of each kind the logic uses, on nets named for their pins: every NMOS 0.3/0.13 um sg13_lv_nmos and every PMOS 0.6/0.13 um sg13_lv_pmos, as in netlists/logic.spice |
| gate_flip_flop | VDD, VSS, D, CK, CLRB, Q, QB and its inner nets: F_A, F_S, F_R, F_B and the nodes of its series stacks | the logic's six-NAND rising-edge flip-flop with clear as one gate-row cell, 16 PMOS and 16 NMOS at the logic's sizes |

The quad meets the plan's input area of W·L ≥ 50 um² a device. M1 and M3 share the folding node DA, and M2 and M4 share DB.

In mirror_nmos, IN is the top of the diode side and the gate of every mirror device, and OUT is the output. Each mirror device is two 2.1/10 um devices in series, 2.1/20 um in all, because the lv models hold only up to L = 10 um. The mirror line is drawn MA1 MB1 MA2 MB2 MB2 MA2 MB1 MA1, so the upper devices of the two stacks, the lower devices and all four share one centre, and the cascodes are drawn ABBA. Its matched groups are MA1 MB1, MA2 MB2, all four mirror devices, and MCA MCB. mirror_pmos matches MA MB and MCA MCB, each ABBA.

In ratioed_nmos both lines read B B A B B four times, MN2 MN2 MN1 MN2 MN2 below the bank and MN4 MN4 MN3 MN4 MN4 above it, so MN1 and MN2 share one centre and MN3 and MN4 another, and each device has half its fingers in either mirrored half. Its matched groups are MN1 MN2 and MN3 MN4, which the centroid check weighs by width like any other group. `ratioed_pair` refuses an odd finger count for the unit device. With an odd ratio as well no order can share a centre, and with an even one a finger would stand on the axis with no mirrored partner.

These are the plan's strong-inversion loads, the folding sources at I_F = 2 uA and the mirror at I_T = 1 uA, and they stand until the sizing script writes the comparator's sizes. In a hand estimate with the plan's gm/ID of about 8 /V for the loads and 25 /V for the inputs at 0.5 uA, the folding sources give σ(ΔVT) = 2.2/√56 = 0.29 mV at gm = 16 uS, and the mirror 3.9/√42 = 0.60 mV at gm = 8 uS. Referred by their gm to the input device's 12.5 uS, that is 0.38 mV each and 0.54 mV together, inside the 0.6 mV load target. The cascode sizes are starting values (moderate inversion at 1 uA, about 0.14 V of VDSAT in a hand estimate) and have not been simulated.

### Cap array

`cap_array(layout, name, units=(na, nb), unit=(w, l), rows=1, nets=("A", "B", "BOT"))` draws na units of capacitor A and nb of capacitor B, each unit one cap_cmim PCell of w by l um, and returns the array and its subcircuit. The units stand in rows at one pitch, with one more row above and below and one more column at each end of dummy units, so every active unit sees the same neighbours.

The units are dealt so that a half turn about the array's centre maps every unit onto one of its own capacitor, which puts the centres of A and B on the array's centre. The first half of the units in raster order is dealt along a serpentine path in the ratio of the two counts, and the second half repeats it turned. When the total is odd, the capacitor with the odd count takes the centre unit. Counts that cannot share a centre (an even total with odd counts, such as 1 and 3) are refused, and so are counts that do not fill the rows.

The top plates run on TopMetal1 channels between the rows, 3 um from the plates, which is wider than TM1.b's 1.64 um because the channel's side coupling to the other capacitor's plates falls from about 82 to 49 aF/um when read from Magic's sidewall term for TopMetal1 (162 aF/um over the spacing plus 0.34 um). The channels carry A and B in turn from the top, and each active unit reaches the channel of its own capacitor above or below it by a 2 um stub. The A channels end in TopVia2 under a TopMetal2 bus on the left, which carries the A port, and the B channels under one on the right, which carries B. The array takes an odd number of rows, so that A and B get the same number of channels and the same length of wiring. The bottom plates are one Metal5 strip a row, joined by Metal5 margins on all four sides, and the BOT port sits at the lower left corner. Each dummy's top plate runs outwards by a stub to a TopVia1 on the Metal5 margin, so both its plates sit on BOT.

The subcircuit writes each capacitor as one cap_cmim line with its units in m, top plate first as the kit's LVS reads it, and the dummies as a third capacitor CD from BOT to BOT. Magic extracts the dummies as well, and LVS merges the parallel units of each capacitor, so A, B and the dummies compare as three devices. The netlist declares CA and CB as a matched group, and the centroid check finds each MIM unit in the GDS and names its capacitor by its top and bottom plate nets, weighting the units by area.

Unit sides under 2.4 um are refused: the kit's PCell then fits one Vmim and draws a top plate 1.26 um wide, under TM1.a's 1.64 um. A bare 2.3 um unit gave one TM1.a error in the kit's deck in a signoff DRC run made while this generator was written (the run is not kept in the project). Sides off the 10 nm grid are refused too.

### Resistor

`resistor(layout, name, width, length, segments, a="A", b="B", rail="VSS")` draws segments rppd PCells of width by length um each, with b = 0, and returns a `Row` and the subcircuit. The segments stand upright at a pitch of their width plus 1 um, between a dummy segment at each end of the same size. Their Metal1 heads are joined into a serpentine from a to b: the first segment's top head to the second's top head, the second's bottom head to the third's, and so on. A bar over two heads, as the PCell's own serial joins draw it, keeps to the heads' 0.3 um height.

The Metal2 buses lie below the line, a on top, then b, then the rail, 0.6 um apart, and a tap strip under the rail bus ties the substrate, the resistors' bulk, to the rail. a runs down from the first segment's bottom head. b runs down from the last segment's bottom head after an even number of segments; after an odd number it runs from the top head down the gap beyond the last segment. Each dummy's two heads reach out to a wire beyond the line, down to the rail bus. Every wire is 0.3 um of Metal1 and lands on its bus with one Via1. b may be the rail itself, for a string that ends on VSS, and the rail bus then carries both.

The gap of 1 um between segments follows the PCell's layers: its SalBlock reaches 0.2 um past the poly on each side, so Sal.b (0.42 um) needs 0.82 um, and EXTB.b and pSD.b need less. The remaining 0.18 um leaves a wire down the gap 0.37 um from the heads either side. A copy of resistor_bias drawn with a 0.6 um gap failed pSD.b, EXTB.b, EXTB.c, Sal.b and M1.b in a signoff DRC run made while this generator was written (the run is not kept in the project).

The subcircuit has one rppd line a segment in string order, on nets a, R_1, R_2, ... b, with the rail as bulk, so the model counts both heads of every segment. The dummies are left out: signoff's LVS drops a resistor whose two ends sit on one net, after merging series resistors. `crosstrip.layout.extract.extract_bodies` finds every rppd body (PolyRes, 128/0) in a GDS with the nets of its two heads, and the build stops on a body that joins two nets and stands for no resistor of the subcircuit. The nets inside the string carry no label, so a net of the subcircuit that is no port matches any unlabelled head there.

### Sizes each generator draws

Every generator refuses a size outside its span with an error that names the span and its reason, and the build draws each primitive at both ends, so both ends are signed off in DRC, LVS and extraction. The spans are in `crosstrip/layout/sizes.py`.

| Size | Smallest | Largest | Reason |
|---|---|---|---|
| gate length (long-gate style) | 0.5 um | 10 um | the gate contact fits between the diffusion straps from 0.5 um; the lv models hold to 10 um |
| finger width (long-gate style) | 0.3 um | 10 um | analog fingers of 0.3 um or more; the lv models hold to 10 um a finger |
| fingers a device (pair, quad, mirrors, the ratioed pair's unit device) | 2 | 4 | two make a common-centroid pair; the plan's devices need no more than four |
| mirror devices in series | 1 | 3 | three 10 um devices make a 30 um gate |
| device ratio (ratioed pair) | 1 | 8 | a ratio of 1 is a plain pair; past 8 each doubling of the ratioed device adds a third or less to the beta multiplier's n UT ln K |
| gate length (short-gate style) | 0.13 um | 0.5 um | the kit's least length, up to where the long style takes over |
| finger width (short-gate style) | 0.15 um | 10 um | the kit's least width, drawn with widened contact ends; the lv models hold to 10 um a finger |
| fingers a short-gate device | 1 | 48 | switches and logic need one; 48 hold the gate driver's last stages, whose widest device is 444 um |
| cap_cmim unit side | 2.4 um | 10 um | the PCell's top plate breaks TM1.a under 2.4 um; larger capacitors take more units |
| rows of cap units | 1 | 3 | odd only |
| units in the two capacitors | 3 | 30 | the fewest that can share a centre; 30 units of 10 um hold 4.5 pF |
| rppd segment width | 0.5 um | 10 um | the kit's least width (Rppd.a), under which its PCell draws a wider body than asked; ten times the bias resistor's 1 um |
| rppd segment length | 0.5 um | 150 um | the kit's least SalBlock length (Rppd.e), up to the bias generator's R in one segment; a longer resistor takes more segments |
| rppd segments | 1 | 32 | one is a plain resistor between its dummies; 32 of the longest segment hold 4.8 mm, eight times the bias generator's RH |

| Cell | Drawn |
|---|---|
| pair_nmos_min, pair_pmos_min, quad_nmos_min | two fingers a device of 0.3/0.5 um |
| pair_nmos_max, pair_pmos_max, quad_nmos_max | four fingers a device of 10/10 um |
| mirror_nmos_min, mirror_pmos_min | every device two fingers of 0.3/0.5 um, one mirror device a side, in the smallest rings (inner outlines 13.00 x 8.56 um and 12.38 x 9.00 um) |
| mirror_nmos_max, mirror_pmos_max | every device four fingers of 10/10 um, three mirror devices in series a side, in the largest rings (inner outlines 289.60 x 30.36 um and 113.30 x 28.40 um) |
| ratioed_nmos_min | the bias reference's devices at ratio 1, every device two fingers of 0.3/0.5 um, in a ring of 12.38 x 7.96 um inner outline |
| ratioed_nmos_max | ratio 8, MN1 and MN3 four fingers and MN2 and MN4 32 fingers of 10/10 um, in a ring of 420.74 x 27.36 um inner outline |
| short_nmos_min, short_pmos_min | one device M (D, G, S) of one 0.15/0.13 um finger |
| short_nmos_max, short_pmos_max | one device M (D, G, S) of 48 10/0.5 um fingers |
| cap_min | one row B A B of 2.4 um units, one unit of A and two of B |
| cap_max | three rows of ten 10 um units, ten of A and twenty of B |
| resistor_min | one rppd segment of 0.5 x 0.5 um from A to B |
| resistor_max | 32 rppd segments of 10 x 150 um from A to B |

The ring outlines are the ones `make rings` printed at the commit that added these cells.

The smallest two-line cells put a dummy's three terminal pads on the rail bus 0.15 um apart, under M1.b's 0.18 um, in a first DRC run of mirror_nmos_min and mirror_pmos_min. A finger now joins the pads of terminals that land on one bus, and both cells are clean.

### Pictures

The pictures are drawn by `make pictures` from the built GDS with the kit's layer colours, one a primitive, and each PNG names its generator in a text chunk. Redraw them after a generator change.

| | |
|---|---|
| Pair (pair_nmos) | ![pair_nmos](doc/pictures/pair_nmos.png) |
| Quad (quad_nmos) | ![quad_nmos](doc/pictures/quad_nmos.png) |
| Cascode mirror in a substrate ring (mirror_nmos) | ![mirror_nmos](doc/pictures/mirror_nmos.png) |
| Source pair in an n-well ring (mirror_pmos) | ![mirror_pmos](doc/pictures/mirror_pmos.png) |
| Ratioed pair with its cascodes in a substrate ring (ratioed_nmos) | ![ratioed_nmos](doc/pictures/ratioed_nmos.png) |
| Cap array (cap_bias) | ![cap_bias](doc/pictures/cap_bias.png) |
| Cap array, smallest (cap_min) | ![cap_min](doc/pictures/cap_min.png) |
| Resistor: the bias resistor in one segment (resistor_bias) | ![resistor_bias](doc/pictures/resistor_bias.png) |
| Short-gate cell: the comparator's INV1 (comparator_inv1) | ![comparator_inv1](doc/pictures/comparator_inv1.png) |
| Short-gate cell: the comparator's power-down switches (comparator_switches) | ![comparator_switches](doc/pictures/comparator_switches.png) |
| The comparator drawn whole (comparator) | ![comparator](doc/pictures/comparator.png) |
| The bias generator drawn whole (bias) | ![bias](doc/pictures/bias.png) |
| Gate row cell: the six-NAND flip-flop with clear (gate_flip_flop) | ![gate_flip_flop](doc/pictures/gate_flip_flop.png) |
| The enable and blanking logic drawn whole: the powered gates, the counter on VDDC and its header (logic) | ![logic](doc/pictures/logic.png) |
| The detector drawn whole: comparators A and B mirrored about the bias generator, the logic above it (detector) | ![detector](doc/pictures/detector.png) |
| The gate driver drawn whole: GP's chain, the NOR pair with its delay stages, and GN's chain (gate_driver) | ![gate_driver](doc/pictures/gate_driver.png) |

## Comparator

Both comparators of the detector are one cell. Its output goes high when V(IN4) − V(IN3) > V(IN1) − V(IN2), so comparator A (IN1 = VH, IN2 = IN3 = VREF, IN4 = VFB) trips 10 mV above VREF and comparator B (IN1 = VFB, IN4 = VL) 10 mV below it. The two NMOS input pairs of the quad fold into PMOS folding sources of 2·I_T, each folding node taking one drain of each pair. PMOS cascodes carry the two branches down to a low-voltage NMOS cascode mirror, whose output node drives INV1. The bias generator sources the reference current into IB, a diode-connected NMOS (MREF) sinks it, and the tails, the VB leg and the VCP leg copy it. The VB leg's PMOS diode sets the folding sources' gate, a diode stack on the VCP leg sets the PMOS cascodes' gate, and a PMOS on VB feeds the NMOS diode stack that sets VCN.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| IN1, IN2, IN3, IN4 | input | gates of M1 to M4 |
| IB | input | reference current, sourced from VDD, about 1 uA at typical |
| PD | input | power-down, active high |
| OUT | output | high when V(IN4) − V(IN3) > V(IN1) − V(IN2) |

In power-down a PMOS switch pulls VB to VDD and an NMOS switch pulls IB to VSS. Every long NMOS device has its source on the net VSW, which one minimum-length switch (MSW) joins to VSS, so every branch from VDD to VSS passes through it. INV1 is a NOR of the output node and PD, so OUT is low in power-down and the floating output node draws no current. No off device touches the output node, the one node of high impedance. A small PD inverter inside the cell gives the switches their PDB.

### Sizes

`crosstrip/analysis/sizing.py` (`make design`) chooses the sizes from the plan's targets and writes `design/comparator.toml`, which `crosstrip/cells/comparator.py` turns into `netlists/comparator.spice` from the library's quad, pair, cascode mirror and folding-source subcircuits and single devices, and into the layout below. The table is that file.

| Devices | W/L (um) | Fingers, series | Rule |
|---|---|---|---|
| M1 to M4 (quad) | 40/10 | 4 | the largest quad the library draws at L = 10 um, 400 um² a device |
| tails, MREF, MLB | 1/10 | 2 | the widest two-finger device with gm/ID at most 8 /V at 1 uA |
| folding sources MA, MB | 4/10 | 2 | the widest whose VB line slews within 1 us at the slow reference current |
| PMOS cascodes | 4/1 | 2 | IC at most 2.5 at the branch current |
| mirror | 2.5/10 | 2 fingers, 3 in series | within 10 % of the least referred offset, the most room for two margins in the low-voltage cascode and the output stack |
| NMOS cascodes | 8/1 | 2 | IC at most 0.3, inside the low-voltage cascode |
| MDB (VB diode) | 2/10 | 1 | one finger of a folding source, for I_F = 2·I_T |
| MLC, MDC (VCP) | 0.3/10 and 0.45/10 | 1, 2 in series | the stack that best meets the folding sources' and PMOS cascodes' margins |
| MLN, MDN (VCN) | 0.5/10 and 0.3/10 | 1, 3 in series | the stack that best meets the mirror's and NMOS cascodes' margins at ss_1v08_m40c |
| INV1 (MO2, MO3) | 0.6/0.5 and 0.3/0.5 | 1 | threshold nearest VDD/2 at typical with the PMOS at most twice the NMOS |
| MSW, MO1 | 1/0.13 and 1.9/0.13 | 1 | the narrowest that keeps VDS at 8 mV in the hand model at every corner, 10 mV being the limit |
| MPU, MNT, MPI, MNI, MO4 | 0.3/0.13 | 1 | minimum size, off or idle while enabled |

The hand equations run on `design/kit.toml`, which `crosstrip/analysis/kitfit.py` (`make kit`) fits from ngspice runs of single devices at the nine corners: an EKV saturation model (slope factor, specific current, threshold) at L = 0.13, 0.5, 1, 2, 5 and 10 um and at 0.3 um and 0.5 um wide fingers of 10 um length, gate and drain capacitance, Early voltage, body effect, switch on-resistance and leakage, and the bench resistor. Narrow devices at L = 10 um take the narrow tables blended in 1/W, because the threshold moves by tens of millivolts between 0.3 um and 10 um. The saturation voltage is written a·2UT·√(IC + 1/4) + b·UT with a = 0.57 and b = 3.5, fitted to three values of PSP's own vdss that the saturation check printed at ss_1v08_m40c for an earlier draft of these sizes (a folding source, a mirror's top device and an NMOS cascode), because the EKV form lies 100 mV over it for the folding sources. The node voltages of the hand model lie within 30 mV of ngspice at ss_1v08_m40c, so the script aims its choices at 90 mV of margin.

The script prints its predictions as it goes. The table compares the output of `make design` with ngspice runs of `tests/test_sizing.py` and `make check`, all at the commit that added the comparator schematic.

| Prediction | Hand analysis | ngspice |
|---|---|---|
| branch currents at VFB = VREF + 10 mV, typical | 1.060 and 1.060 uA | 1.022 and 1.022 uA |
| branch currents at VFB = 0.3 V | 0.495 and 0.495 uA | 0.494 and 0.497 uA |
| branch currents at VFB = 0.9 V | 1.494 and 0.562 uA | 1.446 and 0.568 uA |
| input gm at typical | 13.92 uS | 16.37 uS |
| offset sigma at typical | 0.672 mV | 0.761 mV (40 samples of the test's own sweep), 0.744 and 0.703 mV (trip bench) |
| supply of one comparator, typical | 6.75 uA | 6.66 uA |
| supply of one comparator, ff_1v32_85c | 9.03 uA | 9.78 uA |
| VB line slewing at ss_1v08_m40c, C·ΔV/I | 0.74 us | 90 % of the swing at 0.46 us, 95 % at 0.57 us after PD release |
| delay at 10 mV overdrive, ss_1v08_m40c | 210 ns | 244 ns (delay bench, EN1) |
| systematic trip error | 0.001 mV to 0.045 mV | up to 0.39 mV (trip bench, ff_1v08_85c) |

The hand figures leave out INV1, which at ff_1v32_85c passes about 0.9 uA with the output node resting 0.39 V under VDD, and the input gm is low because the kit gives the inputs' 10 um fingers more current a micron than the 5 um fingers of the fit. The hand trip error holds only where every device is saturated, and at the 1.08 V, 85 °C corners the output stack lacks that headroom (the script prints the margins), which is where the trip bench finds its largest error. Every bias line slews and settles within 1 us at 0.724 uA by C·ΔV/I and C/gm taken apart (VB 0.74 us and 0.15 us, the mirror gate 0.65 us and 0.14 us), so no fast start is sized, although slewing plus three time constants comes to 1.19 us on the VB line in the script's figures. The script misses three of the plan's targets, which stand in `signoff/pending`: the supply of 8 uA at every corner and 6 uA at typical (`crosstrip:miss:comparator_supply`, with a detector estimate of 21.0 uA against the 20 uA stretch row), and the saturation margin of the NMOS cascodes at ff_1v32_85c (`crosstrip:miss:saturation_ff_1v32_85c`).

### Layout

`crosstrip/cells/comparator.py` draws the comparator from the same `design/comparator.toml` as its schematic, with the library's primitives only, and writes `build/gds/comparator.gds` and `build/netlists/comparator.spice` (`make layout`, or `make comparator` for the comparator alone, which also copies the schematic into `netlists/`). The floorplan is the plan's, with x to the right and the quad's centre at x = 0:

| Place | Content |
|---|---|
| centre | the quad, 16 fingers of 10/10 um and two dummies in one line, 200 um wide, with a free track under each of its drain buses |
| above | an n-well ring around the PMOS folding sources and cascodes (`source_pair`), centred on the quad, and a row of the PMOS bias devices MDB, MDC1, MDC2 and MLN to their left, its VDD bus level with theirs |
| below | a substrate ring around the NMOS cascode mirror (`cascode_mirror`), centred on the quad, with the tails (`pair`) and a row of the NMOS bias devices MREF, MLB, MLC and MDN1 to MDN3 side by side above it |
| right, the output side | INV1 and the power-down switches, the short-gate cells comparator_inv1 and comparator_switches, beside the upper ring, their buses run 4 um further left on Metal2 for the columns that land on them |

![comparator](doc/pictures/comparator.png)

The bias rows are the device layer's `draw_row`, each finger at its device's width. The nets between the cells run on Metal3 columns and Metal4 trunks (`crosstrip/layout/route.py`). The folding nodes FA and FB come first, as two columns mirrored about x = 0, each from the quad's drain buses to the sources' buses and both as long as the longer, with a via only on their own buses. The cascode outputs OA and OB follow as a second mirrored pair down to the mirror, and OB runs on from the sources' OB bus to INV1. IN1 to IN4, IB, VDD and VSS end in Metal4 pins on the left edge, and PD and OUT on the right edge. Every other net is labelled in the top cell, on one of its wires or, for a net that stays inside one cell, on a short piece of Metal2 over its bus, for the centroid and ring checks, which read nets from labels. The cells below the top keep no label or pin of their own. The netlist names the matched groups and the rings' devices by instance path (XQUAD.M1), and the checks read it flattened. Each dummy has all three terminals on its rail, and no off device touches a high-impedance node: `tests/test_comparator_layout.py` extracts the built comparator and checks that every gate on FA, FB or OB belongs to a device that is on while the comparator is enabled.

Under the m4_half_width fault's sizes the quad draws M4's four fingers 5 um wide on the same baseline and pitch as the others, so the fault rebuilds the layout as well as the schematic.

The signoff run in `make check` at the commit that drew the comparator matched it in LVS (37 devices and 9 ports), found it DRC clean on the kit's deck, and extracted 1392 fF of wiring and 1026 resistors with parasitics "rc". Its bounding box is 12561 um², over the 10000 um² stretch row: the quad alone is 200 um wide and the mirror 157 um, each a single line of fingers of L = 10 um, and the stretch row stands as the listed miss `crosstrip:miss:comparator_area`. `make centroid` and `make rings` pass on the built comparator: eleven matched groups coincide, and both rings close around the devices they guard.

The configuration runs ngspice with its KLU solver (`[spice] options = "klu"` in `signoff/detector.toml`). In a `signoff sim` run of the trip bench made while the comparator was drawn, Magic's resistance network of the extracted comparator held branches from 0.005 ohm to about 1e14 ohm, parallel branches of its network reduction, and ngspice's default solver could not find the operating point at the start of a fine trip sweep in 4 of 40 mismatch samples at typical, and took 20 s a trip run. With KLU every sample converged, a trip run took 4 s, and the typical trip points came out the same to 0.1 uV. With KLU the schematic's trip, offset, delay, supply and standby figures are the same as before to the digits printed below. The trip and delay benches also seed IB at 0.45 V with a nodeset: with KLU but from 0 V, 2 of 200 mismatch samples at typical on the schematic (seeds 123 and 184 of `signoff sim ... trip --samples 200 --schematic`) still failed to converge at the start of EN2's fine sweep. `tests/test_delay.py` runs the deck that signoff wrote for seed 123 both ways: it fails from 0 V and gives both trip points with the nodeset. A nodeset only seeds the operating point, so it moves no figure that converged without it.

### Saturation check

`make saturation` runs `crosstrip/checks/saturation.py`, which finds both trip points as the trip bench does, then prints PSP's VDS and VDSAT of every device of both comparators at each trip point. An amplifying device needs VDS − VDSAT ≥ 50 mV and an enabled switch VDS ≤ 10 mV. The lower devices of a series stack are in triode by nature and are reported but not judged, because the top device's margin is the stack's. INV1 sits on its own threshold at the trip point, so its devices are reported but not judged either, and the power-down devices that are off while enabled are reported only. The netlist names each device's role in comment lines, from the generator.

In `make saturation` at the commit that added the comparator schematic, every device passes at ss_1v08_m40c, the least being the mirror's top devices at 50.5 mV. At ff_1v32_85c the NMOS cascodes of the mirror fall to −102 mV and −50 mV. There the mirror's VGS less its VDSAT is about its threshold, 0.09 V at L = 10 um, which cannot hold the cascode's VDSAT and two 50 mV margins, and the trip point is still 9.98 mV. That corner is a listed miss, and `make saturation` fails if it passes. At typical, which the check does not judge, the diode side's cascode has 1.9 mV.

### Benches

Each bench instantiates comparators A (EN1) and B (EN2) of the plan on their own supply sources, with 50 fF on each output, and feeds each IB from its own supply through a current-controlled source that copies a PTAT voltage of 47 mV at 27 °C across a 180-square rppd resistor. That current is 1.015 uA at typical, 0.724 uA at ss_1v08_m40c and 1.331 uA at ff_1v32_85c in `design/kit.toml`, which `make kit` writes from an operating point of the resistor. In these benches EN1 and EN2 are read at the comparator outputs, until the rows move to the drawn detector.

| Bench | Figures | Method |
|---|---|---|
| `benches/trip.sp` | en1_mv, en2_mv, wrong_decisions | VFB from 0.3 V to 0.9 V in 1 mV steps, then 0.05 mV steps within 1 mV of each crossing. Comparator B reads VFB through Efbb, which adds Vshift, held at 0 V here. Each output's flip needs ngspice's dynamic gmin stepping, and the deck takes 1 Tohm from every node to ground (rshunt), which keeps the stepping's last solve at the 1e-12 S it reached instead of dropping to none; the CI run at 952966d lost one run of a fault's trip bench at ss_1v32_m40c to an operating point that failed after that stepping, which no run here reproduced, and the trip points stayed the same to 0.001 mV with rshunt |
| `benches/delay.sp` | en1_ns, en2_ns at 10 mV of overdrive; en1_od0p5_ns to en1_od20_ns and en2_od0p5_ns to en2_od20_ns at 0.5, 1, 2, 4 and 20 mV; en1_trip_mv, en2_trip_mv | the trip bench's sweeps find both trip points of the same corner and sample, then for each overdrive one transient steps both comparators' inputs from VREF at 500 ns with a 1 ns edge, A's through Vfb to its trip point plus the overdrive and B's through Vshift to its trip point minus the overdrive, and times each output from the middle of its edge to its rise through VDD/2. Each run lasts 5 us (10 us at 0.5 mV and 1 mV) with steps of up to 20 ns |
| `benches/supply.sp` | en1_ua, en2_ua | operating point with PD low and VFB = VREF |
| `benches/standby.sp` | en1_na, en2_na, detector_na, logic_na | the same with PD high and no reference current, as the bias generator is off, beside the whole detector and the logic alone, each on a supply of its own with CK low (the logic's C_A, C_B and BIAS_OK low, as in power-down) |

### Results after extraction

The figures come from `signoff run signoff/detector.toml` in `make check` at the commit that drew the comparator, on its netlist extracted with parasitics "rc". Every row of the comparator is met at all nine corners, and each has left `signoff/pending`.

| Row | Limit | Worst | Corner | Least |
|---|---|---|---|---|
| trip_en1 | 7 mV to 13 mV | 10.40 mV | ff_1v08_85c | 9.94 mV at ss_1v32_m40c |
| trip_en2 | 7 mV to 13 mV | 10.38 mV | ff_1v08_85c | 9.94 mV at ss_1v32_m40c |
| decision_range | 0 | 0 | all | 0 |
| offset_en1 | at most 2 mV | 0.779 mV | 40 samples at typical | |
| offset_en2 | at most 2 mV | 0.911 mV | 40 samples at typical | |
| delay_en1 | at most 1000 ns | 500.9 ns | ss_1v32_m40c | 373.7 ns at ff_1v08_85c |
| delay_en2 | at most 1000 ns | 509.1 ns | ss_1v32_m40c | 379.3 ns at ff_1v08_85c |
| supply_en1 | at most 20 uA | 9.78 uA | ff_1v32_85c | 4.59 uA at ss_1v08_m40c |
| supply_en2 | at most 20 uA | 9.77 uA | ff_1v32_85c | 4.59 uA at ss_1v08_m40c |
| standby_en1 | at most 100 nA | 8.45 nA | ff_1v32_85c | 0.0010 nA at ss_1v08_m40c |
| standby_en2 | at most 100 nA | 8.45 nA | ff_1v32_85c | 0.0010 nA at ss_1v08_m40c |
| area (stretch) | at most 10000 um² | 12561 um² | bounding box | missed, `crosstrip:miss:comparator_area` |
| delay_en1_fast (stretch) | at most 300 ns | 500.9 ns | ss_1v32_m40c | missed, `crosstrip:miss:comparator_delay_fast` |
| delay_en2_fast (stretch) | at most 300 ns | 509.1 ns | ss_1v32_m40c | missed, `crosstrip:miss:comparator_delay_fast` |

The schematic's figures beside them come from `signoff sim signoff/detector.toml BENCH --schematic` for the four benches at the same commit, which runs the same decks on `netlists/comparator.spice`. The table takes typical and the corner where the extracted row is worst, and the trip points at ff_1v32_85c, where review R3 expected leaking dummies to move the trip.

| Row | Corner | Schematic | Extracted | Difference |
|---|---|---|---|---|
| trip_en1 | tt_1v20_27c | 9.993 mV | 9.981 mV | −0.1 % |
| trip_en1 | ff_1v08_85c | 10.395 mV | 10.404 mV | +0.1 % |
| trip_en1 | ff_1v32_85c | 9.977 mV | 9.973 mV | −0.0 % |
| trip_en2 | tt_1v20_27c | 9.995 mV | 9.981 mV | −0.1 % |
| trip_en2 | ff_1v08_85c | 10.371 mV | 10.379 mV | +0.1 % |
| trip_en2 | ff_1v32_85c | 9.980 mV | 9.974 mV | −0.1 % |
| decision_range | all nine | 0 | 0 | |
| offset_en1 | 40 samples at typical | 0.744 mV | 0.779 mV | +4.8 % |
| offset_en2 | 40 samples at typical | 0.703 mV | 0.911 mV | +29.6 % |
| delay_en1 | tt_1v20_27c | 228.4 ns | 426.0 ns | +86.5 % |
| delay_en1 | ss_1v32_m40c | 257.7 ns | 500.9 ns | +94.4 % |
| delay_en2 | tt_1v20_27c | 230.9 ns | 432.4 ns | +87.2 % |
| delay_en2 | ss_1v32_m40c | 260.5 ns | 509.1 ns | +95.4 % |
| supply_en1 | tt_1v20_27c | 6.657 uA | 6.657 uA | 0.0 % |
| supply_en1 | ff_1v32_85c | 9.777 uA | 9.777 uA | +0.0 % |
| supply_en2 | tt_1v20_27c | 6.657 uA | 6.657 uA | 0.0 % |
| supply_en2 | ff_1v32_85c | 9.771 uA | 9.772 uA | +0.0 % |
| standby_en1 | tt_1v20_27c | 0.1165 nA | 0.1131 nA | −2.9 % |
| standby_en1 | ff_1v32_85c | 8.479 nA | 8.452 nA | −0.3 % |
| standby_en2 | tt_1v20_27c | 0.1166 nA | 0.1132 nA | −2.9 % |
| standby_en2 | ff_1v32_85c | 8.480 nA | 8.454 nA | −0.3 % |

The trip points move by less than 0.02 mV anywhere. At ff_1v32_85c they stay at 9.97 mV, so no dummy or off device leaks into a folding node there (review R3).

The delay nearly doubles. Before the step the output node rests near VDD with its PMOS cascode out of saturation (0.897 V on OB against 0.906 V on FB at ss_1v08_m40c in a transient of the extracted deck), so the step must swing the folding node with the output node. The extracted netlist of the signoff run in `make check` at the commit that drew the comparator gives FA 88.6 fF, FB 84.8 fF and OB 28.5 fF of wiring (its capacitors summed by net), most of it the quad's 200 um drain buses and their coupling to each other and to the gate buses, where the schematic has only the devices' own capacitance on those nodes. The free tracks under the quad's drain buses took FB from 124.5 fF to 84.8 fF and the delay at ss_1v08_m40c from 494 ns to 455 ns (two `signoff sim` runs of the delay bench on the extracted comparator, made while it was drawn); in a first `signoff run` made before the buses of the mirrors' cascode nets were cut to their line, OB carried 75 fF and that delay was 678 ns. The delay rows keep half their 1000 ns limit spare, and the 300 ns stretch rows stand as the listed miss `crosstrip:miss:comparator_delay_fast`.

The offset sigma of EN2 rises from 0.703 mV to 0.911 mV (+29.6 %) and that of EN1 by 4.8 %. A sigma from 40 samples scatters by about 11 %, so this was run again with 200 samples at typical (`signoff sim ... trip --samples 200`, with and without `--schematic`, at the same commit): 0.670 and 0.711 mV on the schematic, 0.757 and 0.850 mV on the extracted comparator, so a rise of 13 % to 20 % remains at 200 samples. The wiring is not its cause: with every extracted resistor set to 0.01 ohm and every wiring capacitor removed, 120 seeds gave the same trip points to 0.02 mV. Nor is the split of each device into fingers, as far as three scratch runs of single diode-connected devices went: one 40/10 um NMOS of four fingers and four 10/10 um devices gave VGS sigmas of 0.196 and 0.192 mV at 1 uA over 200 seeds, one 2.5/10 um NMOS of two fingers and two 1.25/10 um devices 0.808 and 0.805 mV, and one 4/10 um PMOS of two fingers and two 2/10 um devices 0.406 and 0.434 mV at 2 uA, within the scatter of that many seeds. The cause was not found; both rows keep more than half of their 2 mV limit.

The supply and standby figures follow the devices alone, and the wiring changes them by at most 3 %.

The delay against overdrive on the extracted comparator, read from the delay bench's logs of the same run (build/signoff/detector/spec/delay/CORNER/run.log):

| Overdrive | EN1 at tt_1v20_27c | EN2 at tt_1v20_27c | EN1 at ss_1v08_m40c | EN2 at ss_1v08_m40c | EN1 at ss_1v32_m40c | EN2 at ss_1v32_m40c |
|---|---|---|---|---|---|---|
| 0.5 mV | 2444.4 ns | 2477.3 ns | 2892.8 ns | 2908.1 ns | 3844.2 ns | 3873.8 ns |
| 1 mV | 1590.6 ns | 1614.1 ns | 1834.9 ns | 1852.9 ns | 2342.1 ns | 2364.3 ns |
| 2 mV | 1046.6 ns | 1062.8 ns | 1176.7 ns | 1191.7 ns | 1436.9 ns | 1453.2 ns |
| 4 mV | 706.8 ns | 717.3 ns | 773.4 ns | 784.3 ns | 897.4 ns | 909.1 ns |
| 10 mV | 426.0 ns | 432.4 ns | 454.6 ns | 462.4 ns | 500.9 ns | 509.1 ns |
| 20 mV | 287.3 ns | 293.2 ns | 305.6 ns | 313.8 ns | 329.2 ns | 337.8 ns |

On the schematic, in the `signoff run` at the commit that added the delay bench, the same overdrives gave 642, 538, 439, 343, 228 and 159 ns for EN1 at typical, and 1056, 756, 560, 410, 258 and 176 ns for EN1 at ss_1v32_m40c. After extraction the delay grows more than fivefold from 10 mV down to 0.5 mV at typical and sevenfold at ss_1v32_m40c, against three- and fourfold on the schematic, because at small overdrive the swing of the folding node is driven by an ever smaller current. ss_1v32_m40c is still the slowest corner, not the ss_1v08_m40c that the plan's delay target names. The runs at 0.5 mV and 1 mV now last 10 us, since the slowest crossing, 3.87 us for EN2 at 0.5 mV, would have left less than 0.7 us of the old 5 us run. The sizing script's delay model, which scales about as 1/overdrive and leaves out the wiring, is held against the schematic's delay bench at 10 mV only (`tests/test_sizing.py`).

## Bias generator and detector

The bias generator (`crosstrip/cells/bias.py`, ports VDD, VSS, PD, VREF, IBA, IBB, BIAS_OK) is a constant-gm reference. The NMOS pair MN1 (one unit) and MN2 (four units) runs in weak inversion with the rppd resistor R under MN2, whose bulk is on VSS, and the plan's IREF = n·UT·ln K / R with K = 4 holds to a few per cent: with n = 1.101 of the kit fit it gives 0.983 uA at typical against 1.016 uA in ngspice (the table below). Each pair device sits under an NMOS cascode in the same ratio, MN3 (diode-connected) over MN1 and MN4 over MN2, so both see nearly the same drain voltage, and a PMOS mirror (MP1, the diode, and MP2) closes the loop. MPA and MPB copy the reference into the IB inputs of comparators A and B. NG, the pair's gates, and NP, the PMOS gates, are the reference gate lines; each is decoupled to VSS by one side of the library's cap array (`bias_decap`, four 10 by 10 um cap_cmim units a line and a ring of dummies).

Start-up: in power-down MS5 holds the node SX at VDD. At PD release MS3 pulls NP down through MSS at once, the reference conducts, and MS2, a half-width copy of MN1 on NG, pulls SX low. From then on only the weak stack MS1 (13 PMOS of 0.3/10 um in series, gates on PD) holds SX up, which it does while the reference is off, and its current is all the start-up draws. Power-down: PD high pulls NP to VDD (MPU), which turns off every PMOS of the reference and both outputs, pulls NG to VSS (MND), and opens MSP under R and MSS under the start-up, the only branches that would otherwise hold VDD across an NMOS stack. MSP sits under R rather than over MN4, where its gate would see only VDD less NP, and the sizing script counts its on-resistance with R.

The detector (`crosstrip/cells/detector.py`, ports VDD, VSS, VFB, VREF, VH, VL, PD, CK, EN1, EN2, EN, ENB, BLANK) holds the bias generator, comparators A (VH, VREF, VREF, VFB) and B (VFB, VREF, VREF, VL) and the enable and blanking logic on one VDD. BIAS_OK is a net inside the detector (`xdet.bias_ok` in a bench) that the logic takes. The bias generator and the logic are drawn, and so is the detector (see Layout of the detector). `signoff/detector.toml` still lists the detector with `layout = ""`, so every bench runs on its schematic until its layout is signed off there. `make layout` writes its netlist and `[[rebuilt]]` holds it to `netlists/`.

Three choices came from ngspice runs made while the generator was designed, with the scratch decks of that work, not from the committed benches:
- Without the cascodes, a plain beta multiplier moved its current by 8 % to 12 % between 1.08 V and 1.32 V, because the kit's devices in weak inversion still gain about 17 % of drain current from 0.16 V to 0.55 V of VDS. With them and a 4/10 um PMOS mirror it moved by 1 % to 4 %. The 4/2 um mirror chosen below raises that to 4 % to 5 % between the 1.08 V and 1.32 V corners of the bias bench, through its channel-length modulation.
- With the PMOS mirror at 4/10 um, NP's C/gm was about 0.25 us at ss_1v08_m40c. After the start-up's overshoot the reference then relaxed with a time constant near 0.5 us, and IB stayed high long enough to push the comparators' VB line far from its final value. At ss_1v32_85c EN1 and EN2 went high for a while with VFB at VREF, and the last wrong output came 1.63 us after release. The script now takes the longest mirror length at which NP's C/gm stays under 0.1 us, which is 4/2 um, and the same case settles in 0.22 us.
- With MS1's gates on VSS, their gate leakage alone drew 13 nA at ff_1v32_85c in power-down, so they are on PD.

### Sizes of the bias generator

`crosstrip/analysis/sizing.py` (`make design`) sizes the generator through `crosstrip/analysis/sizing_bias.py` and writes `design/bias.toml`. The table is that file.

| Devices | W/L (um) | Fingers, series | Rule |
|---|---|---|---|
| MN1, MN2 (pair) | 40/1 and 160/1 | 4 and 16 | the least gate area with MN1 at IC ≤ 0.25 at 1 uA at typical (it is 0.05) and the pair's VT mismatch under 2 % of IREF (1.7 %) |
| MN3, MN4 (cascodes) | 40/1 and 160/1 | 4 and 16 | the pair's ratio at L = 1 um |
| MP1, MP2, MPA, MPB | 4/2 | 2 | the longest L at which NP's C/gm stays under 0.1 us at ss_1v08_m40c and 0.71 uA (59 ns), at the width of the least C/gm; two fingers each so that MPA and MPB share a centre with MP1 and MP2, written as two 2/2 um devices in parallel (m = 2), because as one PSP device of two fingers (ng = 2) the mirror let the time step fall too small at NP where BIAS_OK falls in the slow ramp transient of `tests/test_ramp.py` |
| R (rppd) | 1/146.8 | 1 segment | the fewest segments of at most 150 um, each to 0.1 um, that give 1 uA into each IB at typical in the hand solution, with both heads of every segment and MSP's on-resistance |
| decoupling | 4 units of 10/10 um a line | | whole units to 0.5 pF a line: 606 fF by the kit model's area and perimeter terms |
| MS1 | 0.3/10 | 13 in series | the fewest in series that keep the start-up current under 0.16 uA at every corner |
| MS2 | 20/1 | 2 | half of MN1 |
| MS3, MSS | 1/0.13 | 1 | wider than the least size so that the injection stays strong at the 1.08 V corners; not sized from a target |
| MSP | 0.3/0.13 | 1 | the narrowest that passes 1.31 uA with VDS under 8 mV |
| MPU, MND, MS5, MPI, MNI | 0.3/0.13 | 1 | minimum size |
| MRL, MRD (BIAS_OK replica) | 0.3/10 and 0.45/10 | 1, 2 in series | the comparator's MLC and MDC |
| MRC | 2/1 | 1 | one finger of the comparator's PMOS cascode MCA |
| MRS | 2.6/2 | 1 | the narrowest whose rising level at ff_1v32_85c in the hand model lies 55 mV under 1.08 V (1.022 V) |
| MRH | 0.7/2 | 1 | the narrowest that opens 25 mV of hysteresis there in the hand model (0.995 V falling) |
| MCP, MCN | 10/2 | 1 | FR against VREF, about 1 mV of VT mismatch referred to FR |
| MCT, MCS | 10/1 and 5/1 | 1 | a quarter and an eighth of MN1, on NG |
| MCD, MCM, MCO | 1/2 | 1 | the comparison's PMOS mirror and second stage |
| MHP | 4/2 | 4 in series | a quarter copy of the reference, MP1's size in series |
| MHN, MHC | 20/1 | 2 | half of MN1 and of MN3 |
| RH (rppd) | 1/146.8 | 4 segments | 4 R, from ln(w/p) / (p·h·ln K) with p = 1/4, w = 1/2, h = 1/2, K = 4 |
| MSR | 0.3/0.13 | 1 | the narrowest that passes the BIAS_OK legs' current with VDS under 8 mV |
| MRW, MCU, MCZ, MHZ and the gates' NMOS | 0.3/0.13 | 1 | minimum size |
| the gates' PMOS | 0.3/0.5 | 1 | minimum width at L ≥ 0.3 um, which leaks 0.33 nA/um at ff_1v32_85c against 4.3 nA/um at 0.13 um |

The script solves VGS(MN1) = I·R + VGS(MN2, VSB = I·R) on the fitted kit file at each corner. It adds the PMOS mirror's channel-length modulation, MP2's and the outputs' VSD against MP1's, and the weak-inversion drain factor 1 − exp(−VDS/UT) of MN1 and MN2. MN1's VDS is its own VGS, 0.06 V at ff_1v32_85c. Without these terms the solution lay 6 % under ngspice at typical and 13 % under at ff_1v32_85c. `tests/test_bias.py` holds the predictions against ngspice runs of the generator, with a diode-connected NMOS of the comparator's reference size on each output, at the commit that gave the bias generator its 4/2 um PMOS mirror (the power-down row at the commit that added BIAS_OK):

| Prediction | Hand analysis | ngspice |
|---|---|---|
| IREF into IB at typical | 1.000 uA; n·UT·ln K / R = 0.984 uA, written out term by term in the test (n = 1.101 of the L = 1 um fit, one segment of 146.8 squares at 256.9 ohm with two 35.0 ohm heads, and MSP's 2.35 kohm), held within 3 % of ngspice | 1.018 uA (pytest at the commit that drew R in one segment) |
| IREF into IB at ss_1v08_m40c | 0.681 uA | 0.700 uA |
| start-up current after release, ff_1v32_85c | 0.110 uA | 0.101 uA |
| power-down current, ff_1v32_85c | 6.69 nA (off currents of MSP, MSS, MPI, MSR, MIN1, MIP2 and MIN3) | 10.66 nA |
| NG and NP after release at ss_1v08_m40c, to within a tenth of the swing | 0.175 us and 0.143 us (slewing on the start-up's drive and ln 10 time constants C/gm) | 0.175 us and 0.162 us |

The script's IREF at ff_1v32_85c is 1.357 uA against 1.444 uA in the bias bench. The hand figures of the power-down current leave out gate leakage and the long devices' off currents, which the kit file does not fit.

### Layout of the bias generator

`crosstrip/cells/bias.py` draws the generator from `design/bias.toml`, like its schematic, and `make layout` writes `build/gds/bias.gds`. It is 231.8 by 150.4 um.

| Part | Drawn as | Place |
|---|---|---|
| MN1 to MN4 | the library's ratioed pair (`bias_pair`), MN2 and MN4 in B B A B B order about the centres of MN1 and MN3, one line each over a shared bus bank | substrate ring, top tier |
| MS2, MCT, MCS, MHC, MHN (L = 1 um), MCP, MCN (2 um), MRL (10 um) | rows of the device layer, one a gate length, each with its tap | substrate ring, bottom tier |
| MS3, MSS, MSP, MND, MNI, MCZ, MHZ, MSR | a short-gate NMOS row (`bias_switches_n`) | substrate ring, bottom tier |
| MP1, MPA, MPB, MP2 | one matched line in the order MP1 MPA MPB MP2 MP2 MPB MPA MP1, so all four share a centre (`bias_mirror`) | n-well ring, bottom tier |
| MRS, MRH, MCD, MCM, MCO, MHP (2 um), MRC (1 um), MS1, MRD (10 um) | rows of the device layer, the 13 fingers of MS1 and MRD's two on a tier of their own | n-well ring |
| MS5, MPU, MPI, MCU | a short-gate PMOS row (`bias_switches_p`) | n-well ring |
| R and RH | the library's resistor, one and four rppd segments of 1 x 146.8 um | left of the rings |
| MRW and the BIAS_OK gates | a short-gate cell of a PMOS and an NMOS row (`bias_gates`) | right of the rings |
| decoupling | the library's cap array, four units a line | above the rings |

A substrate tap strip runs across the substrate ring between its two tiers, under the pair's lower line. Its Metal1 lies over both sides of the ring, which ties it to VSS, and its Activ stops 0.3 um short of the ring's Activ, so the ring still closes on its own for the ring check. The ring is 60.0 by 47.3 um inside, so its sides alone leave the middle of the pair's lower line more than the kit's 20 um from a substrate tie (LU.b). With the strip the farthest part of any NMOS Activ lies 11.03 um from a tie, at the top of the pair's lower line, in `make latchup` at the commit that drew the strip (Latch-up check, below).

R is drawn in one segment and RH in four, the sizes file's segment count, because every segment is an r3_cmc instance with nodes of its own and more segments made the detector's transients fragile. With R and RH in 6 and 24 segments of 24.2 um, a BLANK run of the wakeup bench stopped with its time step too small at a CK edge at one corner or another whatever the reltol (5e-4, 2e-4, 1e-4), while the same decks with the segments merged back ran. With 3 and 12 segments of 48.8 um the wakeup bench ran at all nine corners, but the standby bench's power-down operating point failed at ss_1v32_m40c. These are ngspice and `signoff sim` runs made while the generator was drawn, and the CI run at the commit that drew it failed on the first of them.

The array's plates sit on TopMetal2 (NG, NP) and Metal5 (VSS). Each reaches a Metal2 landing below the array through a via stack (TopVia2, TopVia1, Via4, Via3, Via2), and the router then treats the landing like any bus. NG and NP are routed first, and the tracks either side of each of their columns and trunks are then closed to every other net, so no output or switching net runs beside a reference gate line. The router lengthens a Metal3 column to Metal3's least area where a bus lies within a track of its trunk.

The centroid check passes MN1 with MN2, MN3 with MN4, MPA with MPB and all four PMOS of the mirror (0 um apart), and the ring check passes both rings around every device they guard (`make centroid` and `make rings`). `tests/test_bias_layout.py` checks the floorplan, the ports at their edges, every device's fingers, the resistor bodies and MIM units with their nets, and that no other net runs on a track beside NG or NP.

Figures of the generator at typical and at each row's worst corner, on its schematic and after extraction with parasitics "rc" (`signoff sim` runs of the bias, supply and standby benches, with and without `--schematic`, at the commit that drew R in one segment):

| Figure | Corner | Schematic | Extracted | Difference |
|---|---|---|---|---|
| bias.iref_a_ua | tt_1v20_27c | 1.0174 | 1.0111 | −0.62 % |
| bias.iref_a_ua | ff_1v32_85c | 1.4452 | 1.4359 | −0.64 % |
| bias.iref_b_ua | tt_1v20_27c | 1.0174 | 1.0111 | −0.62 % |
| bias.iref_b_ua | ff_1v32_85c | 1.4453 | 1.4360 | −0.64 % |
| bias.startup_ratio | tt_1v20_27c | 1.0096 | 1.0170 | +0.73 % |
| bias.startup_ratio | ff_1v32_85c | 1.0020 | 1.0042 | +0.22 % |
| supply.en1_ua | tt_1v20_27c | 6.674 | 6.634 | −0.60 % |
| supply.en1_ua | ff_1v32_85c | 10.728 | 10.651 | −0.72 % |
| standby.en1_na | tt_1v20_27c | 0.139 | 0.227 | +63 % |
| standby.en1_na | ff_1v32_85c | 8.898 | 8.961 | +0.71 % |

Only standby.en1_na at typical moves by more than 5 %, and that is the bench's 1 Tohm from every node to ground (rshunt): about 1.2 pA for each node at VDD, and the extracted comparator has many more nodes than its schematic. Without rshunt the same figure was 0.1254 nA on the schematic and 0.1205 nA extracted (−3.9 %), at the commit that drew the bias generator with R in six segments. The extracted reference current is lower by about 0.6 % at every corner, which the wiring adds to R and to the pair's sources. The schematic columns of the supply and standby rows are those of the schematic comparator and generator together.

A 40-sample fixed-seed mismatch run at typical (`signoff sim signoff/detector.toml bias --samples 40`) prints the spread of each output and of their difference over their mean (iref_diff_pct). The hand estimate comes from the kit's mismatch coefficients (2.2 mV·um of VT and 0.33 %·um of current factor for the PMOS, 3.9 mV·um for the NMOS). The pair's VT difference, 0.69 mV on 40 and 160 um², over n·UT·ln K = 39.5 mV moves IREF by 1.75 %. MP2 against MP1 (two 8 um² devices, 1.10 mV, times gm/ID = 15.1 /V) moves the loop's ratio by 1.67 %, which shifts IREF by that over ln K, 1.20 %. Each output adds its own 1.67 % against MP1. The difference of the two outputs keeps only MPA against MPB.

| Figure | Hand estimate | Schematic, 40 samples | Extracted, 40 samples | Extracted, 100 samples |
|---|---|---|---|---|
| sigma of IBA over its mean | 2.70 % | 2.51 % | 2.98 % | 2.89 % |
| sigma of IBB over its mean | 2.70 % | 2.37 % | 2.73 % | 2.74 % |
| sigma of iref_diff_pct | 1.67 % | 2.02 % | 1.71 % | 1.65 % |

The 100-sample run (`--samples 100`, whose first 40 are the 40-sample run's draws) lies within 1 % of the hand figure for the difference and within 7 % for each line. A 40-sample estimate of a spread is itself uncertain by about 11 % (one sigma), and the schematic and the extracted netlist draw different numbers, because the extracted netlist holds each finger as a device of its own. Sample 19 of the schematic run stopped with its time step too small at NP in the PD release edge of the start-up transient, so that column holds 39 samples; the figures come from each sample's log, and the runs are `signoff sim` at the commit that drew R in one segment.

### BIAS_OK and the supply ramp

BIAS_OK tells the enable and blanking logic that the reference current is up and that VDD is high enough for the comparators to decide correctly. It is a NOR of four signals, each high while something is missing:

| Input | High while |
|---|---|
| PD | the detector is powered down |
| SX | the reference is off (the start-up node, pulled low by MS2 once NG rises) |
| HB | the reference current is under half its final value |
| SB | VDD is under the release level of the supply-level detector |

The comparators lose their headroom first at ff, 85 °C, and there the limit is the input pair. The folding node FA sits at VCP + VSG(MCA), and at 1.08 V it is only about 130 mV above the pair's common source. FA falls with VDD, and under about 0.99 V the trip points leave the 7 mV to 13 mV band. The supply-level detector copies the path that sets FA. MRL and MRD are the comparator's MLC and MDC at the same sizes, with MRL's gate on IBA, so their node VCR follows VCP. MRC is one finger of the PMOS cascode MCA, fed from NP by MRS at about the cascode's current density, so its source FR follows FA. A small comparator (MCP and MCN with the PMOS mirror MCD and MCM, the second stage MCO and MCS, and two inverters) compares FR with VREF. The supply is good while FR is above VREF, which puts the real folding node about one input VGS above the pair's source. Once SB falls, MRW adds MRH's current to MRC, which lifts FR and gives the hysteresis. MRL copies MLC's loss of saturation at the hot corners too, so at ff_1v08_85c FR moves only about 0.5 V for each volt of VDD, as FA does, and the release levels follow the comparators' own limit.

The half-current detector uses the constant-gm law with half the log ratio. MHP, four of MP1 in series, copies a quarter of the reference into HZ. MHN, half of MN1 on NG, sinks it over RH, four segments of R, under the cascode MHC on NC, as MN4 is over MN2. MHN can sink the copy only while I·RH/4 < n·UT·ln 2, and the reference settles where I·R = n·UT·ln 4, so HZ rises, and HB falls, once I passes half its final value, to first order at every corner. Two choices came from ngspice runs made while the detector was designed. With a single 1/2 um PMOS copy and MHN's drain straight on HZ, near VDD/2 against MN1's 0.11 V, the threshold sat at 66 % of the final current at typical. With the cascode MHC, which holds MHN's drain near MN1's, it fell to 37 %, because a single 1/2 um PMOS copied the reference 15 % to 20 % high against MP1 (4/2 um) at the corners. MP1's size in series copies it within 3 %, and the threshold is then 0.540 uA at typical, 53 % of the 1.016 uA that the reference gives there.

The copy has a cost. MHP puts 32 um² of gate on NP, and NP settles more slowly after the start-up's pull. At ss_1v32_85c the comparators' outputs then go high for a while with VFB at VREF, as they already did at the −40 °C, 1.32 V corners, and the wakeup bench's figure there rose from 0.70 us with a 1/2 um copy to 1.28 us, under the 2 us limit and the plan's 1.5 us budget.

In power-down MCU pulls the comparison's output high, MCZ and MHZ pull SN and HZ low, and the NOR holds BIAS_OK low. The long NMOS of the replica and the comparison's tail have their sources on VSR, which the minimum-length switch MSR opens. MCS has its source on VSS, because on VSR it joined VSR to SN, which MCZ pulls to VSS in power-down, and that path bypassed MSR (41 nA at ff_1v32_85c in an operating point made while BIAS_OK was designed). The generator now draws 10.66 nA in power-down at ff_1v32_85c (`tests/test_bias.py`), against 6.64 nA without BIAS_OK and its 20 nA budget.

While enabled, BIAS_OK costs about 2.7 uA at ff_1v32_85c, about twice IREF: supply.detector_ua is 27.10 uA there against 24.40 uA without it. Most of it is MRS and MRH, which run MRC at the cascode's current density.

BIAS_OK rises 18 ns to 87 ns after PD release at the nine corners (wakeup.bias_ok_us), with one rising edge each, with ideal sources on VFB, VREF, VH and VL, as in the benches. With resistance in series with the reference inputs it can fall and rise again during the wake-up at ff, 85 °C and 1.08 V, where its margin is least (ramp_margin), so the single rising edge does not hold there (failing). PD release kicks the inputs through their source resistance, and BIAS_OK compares its replica of the folding node with VREF. In `signoff sim` runs of scratch decks at 224b110 on the extracted detector at ff_1v08_85c, with VFB at VREF and CK at 3 MHz, BIAS_OK rose about 42 ns after PD release in every case. With VREF, VH and VL each through 10 kΩ and VFB through 1 kΩ, it fell 0.39 us after release and rose for good at 1.02 us. With VFB through 50 kΩ it fell at 0.34 us, while VREF stood 43 mV over its source, and rose for good at 1.00 us, and with 50 kΩ on each reference input as well it rose for good at 1.33 us. With VFB through 50 kΩ and ideal reference sources it rose once. The fall clears the counter, which starts again at BIAS_OK's next rise, so BLANK fell 3.06 us and 3.39 us after release, three and four CK periods later than the 2.06 us of the same deck with ideal sources. BLANK only stays high longer, so the blanking row is not missed by it. It rises during the start-up, while MS3 pulls NP low and MHP's copy is large, so it tells you that the current delivered from NP has passed half its final value, which holds from then on. The counter still waits for seven CK edges after it.

#### Benches

| Bench | Figures | Method |
|---|---|---|
| `benches/ramp.sp` | vmin_v, rise_v, fall_v, hysteresis_mv, and ramp_margin_mv from `crosstrip/ramp.py` | the detector with its own bias generator, PD low, VFB at VREF. VDD is swept up from 0.6 V and down from 1.32 V in 10 mV steps, each point solved from the one before, and again in 1 mV steps from 80 mV outside the crossing's 10 mV cell, where BIAS_OK has one state. rise_v and fall_v are the VDD at which BIAS_OK crosses VDD/2 (the last rise going up, the first fall going down). vmin_v comes from trip runs, the trip bench's sweeps at a lowered VDD: one at 1.08 V, then a bisection on a 5 mV grid between 1.08 V and 0.3 V. A run passes when no point of the 0.3 V to 0.9 V sweep is decided wrongly and both trip points lie within 7 mV to 13 mV. A trip point is resolved in 0.05 mV steps only when its coarse crossing lies within 2 mV of either bound, because elsewhere its 1 mV cell lies inside the window |
| `benches/powerup.sp` | bias_ok_edges, bias_ok_v, bias_ok_us | VDD ramps from 0 V to 1.2 V in 1 ms, PD low, VFB at VREF; the rising crossings of BIAS_OK through VDD/2 and the VDD at the last. The deck takes 1 Tohm from every node to ground (rshunt): with the counter behind its header the time step fell too small at the latch's node SX 0.79 ms into the ramp without it, and with Gear's method with or without it (ngspice runs of the signoff run's deck at typical while the header was added). With BLANK's flag in the logic it fell too small at NP at the same point, and the deck also takes reltol at 1e-4 |
| `benches/wakeup.sp` | bias_ok_us, bias_ok_edges (besides en1_us and en2_us) | the time from PD release to BIAS_OK's rise with VFB at VREF, and its rising edges in that run |

ramp_margin_mv is the least of rise_v − vmin_v, fall_v − vmin_v, 1.08 V − rise_v and 1.08 V − fall_v, in mV. `crosstrip/ramp.py` works it out after each run of the deck (the bench's `post`) from the run log, and fails on a figure that is missing, printed twice or not a number. The own row ramp_margin requires it to be at least 0 at every corner, and the own row ramp_edges requires exactly one rising edge on the 1 ms ramp at typical.

BIAS_OK's hysteresis is a latch, so ngspice's gmin and source stepping failed at some operating points of the wakeup and ramp benches, which then converged only by its transient fallback. Both decks seed the latch's node SB at its released state with a nodeset, and with it every operating point converged directly until the logic joined the detector. Since then signoff notes that an operating point of the ramp bench converged only by the transient fallback (`signoff run` in a clean-clone CI run at the commit that added the logic). It was not traced to a node, and the ramp figures did not move.

#### Results on the schematic

The figures come from `signoff sim signoff/detector.toml ramp --schematic` and `powerup` at the commit that added BIAS_OK. The DC sweeps do not depend on the corner's own VDD, so the 1.08 V and 1.32 V corners of each process and temperature give the same figures.

| Corners | vmin_v (V) | rise_v (V) | fall_v (V) | Hysteresis (mV) | ramp_margin_mv |
|---|---|---|---|---|---|
| tt_1v20_27c | 0.620 | 0.9405 | 0.9165 | 24 | 139.5 |
| ss_1v08_m40c, ss_1v32_m40c | 0.480 | 0.8375 | 0.8245 | 13 | 242.5 |
| ss_1v08_85c, ss_1v32_85c | 0.705 | 0.9415 | 0.9135 | 28 | 138.5 |
| ff_1v08_m40c, ff_1v32_m40c | 0.600 | 0.9165 | 0.8995 | 17 | 163.5 |
| ff_1v08_85c, ff_1v32_85c | 0.990 | 1.0475 | 1.0125 | 35 | 22.5 |

The least margin is at ff, 85 °C, between the falling level and the lowest working VDD. On the 1 ms ramp at typical BIAS_OK rises once, at VDD = 0.941 V, within 1 mV of the DC sweep's rising level (0.9405 V).

Two hand figures hold these runs. The sizing script predicts both release levels at the nine corners, solving FR = VREF with MRL's current taken with its drain at VCR (the EKV forward and reverse terms). Its levels lie from 3 mV over to 29 mV under ngspice, most under at ff, 85 °C. It also predicts the current at which the half-current detector releases, 0.501 uA at typical, which a DC sweep of MHP, MHC and MHN on the reference's diodes in `tests/test_ramp.py` puts at 0.540 uA.

| Prediction at | Hand analysis, rise and fall (V) | ngspice, rise and fall (V) |
|---|---|---|
| tt_1v20_27c | 0.931 and 0.908 | 0.9405 and 0.9165 |
| ss_1v08_m40c | 0.834 and 0.816 | 0.8375 and 0.8245 |
| ff_1v08_85c | 1.019 and 0.992 | 1.0475 and 1.0125 |

`tests/test_ramp.py` also holds both release levels at typical against a transient that ramps VDD from 0.85 V to 1.05 V and back at 0.2 V a millisecond, within 10 mV, and the hand levels at typical against the DC sweep within 15 mV, with the hand hysteresis within 1.5 times the swept one.

The hysteresis is 13 mV at the ss, −40 °C corners and 17 mV at the ff, −40 °C corners, under the some tens of millivolts the plan asks for. It is a step of FR, and at ff, 85 °C FR moves only half as fast as VDD, so the same step opens 35 mV of VDD there. A step large enough for 20 mV at −40 °C would open about 54 mV at ff_1v08_85c and leave about 18 mV each side in the 90 mV between 0.99 V and 1.08 V there, so the margin was kept, and the hysteresis stands as the listed miss `crosstrip:miss:bias_ok_hysteresis`.

### Detector figures on the schematic

These come from `signoff sim signoff/detector.toml BENCH --schematic` runs at the commit that added BIAS_OK, with the comparator's schematic:

| Figure | Range over the nine corners | Worst corner |
|---|---|---|
| bias.iref_a_ua, bias.iref_b_ua | 0.700 to 1.444 uA | 1.444 uA at ff_1v32_85c (own rows: 0.6 to 1.5 uA) |
| bias.startup_ratio | 1.002 to 1.019 | 1.002 at ff_1v32_85c (own row: at least 0.9) |
| wakeup.en1_us, wakeup.en2_us | 0.55 to 1.28 us | 1.28 us and 1.27 us at ss_1v32_85c (limit 2 us) |
| wakeup.bias_ok_us | 0.018 to 0.087 us | 0.087 us at ss_1v08_m40c, one rising edge at every corner with the bench's ideal sources |
| ramp.ramp_margin_mv | 22.5 to 242.5 mV | 22.5 mV at ff_1v08_85c and ff_1v32_85c (own row: at least 0) |
| powerup.bias_ok_edges | 1 at typical | own row: exactly 1 |
| supply.detector_ua | 11.47 to 27.10 uA | 27.10 uA at ff_1v32_85c (stretch row 20 uA, missed) |
| standby.detector_na | 0.03 to 27.62 nA | 27.62 nA at ff_1v32_85c (stretch row 100 nA), of which the generator takes about 10.7 nA beside the comparators' 8.48 nA each |

With BLANK's flag in the logic, `signoff sim` of the ramp, powerup and supply benches with `--schematic` at the commit that gave the powerup deck reltol 1e-4 gave a least ramp_margin_mv of 25.5 mV at ff_1v08_85c and ff_1v32_85c, one rising edge of BIAS_OK at 0.946 V at typical, and detector_ua of 11.46 to 27.14 uA (ff_1v32_85c). Those runs took 365 s, 26 s and 16 s on two cores.

The wakeup bench (`benches/wakeup.sp`) first finds both trip points, as the trip bench does. It then releases PD at 100 ns in three transients: VFB at VREF, 10 mV above the EN1 trip point, and 10 mV below the EN2 trip point. It prints the time from release to the last change of EN1 and of EN2 after which each stays at its correct value, the latest of the three cases. The latest case is a decision past a trip point at every corner but ss_1v32_m40c, ss_1v32_85c and ff_1v32_m40c (1.17 us, 1.28 us and 1.03 us). There, with VFB at VREF, both outputs go high for a while as the comparators' bias lines settle. Each time is interpolated where the output crosses VDD/2 after its last wrong time point, and the transients take steps of at most 5 ns (4 ns since the bias generator was drawn). Against steps of at most 2 ns and the last wrong time point itself, every wake-up and blanking figure moved by at most 0.15 % at the nine corners (`signoff sim` runs on the schematic at the commit that gave the wakeup bench its 5 ns steps). With steps of up to 20 ns the time step fell too small during start-up at five corners, and with 10 ns at two. This deck and the bias bench run ngspice with Gear's method. With the trapezoidal rule, the transient at typical stopped in the PD release edge with its time step too small at NP, once BIAS_OK was in the generator, at a reltol of 1e-3 on the schematic and of 5e-4 with the extracted comparator. With Gear every corner runs, and the wake-up figures moved by at most 0.4 % against the trapezoidal runs that finished. Since the bias generator is drawn in segments, the wakeup deck runs at a reltol of 1e-4, as the logic bench does, with 1 Tohm from every node to ground (rshunt): at a reltol of 5e-4 or 2e-4 a BLANK run at one corner or another stopped with its time step too small at a CK edge, and at ss_1v32_m40c the power-down operating point ahead of a transient failed every fallback (ngspice runs and a CI run while the generator was drawn). Each BLANK run lasts 7.5 periods past CK's first edge, a period more than before, so that BLANK's fall is still seen should that edge come before the clear ends and go uncounted.

No wake-up figure is over 1.5 us, the sum of the plan's budgets (0.5 us for the generator, 1.0 us for the comparators), so no fast start is added.

The bias bench (`benches/bias.sp`) wires the generator to both comparators as the detector does, with an ammeter in each IB line. startup_ratio is the smaller of the two currents, averaged from 0.95 us to 1.05 us after release, over its operating-point value. The average is needed because the trapezoidal rule leaves an ammeter's branch current alternating between two values from one step to the next. In a scratch run of the earlier 4/10 um mirror at ss_1v08_m40c, with steps of 0.5 ns, these were 0.61 and 0.85 uA about 0.73 uA, while every node voltage stood still.

The supply and standby benches also hold a detector on its own supply, so the comparators' supply and standby rows wait in `signoff/pending` until the detector is signed off on its layout. Each comparator in those benches takes its IB from the drawn bias generator, which has a supply of its own, through an ammeter whose current counts in the comparator's figure. At ff_1v32_85c en1_ua is 10.65 uA this way, against 9.78 uA with the bench source that fed IB before, because the generator gives 1.436 uA there against the bench source's 1.331 uA. en1_na rises from 8.48 nA to 8.96 nA with the generator's leakage into IB and the bench's rshunt (`signoff sim supply` and `standby` at the commit that drew R in one segment).

### Layout of the detector

`crosstrip/cells/detector.py` draws the detector from the comparator, the bias generator and the logic as they are drawn on their own, and `make layout` writes `build/gds/detector.gds`. Comparators A and B are turned a quarter so that their inputs face the bottom edge and their outputs the top edge, and B is A mirrored about a vertical line 4 um from the bias generator's centre. The bias generator stands between them with its decoupling array above its circuit, and the logic stands above the array on the output side. The detector is 372.6 x 236.3 um, 355 devices, in the GDS that `make layout` builds at the commit that registered BLANK, where the logic grew by BLANK's flag. It was 372.6 x 218.3 um (81319 um2, signoff's area figure), 321 devices, at commit 53bf082, where the DRC, LVS and wakeup figures below were made. On the same scratch copy of the configuration at the commit that merged BLANK's flag, the detector with the new logic is DRC clean and matches its schematic in LVS, 355 devices and 13 ports (`signoff run --only drc,lvs`, 24 s and 31 s for all 41 cells, 88025 um2); it was not extracted or simulated there.

| Edge | Ports |
|---|---|
| bottom | VDD, VSS, VREF and PD on Metal3, VH, VFB and VL on Metal4 |
| top | CK, EN1, EN2, EN, ENB and BLANK on Metal3 |

CK enters at the top beside the logic, away from the analog inputs and the reference currents. The comparators' inputs run down on Metal4 into a channel of Metal5 tracks below the blocks, and their PD and OUT run up into a second one above them. The side pins of the bias generator and the logic reach Metal3 columns in the channel between comparator A and those two blocks, and the logic's Metal2 rails are drawn on to the VDD and VSS columns. BIAS_OK runs on Metal5 through the 5 um gap between the array and the logic. Tracks and columns are 1.2 um apart, twice the router's pitch.

IBA and IBB leave the bias generator's trunks through Via4 side by side, 1.2 um apart, and run down on Metal5 for 31 um into the bottom channel. There IBA turns to A and IBB to B. The comparators are placed symmetric about the x at which both lines come out equally long, so each is 200.9 um of Metal5 and an equal Metal4 stub into its comparator. CK and the outputs start 135 um above them. The bias generator's own trunks still run past the taps to its edge pins and end open there, 112 um of IBA's and 107 um of IBB's.

The netlist is the detector's schematic as committed, four instances whose subcircuits the configuration takes from the other cells' netlists. `make layout` also writes `build/whole/detector.spice`, the schematic with the three blocks' subcircuits after it and their matched groups and rings under the instance names (XA.XQUAD.M1), for the project's layout checks. The blocks' inner nets are labelled in the top cell under the same names. `make centroid` passes all 26 groups of both comparators and the bias generator (0 um apart), and `make rings` passes the six rings, each of the comparators' rings in its own placement.

The detector is not yet signed off in `signoff/detector.toml`. On a scratch copy of the configuration with the detector's layout set to the built GDS, at commit 53bf082, it is DRC clean on the kit's deck (`signoff run --only drc`, 31 s for all 41 cells), matches its schematic in LVS with pins and device sizes (`signoff run --only lvs`, 321 devices and 13 ports, 18 s for all cells), and extracts with parasitics "rc" in 22 s (`signoff extract`) into 442 MOS fingers, 30 cap_cmim units, 9 rppd segments, 5494 resistors and about 7300 capacitors. A scratch configuration that holds the detector alone took 16 s for DRC and 6 s for LVS. `tests/test_detector_layout.py` checks the ports at their edges, the whole netlist against each block's, every gate finger on its device, the mirrored placement and the IBA and IBB pair.

One wakeup run at typical (`signoff sim wakeup --corner tt_1v20_27c` on that scratch copy) took 409 s on the extracted detector, at commit 18b9454, which draws the same layout, against 81 s with `--schematic` at commit 53bf082. Both ran on two cores, the first beside a pytest run:

| Figure | Schematic | Extracted |
|---|---|---|
| wakeup.en1_us | 0.647 | 0.840 |
| wakeup.en2_us | 0.639 | 0.834 |
| wakeup.bias_ok_us | 0.031 | 0.046 |
| wakeup.blank_3mhz_us | 2.035 | 1.389 |
| wakeup.blank_1p5mhz_us | 4.035 | 2.722 |
| wakeup.blank_margin_ns | 1388.6 | 548.4 |

The blanking figures of the extracted detector in that table are not BLANK's release but a glitch of the logic as it was drawn then. An ngspice run of the 1.5 MHz BLANK case on each view, with the counter's bits probed, showed BLANK dropping to 0.11 V, below VDD/2 for 3.0 ns, at the CK edge where the counter stepped from 3 to 4, and the logic alone showed the same dips at the steps from 3 to 4 and from 5 to 6, extracted with parasitics "c" and with "rc". In that run the extracted counter also missed the first CK edge, which came while its clear was still ending, so BLANK's real release there is one period later than on the schematic, as the plan allows. BLANK now comes from a registered flag, and the logic bench counts every fall of BLANK (Decode hazard of BLANK, below). On the drawn logic it counts no fall beyond the model's at any of the nine corners. The wakeup run on the extracted detector has not been repeated with the new logic.

## Enable and blanking logic

The logic turns the comparator outputs C_A and C_B into the detector's enables, and holds BLANK high until the comparators have settled after power-down or power-up:

```
EN1   = C_A and not PD
EN2   = C_B and not PD
EN    = EN1 or EN2 or CK
ENB   = not EN
BLANK = PD or not BIAS_OK or (count < 7)
```

count is a 3-bit saturating counter of CK rising edges. It counts only while BIAS_OK is high and is cleared asynchronously while PD is high or BIAS_OK is low. The seventh counted edge comes six to seven CK periods after BIAS_OK rises, so BLANK falls 4.0 us to 4.67 us after BIAS_OK at 1.5 MHz and 2.0 us to 2.33 us at 3 MHz. If CK stops, BLANK stays high.

| C_A | C_B | CK | PD | EN1 | EN2 | EN | ENB |
|---|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 |
| 1 | 0 | 0 | 0 | 1 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 | 0 | 1 | 1 | 0 |
| 1 | 1 | 0 | 0 | 1 | 1 | 1 | 0 |
| any | any | 1 | 0 | C_A | C_B | 1 | 0 |
| any | any | 0 | 1 | 0 | 0 | 0 | 1 |
| any | any | 1 | 1 | 0 | 0 | 1 | 0 |

The detector (`crosstrip/cells/detector.py`) now has the plan's ports, VDD, VSS, VFB, VREF, VH, VL, PD, CK, EN1, EN2, EN, ENB and BLANK. Comparators A and B drive the logic's C_A and C_B, and the bias generator its BIAS_OK.

### Verilog model and Icarus testbench

`logic/detector_logic.v` is the reference model, and `logic/detector_logic_tb.v` its self-checking testbench (`make logic`, which `make check` calls). The testbench tries every combination of C_A, C_B, CK and PD, sweeps the phase of CK against the release of PD and BIAS_OK over a whole period in 16 steps at 1.5 MHz and at 3 MHz, and checks at each step that BLANK falls six to seven periods after BIAS_OK. It then checks saturation at 7 over 20 more edges, a clear while CK is high followed by counting from zero, a clear by BIAS_OK alone, and that BLANK stays high for 100 us with CK stopped. It stops with `$fatal` on the first mismatch and ends with a count of its checks (115 passed). In its output the seventh counted edge comes 6.002 to 6.940 periods after BIAS_OK at 1.5 MHz and 6.003 to 6.940 periods at 3 MHz. `tests/test_logic.py` runs it on the model and on seven copies of the model each wrong in one way (BLANK's flag set at the count of 4, BLANK without the flag, a counter that wraps, EN without CK, a clear without BIAS_OK, EN1 without PD, a synchronous clear), and each copy must stop it. The model registers BLANK's flag as the transistor logic does: done is set at the CK edge that finds the count at 6 or 7, and BLANK is clear or not done.

### Transistor logic

`crosstrip/cells/logic.py` writes the logic as static CMOS gates (`netlists/logic.spice`), every NMOS 0.3/0.13 um. The counter and its next-state gates hang from VDDC, which the header MHD (a 4/1 um PMOS, gate PD) opens from VDD while PD is low, and their PMOS are 0.6/0.13 um. The gates that stay powered, those that hold EN1 and EN2 low and BLANK high in power-down (PDB, CLR, CLRB, CAB, CBB, EN1, EN2, ENB, EN and BLANK's NAND), have PMOS of 0.6/0.5 um (Power-down of the logic, below). The counter's next state is a NAND3 of the three bits (SATB), each bit toggling on its carry through an AOI22 exclusive-NOR and a NAND with SATB, so that all three hold at 7. Each flip-flop is the six-NAND rising-edge flip-flop: two input gates that hold S and R high while CK is low, and an output latch that S or R sets or resets when CK rises. The one of S and R that falls locks the other input gate, so a change of D after the edge reaches no output until the next rising edge. CLRB enters the S gate, the D gate and the QB gate, so the clear holds Q low, and a clear that ends while CK is high leaves Q low until the next rising edge. Q and QB both feed the next-state gates, and CK drives the flip-flops directly, with no clock phases.

The first transistor logic used master-slave flip-flops of transmission gates, clocked by CKB and CKI from two inverters. Both latches then conduct for the one inverter delay between CKB and CKI at each CK edge. In ngspice runs of the logic bench at nine corners (scratch decks of the committed bench that wrote the internal nodes), the counter's next state reached the master 70 ps to 195 ps after CKI at the rising edge (least at ff_1v32_m40c), and at the falling edge the master's new value reached the slave's gate node only 23 ps to 73 ps after CKI fell. The CI run of that logic counted 4 errors at ff_1v08_85c, where the runs here counted none; the cause of that difference was not found. With the six-NAND flip-flops, the first change of any D after a rising CK edge comes 111 ps (ff_1v32_m40c) to 245 ps (ss_1v08_m40c) after the last of S and R has fallen through VDD/2, in the same kind of runs, and there is no second edge to race. The logic has 205 devices, the header among them. BLANK is a NAND of CLRB and DONE, a flag that a fourth flip-flop on VDD sets at the seventh counted edge (Decode hazard of BLANK), and ENB a NOR3 of EN1, EN2 and CK.

### Decode hazard of BLANK

Each flip-flop's output latch is two NAND gates, Q = NAND(S, QB) and QB = NAND(Q, CLRB, R). At a rising CK edge a bit that sets sees S fall, so its Q rises one gate delay later and its QB after that. A bit that resets sees R fall, so its QB rises first and its Q falls one gate delay after the rising bits. Every step of the binary count in which a bit rises while lower bits fall therefore passes, for about one gate delay, through a state with the rising bit already high and the falling bits still high. On the drawn logic a gate delay is of the order of a nanosecond, because each Q carries tens of femtofarads of wiring.

| Step | Q2 Q1 Q0 | Passing state | Decode of count 7 |
|---|---|---|---|
| 0 to 1 | 000 to 001 | none | low |
| 1 to 2 | 001 to 010 | 011 | low |
| 2 to 3 | 010 to 011 | none | low |
| 3 to 4 | 011 to 100 | 111 | pulses high |
| 4 to 5 | 100 to 101 | none | low |
| 5 to 6 | 101 to 110 | 111 | pulses high |
| 6 to 7 | 110 to 111 | none | rises |

The first logic took BLANK from that decode, NAND(CLRB, SAT) with SAT the AND of the three bits, so BLANK dipped at the steps from 3 to 4 and from 5 to 6. The logic bench now counts BLANK's falls (Logic bench, below), and on that logic `signoff sim signoff/detector.toml logic` at the commit that added the row blank_glitch counted 7 falls where the model has 2, at seven corners, and 6 at ff_1v08_85c and ff_1v32_85c, with 0 errors at the checks. In a probe of that run's deck at tt_1v20_27c BLANK fell through VDD/2 at both steps of each rate for 2.6 ns to 3.3 ns. It also fell for 2.2 ns at the end of the bench's 20 ns power-down pulse, which came at count 7. There VDDC sagged to 0.44 V while PD was high, the counter's bits stayed near 0.7 V, and SAT came back high with VDDC while CLRB rose. The ff corners at 85 °C counted one dip fewer.

BLANK is now the NAND of CLRB and DONE, the output of a fourth six-NAND flip-flop (FFDONE) with asynchronous clear, whose D input is SIX = NOR(Q1B, Q2B), that is Q1 and Q2, the count at 6 or 7. SIX has settled long before each rising edge, a whole CK period less the counter's delay. At the first six counted edges the count before the edge is 0 to 5, SIX is low and DONE stays low. At the seventh the count is 6, so DONE rises and BLANK falls one flip-flop delay and one NAND delay after the edge, the plan's timing. Later edges find the count held at 7 and keep DONE high. DONE can change only at a rising CK edge or at the clear, so no counter step reaches BLANK. SIX rises after the sixth edge four gate delays after CK (FF1's S, Q1, Q1B, then the NOR), and by then the S or R of FFDONE has fallen, one gate delay after CK, and locked its input. At the step from 3 to 4 SIX does not move even for a moment, because Q1B rises one gate delay before Q2B falls.

FFDONE hangs from VDD with the powered gates' sizes, not from VDDC, so that its clear completes while PD is high. On VDDC its clear would hang on VDDC, which sags while PD is high, as the counter's does. The counter's own clear still completes only after such a short power-down ends (Power-down of the logic). The logic bench on the new logic is below.

### Layout of the logic

`crosstrip/cells/logic.py` draws the logic from the same list of gates that writes its schematic (`gates()`), so both views hold the same devices under the same names (`make logic-schematic` draws it and rewrites `netlists/logic.spice`). The gates stand in two gate rows (`crosstrip/layout/gates.py`) in the schematic's order: the powered gates and DONE's flip-flop on VDD above, and the counter's next-state gates and its three flip-flops on VDDC below, with the header MHD, a one-finger row of the long-gate device layer in its own n-well on VDD, 3 um left of the counter's n-well. Each gate is a short-gate cell of its PMOS row above its NMOS row, and each row runs its supply and VSS, their taps and one n-well through the 1 um gaps between gates. The router joins the two rows' VSS rails, the upper row's VDD rail with the header's source, and the lower row's VDDC rail with the header's drain. The nets between gates run on the router's Metal3 columns and Metal4 trunks above the rows, each landing on a Metal2 piece run 1.5 um left of the gate's bus, clear of the gate's own Metal3 joins. C_A, C_B, CK, PD and BIAS_OK leave on Metal4 pins at the left edge, EN1, EN2, EN, ENB and BLANK at the right edge, VDD and VSS are labelled on the row's Metal2 rails, and every other net is labelled on a wire of the top cell. No kit standard cell is used. The logic is 175.2 x 65.7 um (11507 um2, signoff's area figure), 205 devices. DONE's flip-flop, the tallest gate cell, makes the upper row taller, and the logic was 173.5 x 47.7 um (8272 um2) with 171 devices before it.

`signoff/detector.toml` lists the logic with its layout, and one cell of each gate kind (gate_inverter to gate_flip_flop). All of them pass DRC on the kit's deck and LVS with pins and device sizes in the `signoff run` at the commit that added the header. In a `signoff run` made while the logic was drawn as one row, without the header, the logic was extracted with parasitics "rc" into 1746 resistors and 3855 capacitors. Every net's bus spans its whole gate cell and the nets between gates run along the row, so the wiring dominates the load: in that extraction CK carries 128 fF and CLRB 134 fF, the counter's Q0 88 fF, and a flip-flop's inner S node 46 fF, against about 1 fF of gate that each device input adds.

The logic is signed off on its extraction with parasitics "c", not the plan's "rc", and the difference stands on `signoff/pending` as `crosstrip:miss:logic_rc_extraction`. On the "rc" netlist a logic bench run took about 200 s, three times the schematic's and the "c" netlist's 64 s (`signoff sim` at typical). The "rc" netlist has a node for every piece of wire between its resistors, and the cause of the slowdown was not traced further. The logic_ck_dropped fault runs the bench at all nine corners again: in that signoff run it had finished 8 of its 9 corners, two at a time, after 20 minutes, which would take `.ci/run` on two cores past its 60 minutes. The wires' resistance barely matters to this logic: the flip-flop bench's figures moved by 1.2 % to 2.0 % between the two extractions (at ss_1v08_m40c, CK to Q 2.998 ns with "rc" against 2.961 ns with "c", CLRB to Q 4.566 against 4.511 ns, least CK high time 5.140 against 5.071 ns; `signoff sim` runs of both), and the logic bench counted 0 errors at every corner of the "rc" signoff run.

### Flip-flop timing

`benches/flipflop.sp` runs the whole logic with PD low and reads the counter's first flip-flop: ff_clk_q_ns from CK rising to Q0 rising at the first counted edge, ff_clear_q_ns from CLRB falling to Q0 falling when BIAS_OK drops, and ff_ck_high_min_ns, the least CK high time with which two CK pulses still leave the counter at 2, found by a bisection on a log scale between 0.1 ns and 100 ns. It runs at ss_1v08_m40c and ff_1v32_85c on the extracted logic, for the own row ff_ck_high (at most 100 ns, the time CK is high in the plan's Ports table; the locked list has no row for it).

Review U3 asks that each kind of timing figure be held within 1.5 times against a second estimate. The schematic alone is no such estimate here, because the wiring sets the delays: at ss_1v08_m40c the schematic's CK to Q is 0.428 ns, its CLRB to Q 0.487 ns and its least CK high time 0.404 ns, 7 to 15 times under the drawn logic's (an ngspice run of the committed bench on `netlists/logic.spice`). `crosstrip/sim/fftiming.py` therefore simulates the schematic with each net's extracted capacitance lumped on it as one capacitor to ground (every capacitor of the extracted netlist counted on both its nets), which keeps the wiring's load but not its resistance or its distribution, and compares each kind at ss_1v08_m40c with the figure that the bench printed on the drawn logic in `make signoff`'s run. `make fftiming`, the last part of `make check`, runs it and fails on any ratio outside 1/1.5 to 1.5, on a figure that is missing, not a number, or not a positive time, and on a missing run log. `tests/test_fftiming.py` feeds the comparison a doubled figure of each kind on either side, ratios of 1.49 and 1.51 both ways, and garbled inputs.

| Figure | Drawn logic, ss_1v08_m40c | Loaded schematic, ss_1v08_m40c | Ratio | Bare schematic, ss_1v08_m40c | Drawn logic, ff_1v32_85c |
|---|---|---|---|---|---|
| ff_clk_q_ns | 3.193 | 3.695 | 0.86 | 0.428 | 1.375 |
| ff_clear_q_ns | 6.221 | 5.556 | 1.12 | 0.487 | 2.297 |
| ff_ck_high_min_ns | 6.421 | 5.037 | 1.27 | 0.404 | 2.566 |

The drawn figures come from `signoff sim signoff/detector.toml flipflop` at the commit that registered BLANK, on the logic extracted with parasitics "c", and the loaded schematic's from `crosstrip.sim.fftiming` at that commit, given that run's log (`--drawn-log`), which printed PASS. The bare schematic's come from an ngspice run of the same deck through `crosstrip.sim.bench` at the commit that added the header. At that commit the drawn logic gave 3.184, 5.882 and 6.125 ns at ss_1v08_m40c in the `signoff run`. CLRB now also runs to DONE's flip-flop in the upper row, the likely cause of the longer CLRB to Q. CLRB to Q is slow because CLRB carries 124 fF and falls slowly, and its path is two stages: QB rising through one 0.6 um PMOS, then Q falling through two NMOS in series.

The counter's margin to the 100 ns that CK is high is 93.6 ns at the worst corner, ss_1v08_m40c, where it counts CK high times down to 6.42 ns; at ff_1v32_85c it counts down to 2.57 ns.

### Logic bench

`benches/logic.sp` (written by `crosstrip/logicbench.py`, `make logic-bench`) drives the transistor logic and the Verilog model with the same sequence of inputs, in two circuits that the deck runs one after the other. The transistor logic runs first, at VDD. The deck then loads `benches/logic_model.cir`, in which the model, compiled by vlnggen (Verilator) into `build/logic/detector_logic.so` (`make cosim`, which `make signoff` and `make test` run first), runs through d_cosim between ADC and DAC bridges on the same input sequence at 1 V. The two are not in one circuit, because with d_cosim in the same run as the transistor logic the time step fell too small at the logic's switching in four of the nine corners of the logic_ck_dropped fault's run (`signoff run` while the bench was written), which leaves the fault uncaught. The sequence tries every combination of C_A, C_B and CK with PD low and four with PD high, then releases PD and BIAS_OK and gives 12 CK edges at 1.5 MHz and 12 at 3 MHz, each followed by a pulse on C_A or C_B, with PD pulsed high for 20 ns during the ninth CK pulse at 3 MHz, and BIAS_OK dropped at the end of each rate. Every output of both is read 10 ns before each input change, 119 times, and errors counts the outputs that differ, for the row enable_logic. Between the checks the deck counts BLANK's falls through half its swing over each whole run, at every time point of the transistor run against VDD/2 and of the model's against 0.5 V. blank_falls is the transistor logic's count, and blank_extra_falls, that count less the model's, must be 0 for the own row blank_glitch, so a dip between two checks fails and so does a missing fall. The figure is printed only when both counts were read. `tests/test_logic.py` runs the deck's counting lines in ngspice on a piecewise-linear BLANK at VDD = 1.2 V beside a model BLANK that falls once: a dip to 0.59 V before the real fall counts as an extra fall, a dip to 0.61 V does not, a second real fall counts, no fall gives -1, and a net that is not there prints no figure. The transistor run uses Gear's method with trtol at 1, reltol at 1e-4, steps of up to 5 ns and 1 Tohm from every node to ground (rshunt, 1.3 pA at 1.32 V). Without rshunt the time step fell too small at a CK edge at ff_1v08_m40c, and the same happened at a trtol of 2 at ff_1v32_m40c and at the default trtol at ff_1v08_m40c, in ngspice runs of the six-NAND logic at nine corners. Steps of up to 20 ns, or a reltol of 5e-4, let the time step fall too small at two corners of the logic or of the logic_ck_dropped fault's logic. Every one of those runs that ended gave the same counter state and BLANK at every check. Runs with Gear at a reltol of 1e-3 took steps of up to 0.25 ns through a CK edge, longer than several gate delays, and ended with wrong counter states for either kind of flip-flop, so the bench keeps the tight tolerances.

d_cosim takes the model's ports in the order the compiled model lists them, which for Verilator puts the edge-sensitive inputs first, so the model declares CK, PD and BIAS_OK ahead of C_A and C_B, and `make cosim` checks the compiled order against the deck's and fails on a difference.

The planted fault logic_ck_dropped (`tests/faults/logic_ck_dropped.patch`) drops CK from the gate that makes ENB in a copy, and `make logic-schematic` draws the layout and rewrites the schematic from the patched generator, so signoff extracts the patched layout. The row enable_logic, now judged on the extracted logic, must then fail. At the commit that registered BLANK the patch's line numbers were written afresh, and in a copy of that commit with the patch applied, `make logic-schematic cosim` and `signoff sim signoff/detector.toml logic` counted 60 errors at each of the nine corners (795 s on two cores), while blank_glitch held at 0.

With BLANK's flag, `signoff sim signoff/detector.toml logic` at the commit that registered BLANK counted 0 errors in 119 checks and 2 falls of BLANK, the model's, at each of the nine corners on the logic extracted with parasitics "c" (Decode hazard of BLANK has the figures before). It took 16 minutes on two cores, shared with the flip-flop, VDDC, standby and wakeup runs, where the same bench on the first logic had taken about 6 minutes alone. A run at typical alone took 81 s with the extraction, against 64 s for the logic drawn as one row (Layout of the logic). Since the logic is drawn, signoff runs the bench on its extracted netlist. In a `signoff run` made while the logic was drawn, on its "rc" extraction, every corner counted 0 errors in 119 checks, and the nine runs took 1917 s summed, about 210 s a corner against about 60 s on the schematic, on a machine loaded with other runs. Scratch runs of that deck at typical on the "rc" netlist, four at a time, took 186 s as committed, 181 s with steps of up to 10 ns, 147 s at a reltol of 3e-4 and 122 s at 1e-3, each with 0 errors, so the tolerances stay and the logic takes the "c" extraction (Layout of the logic).

### Wake-up with the logic

The wakeup bench (`benches/wakeup.sp`) releases PD with CK low with VFB at VREF and 10 mV past each trip point, and takes the time of BIAS_OK's rise from the first run. Two more runs put CK's first rising edge 2 ns after BIAS_OK, the phase at which BLANK falls earliest, at 1.5 MHz and at 3 MHz. blank_margin_ns is the least time from the later of EN1 and EN2 being valid, over the three cases, to BLANK falling. The deck runs ngspice with Gear's method, trtol at 1 and reltol at 5e-4, and so does `tests/test_cosim.py`. With trtol at its default of 7 a 2 ns step took BIAS_OK's rise and the flip-flops' release in one, and the solution landed with the counter's first flip-flop set before any CK edge. With trtol at 1 alone the 1.5 MHz run at ff_1v32_m40c stopped with its time step too small at SX. With BLANK's flag in the logic, the release with VFB above the trip point at ss_1v08_m40c stopped with its time step too small at NP of the bias generator, 40 ns after PD fell, while BIAS_OK's latch switched (`signoff sim wakeup --schematic` at the commit that registered BLANK). The logic as it was before ran through the same deck, so it is the step sequence and not the circuit that changed. At a gmin of 1e-13, a tenth of ngspice's default, that release ran through, as it did with the longest step at 2 ns, with rshunt at 1e11 or with reltol at 5e-5 (ngspice runs of the first 400 ns of that deck), and the deck takes that gmin.

The wake-up, blanking and BIAS_OK figures are for ideal sources on VFB, VREF, VH and VL, as in the benches. A resistance in series with VFB lengthens the wake-up. PD release kicks VFB through it, past EN1's trip point, and VFB then settles through it, while EN1 stays wrongly high. In `signoff sim` runs of scratch decks at 224b110 on the extracted detector at ss_1v32_m40c, with VFB at VREF through R, VREF, VH and VL each through 10 kΩ and CK at 3 MHz with its first rising edge 50 ns after release, EN1 was valid 1.26 us after PD release with R = 1 kΩ, 1.60 us with 50 kΩ, 1.75 us with 100 kΩ, 2.03 us with 200 kΩ, 2.35 us with 300 kΩ and 3.04 us with 500 kΩ, and EN2 within 1.36 us in each. From 200 kΩ on EN1 misses wakeup_en1's 2 us (failing). With 300 kΩ VFB stood 56 mV over VREF 0.35 us after release, and BLANK fell at 2.06 us, 0.29 us before EN1 was valid, which fails the blanking row too. A feedback divider of a few hundred kilohms therefore fails. With R = 100 kΩ the nine corners gave EN1 valid at most 1.80 us after release (ss_1v32_85c), with BLANK falling 0.26 us later, so the divider's resistance seen from VFB must be kept at 100 kΩ or less.

`tests/test_cosim.py` runs the same releases at typical with the Verilog model through d_cosim in place of the transistor logic. Each release is a session of its own, because the compiled model keeps its time from one transient to the next, and the DC trip search of the bench is replaced by the trip points of the bench's run, since d_cosim is evaluated in transient analysis only. In its printed output (`pytest -s tests/test_cosim.py`) at the commit that added the logic, EN1 and EN2 settle within 3.3 ns of the transistor logic's times in all three cases, and BLANK falls 1.3 ns later with the model at both rates (4036.8 ns against 4035.5 ns at 1.5 MHz, 2036.8 ns against 2035.5 ns at 3 MHz). The test holds each within 50 ns.

The figures below come from the `signoff run` in `make check` of a clean clone at the commit that added the row logic_standby.

| Figure | Range over the nine corners | Worst corner |
|---|---|---|
| logic.errors | 0 at every corner | own row enable_logic: at most 0 |
| wakeup.blank_margin_ns | 752 to 1490 ns | 752 ns at ss_1v32_85c, where EN1 is valid 1.28 us after release and BLANK falls at 2.03 us (3 MHz) |
| wakeup.blank_3mhz_us | 2.02 to 2.09 us after release | 2.09 us at ss_1v08_m40c, where BIAS_OK rises latest (82 ns) |
| wakeup.blank_1p5mhz_us | 4.02 to 4.09 us after release | |
| standby.detector_na | 0.51 to 33.4 nA | 33.4 nA at ff_1v32_85c (stretch row 100 nA, met), with the header over the counter (the signoff run at the commit that added the header); 101.6 nA before it |
| standby.logic_na | 0.05 to 5.82 nA | 5.82 nA at ff_1v32_85c with the header (own row logic_standby: at most 20 nA, met on the schematic); 74.1 nA before it |

With BLANK's flag the same figures come from `signoff sim` runs: logic, flipflop, vddc and standby at the commit that registered BLANK, and wakeup at the commit that gave its deck a gmin of 1e-13. The logic, flip-flop and VDDC benches ran on the extracted logic, and the standby and wakeup benches on the schematic (`--schematic`), since the detector is not listed with its layout.

| Figure | Range over the nine corners | Worst corner |
|---|---|---|
| logic.errors | 0 at every corner | own row enable_logic: at most 0 |
| logic.blank_extra_falls | 0 at every corner, where the first logic gave 4 to 5 | own row blank_glitch: exactly 0 |
| wakeup.blank_margin_ns | 764.5 to 1480.3 ns | 764.5 ns at ss_1v32_85c, where EN1 is valid 1.27 us after release and BLANK falls at 2.03 us (3 MHz) |
| wakeup.blank_3mhz_us | 2.02 to 2.09 us after release | 2.09 us at ss_1v08_m40c |
| wakeup.blank_1p5mhz_us | 4.02 to 4.09 us after release | |
| standby.detector_na | 0.19 to 36.9 nA | 36.9 nA at ff_1v32_85c (stretch row 100 nA, met on the schematic) |
| standby.logic_na | 0.11 to 9.12 nA | 9.12 nA at ff_1v32_85c (own row logic_standby: at most 20 nA, met on the schematic) |
| vddc.vddc_ns | 5.6 to 11.9 ns | 11.9 ns at ss_1v08_85c (own row vddc_recovery: at most 17 ns) |

The wakeup run took 709 s on two cores, the logic run 16 minutes, flipflop 163 s, vddc 34 s and standby 32 s, some of them sharing the cores with each other or with pytest.

### Power-down of the logic

Review U1 found that the logic at 0.13 um everywhere leaks more than the plan's 20 nA in power-down: the standby bench's logic_na was 74.1 nA at ff_1v32_85c with the six-NAND flip-flops (the signoff run in `make check` at the commit that added the row logic_standby). The counter and its next-state gates now hang from VDDC behind the header MHD, a 4/1 um PMOS whose gate is PD, so in power-down their supply floats and leaks down instead of drawing current. The gates that stay powered hold EN1 and EN2 low and BLANK high. Their PMOS are 0.5 um long, which leak 0.33 nA/um at ff_1v32_85c against 4.3 nA/um at 0.13 um, and 0.6 um wide rather than the least width: with 0.15 um devices, and with PMOS 0.3 um long, the logic bench's time step fell too small at PDB at two corners of the schematic (ngspice runs while the header was designed), and with these sizes every corner ran. Their NMOS stay 0.3/0.13 um.

In the `signoff run` at the commit that added the header, logic_na is at most 5.82 nA (ff_1v32_85c), under the own row logic_standby's 20 nA at every corner, and the detector's power-down current detector_na is at most 33.4 nA, under the 100 nA stretch row, where it was 101.8 nA. DONE's flip-flop, which stays powered, takes them to 9.12 nA and 36.9 nA at the same corner (`signoff sim standby --schematic` at the commit that registered BLANK). Both are measured on the schematic, because the standby bench also holds the detector, which is not drawn yet, so the row logic_standby stays on `signoff/pending` until it is.

With the header, the counter's clear must outlast VDDC's recovery after a power-down long enough to have drained it. `benches/vddc.sp` starts the drawn logic with VDDC at 0 V (uic) and PD high, lets PD fall at 10 ns, and measures the time to VDDC at 90 % of VDD: 5.6 ns (ff_1v32_m40c) to 11.9 ns (ss_1v08_85c) on the extracted logic (`signoff sim signoff/detector.toml vddc` at the commit that added the header). Inside the detector the clear holds until BIAS_OK rises, which the wakeup bench finds 17.9 ns (ff_1v32_85c) to 80.4 ns (ss_1v08_m40c) after PD falls in the same signoff run, and 51.9 ns at ss_1v08_85c. The own row vddc_recovery holds VDDC's recovery to at most 17 ns at every corner, under the earliest BIAS_OK. The logic bench's 20 ns power-down pulse, with BIAS_OK high, ends the clear within a gate delay of PD falling. VDDC does not drain in 20 ns, but it sags while the counter clears: in a probe of the bench's deck at tt_1v20_27c, on the logic as drawn before BLANK's flag, VDDC fell to 0.44 V while PD was high and the counter's bits stayed near 0.7 V, because a clearing QB cannot rise above VDDC. The bits reached 0 V within about 7 ns of PD falling, as VDDC came back, so in that bench the counter's clear finishes in a race with the end of PD, which it won at every corner (0 errors in both signoff sim runs of Decode hazard of BLANK). Inside the detector the clear holds until BIAS_OK rises, after VDDC's recovery, so there is no such race there. DONE's flip-flop is on VDD and clears while PD is high.

## Threshold and delay script

`crosstrip/threshold.py` tells you whether the detector, as measured in a signoff run, separates a load step of your converter from its ripple and flips before the compensation node moves by the RHBD circuit's threshold. It evaluates the window of equations (8) to (12) and the delay bound of equation (13) of "Single-event hardening design method for DC-DC converters using load transient detection" (title translated), Sections 2.2 and 2.4, for each divider ratio k = Rf2/(Rf1 + Rf2) you give.

```
python -m crosstrip.threshold tests/cases/threshold/paper_example.toml --run build/signoff/detector
```

The converter file holds these figures:

| Key | Meaning |
|---|---|
| ripple_mv | largest output ripple, Vripple_max |
| step_up_mv, step_down_mv | VOUT rise after a load release (caught by EN1) and fall after a load step up (caught by EN2) |
| vref_v, tap_mv | VREF and the tap offset VH − VREF = VREF − VL |
| cc_pf, vt_mv, delta_ic_ua | compensation capacitor C_C, RHBD threshold Vt and the change of the EA's output current ΔI_C |
| t_ea_ns, t_rhbd_ns | delays of the EA and of the RHBD circuit |
| k, or k_from, k_to, k_step | one ratio, or a range of them |

From the run folder the script reads `report.json`, for each comparator's lowest and highest trip point over the corners (the trip rows) and its offset sigma (the offset rows), and the delay bench's run log at every corner, for its delay at 0.5, 1, 2, 4, 10 and 20 mV of overdrive. At each overdrive it takes the slowest corner. The delay bench also prints each corner's trip points before its steps, and their lowest and highest must equal the report's range within 0.002 mV, the report's five significant digits. A run whose trip points lie more than 3 mV from the converter's tap was measured at another tap, and the script refuses it.

For each k and each comparator it prints V_FB_SET = k·Vripple_max, ΔV_FB_LOAD = k·ΔVOUT, both edges of the window and their distance in sigmas, the overdrive the step leaves and the delay there, and a verdict. A k is safe for a comparator only when all of these hold:

- the tap lies inside the window, ΔV_FB_LOAD > tap > V_FB_SET, as (11) and (12) write it;
- the window ΔV_FB_LOAD − V_FB_SET is at least 3σ wide;
- the top edge ΔV_FB_LOAD minus the highest measured trip point, and the bottom edge, the lowest measured trip point minus V_FB_SET, are each at least 3σ;
- the delay at V_OD = ΔV_FB_LOAD − (highest trip point + 3σ) is less than C_C·Vt/ΔI_C + t_EA + t_RHBD.

The delay is interpolated as a power law between the two measured overdrives around V_OD and never extrapolated below the lowest. A V_OD of zero or less, or under 0.5 mV, leaves the delay unbounded and the k unsafe. Above 20 mV the 20 mV delay is taken, since the delay falls with overdrive. The script ends with the least k at which both comparators are safe. Note that the English version of the paper prints the delay bound reversed as its equation (16). The detector must flip first, which is the sense of the Chinese version's (13) that the script uses.

### The papers' example

`tests/cases/threshold/paper_example.toml` holds the papers' load-release example, 1 mV of ripple and a 21.34 mV step, with this detector's VREF and tap. The papers give no compensation values, so the file takes C_C = 20 pF, Vt = 20 mV, ΔI_C = 1 uA, t_EA = 200 ns and t_RHBD = 100 ns for this example, a bound of 700 ns, and says so. On the signoff run of the clean-clone CI run at commit 99861f9 (trip points 9.940 to 10.404 mV for EN1 and 9.940 to 10.380 mV for EN2, offset sigmas 0.780 and 0.911 mV, slowest delays at ss_1v32_m40c), `make threshold` prints, in 0.05 steps of k:

| k | ΔV_FB_LOAD (mV) | EN1 top edge, mV (σ) | EN2 top edge, mV (σ) | EN1 V_OD / delay | EN2 V_OD / delay | Verdict |
|---|---|---|---|---|---|---|
| 0.30 | 6.40 | −4.00 (−5.13) | −3.98 (−4.36) | −6.34 mV | −6.71 mV | unsafe: tap outside, top edge, delay |
| 0.40 | 8.54 | −1.87 (−2.40) | −1.84 (−2.02) | −4.21 mV | −4.58 mV | unsafe: tap outside, top edge, delay |
| 0.50 | 10.67 | 0.27 (0.34) | 0.29 (0.32) | −2.07 mV | −2.44 mV | unsafe: top edge, delay |
| 0.55 | 11.74 | 1.33 (1.71) | 1.36 (1.49) | −1.01 mV | −1.38 mV | unsafe: top edge, delay |
| 0.60 | 12.80 | 2.40 (3.08) | 2.42 (2.66) | 0.06 mV, unbounded | −0.31 mV | unsafe: EN2 top edge, delay |
| 0.65 | 13.87 | 3.47 (4.45) | 3.49 (3.83) | 1.13 mV / 2150 ns | 0.76 mV / 2882 ns | unsafe: delay |
| 0.70 | 14.94 | 4.53 (5.82) | 4.56 (5.00) | 2.20 mV / 1348 ns | 1.82 mV / 1550 ns | unsafe: delay |
| 0.75 | 16.00 | 5.60 (7.19) | 5.62 (6.17) | 3.26 mV / 1030 ns | 2.89 mV / 1132 ns | unsafe: delay |
| 0.80 | 17.07 | 6.67 (8.55) | 6.69 (7.34) | 4.33 mV / 853 ns | 3.96 mV / 915 ns | unsafe: delay |
| 0.85 | 18.14 | 7.73 (9.92) | 7.76 (8.51) | 5.40 mV / 741 ns | 5.02 mV / 787 ns | unsafe: delay |
| 0.90 | 19.21 | 8.80 (11.29) | 8.83 (9.68) | 6.46 mV / 661 ns | 6.09 mV / 696 ns | safe |
| 1.00 | 21.34 | 10.94 (14.03) | 10.96 (12.03) | 8.60 mV / 551 ns | 8.23 mV / 576 ns | safe |

The bottom edges lie 8.9 to 9.6 mV (at least 9.8σ) over V_FB_SET at every k. In 0.01 steps the least safe k is 0.900, where EN2's delay of 696 ns at 6.09 mV of overdrive sits 4 ns under the bound. At k = 0.5 the paper's own step leaves the top edges only 0.27 and 0.29 mV over the highest trip points. On the window alone k = 0.62 would do (EN2 needs 21.34k − 10.380 ≥ 3 × 0.911 mV), and the delay bound raises it to 0.90, because at 0.62 the step leaves EN2 only 0.12 mV of overdrive past 3σ, under the lowest measured 0.5 mV. A converter whose output is 0.6 V/0.9 = 0.667 V or less meets both with this detector and these compensation values.

### Checks of the script's figures

- The interpolated delay is held against delay bench runs between the bench's overdrives, at 1.5, 3 and 7 mV, at the slowest corner (ss_1v32_m40c) on the extracted comparator, from one signoff sim run of a copy of the delay deck at the commit that added the script. The script lies 0.13 %, 0.33 % and 0.41 % over those runs for EN1, and 0.13 %, 0.31 % and 0.48 % for EN2. `tests/test_threshold.py` holds it within 5 %.
- The window at k = 0.6 and the delays at k = 0.80 and 0.85 are written out by hand in the test on a written run (`tests/cases/threshold/run`) with the plan's band of 7 to 13 mV and σ = 1.3 mV, where the least safe k on the window alone is (13 + 3.9)/21.34 = 0.792.
- `benches/divider.sp` sweeps VOUT through a divider of five equal rppd segments at k = 0.6 into both comparators, the circuit of the trip bench otherwise, and prints the VOUT changes at which EN1 and EN2 trip. `make threshold` extracts the comparator with `signoff extract` and runs the deck on it at tt_1v20_27c. The script predicts each change as the trip point at tt_1v20_27c, from the delay bench's log of the same signoff run, over k, and the two must agree within 1 mV at VFB. With the extracted comparator at the commit that added the script and the trip points of the run above, the sweep gave 16.644 and 16.638 mV against 16.641 and 16.640 mV predicted, +0.002 and −0.001 mV at VFB. A divider drawn the other way round, k = 0.4, is planted by `tests/faults/swapped_divider.patch` in a copy of the deck, and the test on the comparator's schematic must see the comparison fail.

## Gate driver

The gate driver turns the converter's PWM input IN into the two gates of its power stage: GP, the high-side PMOS gate, which is low while the high side conducts, and GN, the low-side NMOS gate, which is high while the low side conducts. Both follow the complement of IN, and neither switch turns on before the other has turned off. The driver has its own configuration, `signoff/gate_driver.toml`, and does not depend on the detector.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| IN | input | PWM, high to turn the high side on. Each high and each low time must last at least 10 ns, because pulses of a few ns turn both gates on together (Deadtime bench) |
| GP | output | high-side PMOS gate, low is on, 1 pF in every testbench |
| GN | output | low-side NMOS gate, high is on, 1 pF in every testbench |

A cross-coupled NOR pair gives break-before-make. The low-side NOR makes LS = NOR(IN, HD) and the high-side NOR makes HS = NOR(INB, LD), where INB is IN through the input inverter. LS runs through an even chain of tapered inverters to GN, and HS through an odd chain to GP. HD is GP's complement and LD a copy of GN, each taken from the output itself through its own delay stages, so a side can only turn on once the other side's gate has crossed VDD/2 and the delay has passed. A rising edge of IN therefore turns GN off first, and its fall through the delay stages lets HS rise and GP fall. A falling edge turns GP off first, and its rise lets GN rise. Each delay stage is a 0.3/0.6 um inverter at L = 0.5 um, loaded by a 2/0.5 um NMOS whose gate is the stage's output and whose source and drain are on VSS. Every device is a kit lv MOS drawn by the library, and the 1 pF loads are elements of the testbench, not of the block.

### Sizing script

`crosstrip/analysis/sizing_gate_driver.py` writes `design/gate_driver.toml` from `design/kit.toml` (`make design` writes it to `build/design/gate_driver.toml`, which `[[rebuilt]]` holds equal to the committed file). It takes the input inverter, 1/2 um at L = 0.13 um, as each chain's first stage. The ratio of 1 pF to that inverter's gate capacitance (1.17 fF in the kit fit at typical) is 857, and its drain capacitance is 2.19 times its gate capacitance. For each chain it takes the number of stages of the output's polarity that gives the least N (f + 2.19), with f the N-th root of the ratio: four stages of taper 5.41 for GN and five of taper 3.86 for GP. The widest devices are GP's last stage, 222/444 um in 23 and 45 fingers of at most 10 um.

It then adds delay stages, two at a time so that each feedback keeps its sense, until the least dead time over the nine corners reaches 1.25 ns, a quarter over the 1 ns of the dead-time rows. This gives two stages from GN and three from GP. Each stage's delay is 2.6 times C VDD / 2 over its device's saturation current at VGS = VDD from the kit fit, where C holds the next stage's gate, the stage's own drains and the wiring of the net. The factor covers the slow input edge that each stage of a chain sees. The first gate crosses VDD/2 0.3 times IN's 1 ns edge after IN does, and every net carries 14 fF of wiring and GN and GP 155 fF each. The supply current is every node's charge once a period at 1.5 MHz, 1.35 times for the short-circuit current and the wide stages' bus wiring, plus half of every device's off current. These four constants were fitted to the deadtime bench on the extracted netlist of the first drawn driver at typical, which had four and five delay stages with 4 um loads (`signoff sim` runs while the driver was drawn).

The script prints every prediction at the nine corners. The table sets them beside the deadtime bench on the extracted driver in the `signoff run signoff/gate_driver.toml` of the clean-clone `.ci/run` on two CPUs (`taskset -c 4,5`) at e05f309 (prediction / bench).

| Corner | Dead time rising (ns) | Dead time falling (ns) | IN to GN falling (ns) | IN to GP falling (ns) | IN to GP rising (ns) | IN to GN rising (ns) | Supply at 1.5 MHz (uA) |
|---|---|---|---|---|---|---|---|
| tt_1v20_27c | 2.00 / 2.01 | 2.54 / 2.53 | 0.70 / 0.79 | 2.71 / 2.80 | 0.77 / 0.70 | 3.32 / 3.23 | 10.83 / 11.13 |
| ss_1v08_m40c | 2.58 / 2.66 | 3.20 / 3.29 | 0.98 / 1.11 | 3.55 / 3.77 | 1.08 / 1.10 | 4.28 / 4.39 | 9.69 / 9.70 |
| ss_1v08_85c | 3.13 / 3.07 | 4.02 / 3.92 | 0.92 / 1.06 | 4.05 / 4.13 | 1.03 / 1.05 | 5.06 / 4.96 | 9.77 / 9.77 |
| ss_1v32_m40c | 1.68 / 1.83 | 2.11 / 2.28 | 0.71 / 0.79 | 2.39 / 2.61 | 0.78 / 0.71 | 2.89 / 2.99 | 11.85 / 11.90 |
| ss_1v32_85c | 2.17 / 2.19 | 2.83 / 2.83 | 0.70 / 0.79 | 2.87 / 2.98 | 0.78 / 0.72 | 3.60 / 3.55 | 11.94 / 12.26 |
| ff_1v08_m40c | 1.83 / 1.85 | 2.28 / 2.25 | 0.74 / 0.81 | 2.57 / 2.66 | 0.80 / 0.70 | 3.08 / 2.96 | 9.73 / 9.99 |
| ff_1v08_85c | 2.24 / 2.14 | 2.90 / 2.74 | 0.70 / 0.77 | 2.93 / 2.91 | 0.76 / 0.67 | 3.66 / 3.42 | 11.92 / 12.67 |
| ff_1v32_m40c | 1.29 / 1.38 | 1.62 / 1.70 | 0.60 / 0.61 | 1.88 / 1.99 | 0.64 / 0.50 | 2.26 / 2.20 | 11.89 / 13.01 |
| ff_1v32_85c | 1.65 / 1.66 | 2.16 / 2.15 | 0.58 / 0.61 | 2.23 / 2.28 | 0.63 / 0.50 | 2.79 / 2.65 | 14.50 / 16.59 |

`tests/test_gate_driver.py` builds the driver, extracts it with `signoff extract` and runs the deadtime bench at ss_1v08_m40c, a corner other than typical where the script's stage factor, edge share and short-circuit share were set, and holds each dead time and delay within 1.5 times of the script's and the supply current within 20 %, and a doubled prediction must fail each comparison. It also tries targets just past each limit, the least dead time with the two corners in both orders, a missing and a garbled kit file, and sizes files with a wrong parity or a missing key. Those constants were set against the bench at typical on a first draft of the driver (four and five delay stages with 4 um loads), so the agreement at typical is not a check of the model, and the test's corner is one where they were not set. The worst are IN to GP rising at ff_1v32_m40c and ff_1v32_85c, 27 % over the bench, and the supply current at ff_1v32_85c, 13 % under it, where the kit fit's off current of the wide stages counts for more.

### Layout of the driver

`crosstrip/cells/gate_driver.py` draws the driver from the same gates that write its schematic (`make gate-driver` draws it and rewrites `netlists/gate_driver.spice`). GP's chain stands in a gate row on top, the input inverter, the NOR pair and the delay stages in a gate row under it, and GN's chain in a gate row at the bottom, all three left-aligned, so that the two chains run side by side with the cross-coupled pair between them. The router joins the three rows' VDD and VSS rails and every net between gates on Metal3 columns and Metal4 trunks. IN leaves on a Metal4 pin at the left edge and GP and GN at the right edge, VDD and VSS are labelled on the top row's Metal2 rails, and every other net is labelled on a wire of the top cell. The driver is 7715 um2 (signoff's area figure), 43 devices in 182 fingers.

### Deadtime bench

`benches/deadtime.sp` drives IN through two periods at 1.5 MHz, the first high for 20 % and the second for 80 % of the period, with 1 ns edges, and loads GP and GN with 1 pF each. Each output crosses VDD/2 twice in each direction. rising_ns pairs each fall of GN with the nearest fall of GP and takes GP's time less GN's, falling_ns pairs each rise of GP with the nearest rise of GN and takes GN's time less GP's, and each is the least over both pairs. An output that switches while the other side still conducts therefore gives a negative figure. The bench also prints the delays from IN to each output at VDD/2, the greater over both edges, and the supply current over the two whole periods. The transient runs at trtol = 1, which keeps every crossing within a few ps of a run with 10 ps steps at a twentieth of its time.

| Row | Figure | Limit | Least | Greatest |
|---|---|---|---|---|
| overlap_rising | deadtime.rising_ns | at least 0 ns | 1.382 ns (ff_1v32_m40c) | 3.068 ns (ss_1v08_85c) |
| overlap_falling | deadtime.falling_ns | at least 0 ns | 1.696 ns (ff_1v32_m40c) | 3.917 ns (ss_1v08_85c) |
| dead_time_rising (stretch) | deadtime.rising_ns | 1 ns to 5 ns | met | |
| dead_time_falling (stretch) | deadtime.falling_ns | 1 ns to 5 ns | met | |

The figures come from the same `signoff run`, on the driver extracted with parasitics "rc", where it passes DRC on the kit's deck and LVS with pins and device sizes. The no_break_before_make faults feed both chains from IN directly, so GN follows IN and GP its complement and both switches conduct while IN is high. Both dead times then fall to between -533.38 ns and -533.23 ns at every corner in that run, the 80 % period's high time less its low time. The first `signoff run` of the driver, at the commit that signed it off, gave the same figures within 0.3 %.

In that CI run `signoff run signoff/gate_driver.toml` took 123 s of wall time on two CPUs, and its checks gave their own times as 14 s for DRC, 2 s for LVS, 9 s for extraction, 51 s for the deadtime bench at nine corners and 72 s for the two faults, each of which redraws the driver and runs the bench at nine corners again. The whole `make check` took 2639 s there. A deadtime run on the extracted driver takes about 17 s with KLU against 31 s with ngspice's default solver.

The bench's shortest high and low times are 133 ns, in its 20 % and 80 % periods. Shorter pulses were run in `signoff sim` runs of scratch decks at 224b110 on the extracted driver at nine corners, with IN from a kit sg13g2_buf_2 fed with 0.1 ns edges, 1 pF on GP and on GN, and steps of at most 50 ps: isolated pulses from 1 ns to 133 ns (0.5 ns apart up to 10 ns, further apart above), high inside a long low and low inside a long high, 60 ns apart, and IN high and low for equal times of 6 ns to 12 ns, six periods each. Pulses of a few nanoseconds turn both gates on together (failing). At every corner some pulse of IN high for 2 ns to 6 ns left GN above VDD/2 while GP was below it, for up to 0.08 ns (ss_1v08_85c, a 5.5 ns pulse), and min(GN, VDD − GP) reached 0.81 V (ss_1v32_85c, 4 ns). Pulses of IN low kept the VDD/2 crossings apart, but from 2 ns to 5.5 ns both gates stood past 10 % of their swing together for up to 0.32 ns. For pulses of 2.5 ns to 6.5 ns one gate turned on, off and on again, and IN high and low for 6 ns each overlapped at ss_1v08_85c. This comes from the cross-coupling. Each side's permission is the other side's gate fed back through its delay stages, so when IN turns back before the feedback of its first edge has come round, the NOR still holds the old permission and turns its side on while the other gate, already on its way, is still on. Every pulse of 7 ns or longer switched each gate once and kept the gates apart at every corner, in both sweeps, so IN must stay high for at least 10 ns and low for at least 10 ns.

## Centroid check

```
python -m crosstrip.checks.centroid build/gds/quad_nmos.gds netlists/quad_nmos.spice
```

The check extracts every gate finger of the top cell with klayout.db and names its nets from the top cell's labels. It assigns each finger to a device of the subcircuit by kind, gate net and diffusion nets, so a mirror's diode and output or the quad's M2 and M3 are told apart although they share a gate net. The generator declares the matched groups as `* match` lines at the head of the netlist. For each group, the width-weighted centres of its devices must lie within one 5 nm grid step of each other, and every device of the group must resolve to at least one finger. The check prints each group's centres and distance, ends with `centroid: PASS` or `centroid: FAIL`, and exits with 0, 1 on a failure, or 2 when an input cannot be read.

## Capacitance check

```
signoff extract signoff/detector.toml cap_bias
python -m crosstrip.checks.capacitance netlists/cap_bias.spice build/extracted/cap_bias.spice
```

The check calculates each capacitor from the generator's subcircuit, as its units times 1.5 fF/um² of area plus 0.04 fF/um of perimeter, the area and perimeter terms of the kit's cmim_core model at the typical corner. It then runs ngspice on the extracted netlist with the kit's typical capacitor models, at 1 MHz, first driving each top plate alone with the other top plate at 0 V, then both together against the bottom plate. The second figure is the array's capacitance, which must lie within 5 % of the calculated figure. The figures of each capacitor alone, which also hold the coupling between the two top plates, and the ratio of the two capacitors are printed and not judged. The check ends with `capacitance: PASS` or `capacitance: FAIL` and exits with 0, 1 on a failure, or 2 when an input cannot be read, the extracted netlist's ports differ, or ngspice fails.

## Ring check

```
python -m crosstrip.checks.ring build/gds/mirror_nmos.gds netlists/mirror_nmos.spice
```

The generator declares each ring at the head of the netlist as a `* ring` line, with the ring's own cell and the devices it guards. A ring cell that the layout places more than once, such as the comparator's rings in the detector, is declared once for each placement, and each declaration is paired with the placement whose Activ outline holds its first guarded finger. The number of placements must equal the number of declarations, and no placement may be paired twice. For each ring the check takes the shapes of its placement in the top cell's frame and requires its Activ, its Cont and its Metal1 each to merge into one piece with exactly one hole. Contacts are joined where neighbours are at most 0.36 um apart (twice Cnt.b), so one missing contact already opens the chain. A p+ ring out of NWell is a substrate ring and guards NMOS devices, and an n+ ring in NWell is an n-well ring and guards PMOS devices. Every guarded device must be of that kind, must resolve to all its fingers (identified as in the centroid check), and every gate finger must lie within the holes of all three loops. The check prints each loop, the inner outline and enclosed area, and each guarded device, ends with `ring: PASS` or `ring: FAIL`, and exits with 0, 1 on a failure, or 2 when an input cannot be read or the netlist declares no ring.

A ring with one side deleted still forms one connected piece, so it extracts as one net, and LVS and extraction cannot see the gap. Only the ring check catches it.

## Latch-up check

```
python -m crosstrip.checks.latchup build/gds/bias.gds
```

The kit's latch-up rules ask that every part of the N+ Activ outside NWell lie within 20 um of a substrate tie (LU.b) and every part of the P+ Activ in NWell within 20 um of an NWell tie (LU.a). The kit's KLayout deck, which the signoff DRC runs, keeps a piece of Activ once any part of it touches the ties grown by 20 um, so a long row of fingers that reaches a tie at one end passes it. The check reads the rule for each part. It flattens the top cell and takes as a tie each piece of P+ Activ outside NWell, or of N+ Activ in NWell, that holds a contact. It grows the ties by a disc of 20 um, drawn as a polygon of 256 corners inside the circle, and fails on any Activ left over, naming the place. It then finds the farthest part of each kind by bisection to 0.01 um and prints its distance and place. The disc's polygon understates a reach by at most 0.01 um, so a part within that of 20 um can fail, and none beyond it passes. The check ends with `latchup: PASS` or `latchup: FAIL` for each file and exits with 0, 1 when a file fails, or 2 when a file cannot be read or holds no MOS Activ. `make latchup` runs it on every built cell but the cap arrays and resistors, which hold no Activ.

The blocks' figures in `make latchup` at the commit that added the check, in um in each block's own frame:

| Block | Farthest NMOS Activ from a substrate tie | Place | Farthest PMOS Activ from an NWell tie | Place |
|---|---|---|---|---|
| comparator | 17.45 | (−93.330, 9.995) | 4.36 | (43.635, 23.247) |
| bias | 11.03 | (−16.830, 30.967) | 6.95 | (93.445, 68.646) |
| logic | 11.15 | (85.015, −48.736) | 6.66 | (−5.740, −23.771) |
| detector | 17.45 | (−180.315, 8.020) | 6.95 | (93.445, 68.646) |
| gate_driver | 11.76 | (29.125, −76.549) | 11.80 | (15.745, −1.172) |

`tests/test_latchup.py` draws small cases: Activ with its far edge 19.9 um and 20.1 um from a tie of each kind, a strip 35 um long with one end near a tie, a diagonal placement held against the hand figure of 11·√2 um, a tie ring around a piece of Activ in the middle of its square hole, 39.8 um and 40.2 um across, held against half the hole's side, two ties and two pieces of Activ at unequal distances in both orders, a tie with no contact, and a missing, a garbled and an empty file. It also holds the bias generator's farthest NMOS Activ, 11.03 um, to the hand figure from the drawn coordinates (the pair's lower line ends at y = 30.97 um and the strip at 19.94 um).

## Results

### Sign-off

The figures below come from `signoff run signoff/detector.toml` (signoff 1.6c) at the commit that added the cap array and the smallest and largest cells, on extracted netlists with parasitics "rc" for the MOS cells and "c" for the cap arrays, where Magic's resistance extraction can fail on a cell with no MOS.

| Cell | DRC | LVS | Area (um²) | Wiring capacitance (fF) |
|---|---|---|---|---|
| pair_nmos | clean | 2 devices, 6 ports match | 384.85 | 53.94 |
| pair_pmos | clean | 2 devices, 6 ports match | 415.46 | 56.39 |
| quad_nmos | clean | 4 devices, 9 ports match | 735.71 | 127.18 |
| mirror_nmos | clean | 6 devices, 8 ports match | 1385.39 | 204.46 |
| mirror_pmos | clean | 4 devices, 7 ports match | 1023.16 | 102.70 |
| cap_bias | clean | 3 devices, 3 ports match | 6111.24 | 110.46 |
| resistor_bias | clean | 1 device, 3 ports match | 1362.5 | 100.45 |
| ratioed_nmos | clean | 4 devices, 6 ports match | 1352.3 | 192.81 |
| pair_nmos_min | clean | 2 devices, 6 ports match | 61.23 | 15.36 |
| pair_nmos_max | clean | 2 devices, 6 ports match | 1683.90 | 206.22 |
| pair_pmos_min | clean | 2 devices, 6 ports match | 72.42 | 16.30 |
| pair_pmos_max | clean | 2 devices, 6 ports match | 1761.82 | 214.31 |
| quad_nmos_min | clean | 4 devices, 9 ports match | 123.97 | 35.98 |
| quad_nmos_max | clean | 4 devices, 9 ports match | 3358.70 | 492.46 |
| mirror_nmos_min | clean | 4 devices, 6 ports match | 130.56 | 28.05 |
| mirror_nmos_max | clean | 8 devices, 10 ports match | 9068.16 | 978.09 |
| mirror_pmos_min | clean | 4 devices, 7 ports match | 140.42 | 27.35 |
| mirror_pmos_max | clean | 4 devices, 7 ports match | 3400.73 | 372.11 |
| cap_min | clean | 3 devices, 3 ports match | 676.78 | 20.02 |
| cap_max | clean | 3 devices, 3 ports match | 12509.62 | 249.46 |
| resistor_min | clean | 1 device, 3 ports match | 30.92 | 3.87 |
| resistor_max | clean | 32 devices, 3 ports match | 57913 | 5094.9 |
| ratioed_nmos_min | clean | 4 devices, 6 ports match | 116.78 | 23.19 |
| ratioed_nmos_max | clean | 4 devices, 6 ports match | 11898 | 1475.6 |
| short_nmos_min | clean | 1 device, 4 ports match | 16.70 | 2.26 |
| short_nmos_max | clean | 1 device, 4 ports match | 1029.51 | 156.24 |
| short_pmos_min | clean | 1 device, 4 ports match | 21.58 | 2.58 |
| short_pmos_max | clean | 1 device, 4 ports match | 1067.41 | 166.32 |
| comparator_inv1 | clean | 4 devices, 6 ports match | 100.15 | 13.57 |
| comparator_switches | clean | 5 devices, 7 ports match | 104.33 | 16.64 |
| comparator | clean | 37 devices, 9 ports match | 12561.32 | 1391.98 |
| bias | clean | 76 devices, 7 ports match | 34859 | 1663.6 |
| gate_inverter | clean | 2 devices, 4 ports match | 55.71 | 5.65 |
| gate_nand2 | clean | 4 devices, 6 ports match | 85.74 | 13.20 |
| gate_nand3 | clean | 6 devices, 8 ports match | 121.93 | 23.06 |
| gate_nor2 | clean | 4 devices, 6 ports match | 85.74 | 12.71 |
| gate_nor3 | clean | 6 devices, 8 ports match | 121.93 | 22.39 |
| gate_aoi22 | clean | 8 devices, 10 ports match | 164.27 | 34.57 |
| gate_flip_flop | clean | 32 devices, 21 ports match | 832.70 | 248.21 |
| logic | clean | 205 devices, 12 ports match | 11507.1 | 1599.0 (parasitics "c") |
| gate_driver | clean | 43 devices, 5 ports match | 7715.3 | 588.69 |

The short-gate cells' six rows come from the `signoff run` in `make check` at the commit that added the short-gate style, where the other cells gave the same figures as above. The comparator's row and the four mirror rows come from the `signoff run` in `make check` at the commit that drew the comparator, where the nets of a two-line cell's narrower line were cut to that line (the cascodes' nets of the mirrors), which took mirror_nmos from 236.83 fF to 204.46 fF, mirror_pmos from 129.15 fF to 102.70 fF, mirror_nmos_min from 28.26 fF and mirror_nmos_max from 1035.78 fF; every other cell gave the same figures there.

The rows of the three resistor cells, the three ratioed pairs and the bias generator come from the drc, lvs and pex checks of `signoff run signoff/detector.toml --only drc,lvs,pex -v` at the commit that drew R in one segment, with parasitics "rc"; Magic's resistance extraction ran on the resistor cells although they hold no MOS.

The gate driver's row comes from `signoff run signoff/gate_driver.toml` in the clean-clone `.ci/run` at e05f309, with parasitics "rc". The rows of short_nmos_max and short_pmos_max, now 48 fingers of 10 um, come from `signoff run signoff/detector.toml` in that CI run.

The rows of the seven gate cells come from `make signoff` at the commit that added the header over the counter, with parasitics "rc". The logic's row comes from `signoff run signoff/detector.toml --only drc,lvs,pex` at the commit that registered BLANK, with parasitics "c" (Layout of the logic), where every one of the 40 drawn cells passed all three checks. At the commit that added the header the logic had 171 devices, 8272.0 um² and 1297.5 fF.

mirror_nmos and mirror_pmos carry 0.44 fF and 0.22 fF more wiring than at the commit before, from the Metal1 bars that now join a dummy's pads on the rail bus. The same run catches the planted aabb_pair, ring_gap and cap_blocks faults. `make rings` at the same commit passes the ring check on both mirrors. In its output mirror_nmos's ring encloses 113.92 by 11.21 um (1277.04 um²) and mirror_pmos's 69.38 by 13.20 um (915.82 um²), which `tests/test_ring.py` holds against a hand calculation from the finger pitch, the bus bank and the ring spacing. The specification rows of the detector stay open until the comparator is built and measured, and `signoff/pending` lists them with the parts still to be built.

### Bench run time

On two cores the spec step of `signoff run` is the longest part of `make check`. The table gives each bench's run time, summed over its runs from the writing of each run's deck to the last line of its log, in two clean-clone runs of `.ci/run` on two CPUs (`taskset -c 0,1`): before, at the commit that added the enable and blanking logic, and after, at the commit that added the row logic_standby.

| Bench | Runs | Before (s) | After (s) | What changed |
|---|---|---|---|---|
| ramp | 9 | 966 | 409 | the lowest working VDD by bisection on its 5 mV grid (8 trip runs a corner), fine trip sweeps only where the coarse crossing lies within 2 mV of 7 mV or 13 mV, and the release levels from 10 mV sweeps refined in 1 mV steps near each crossing. Every figure is the same as before at the nine corners |
| wakeup | 9 | 817 | 588 | steps of up to 5 ns, each time interpolated at the output's crossing, and fine trip sweeps within 1 mV. Every figure within 0.15 % |
| delay | 9 | 745 | 198 | one transient an overdrive steps both comparators, fine trip sweeps within 1 mV and steps of up to 20 ns. Every delay within 0.04 % |
| logic | 9 | 525 | 543 | the six-NAND flip-flops, 1 Tohm from every node to ground and steps of up to 5 ns |
| trip | 49 | 300 | 307 | fine sweeps within 1 mV |
| bias, powerup, supply, standby | 28 | 130 | 193 | unchanged, apart from the logic alone in the standby bench |
| spec step (wall) | | 1776 | 1132 | |

Every corner, sample and overdrive is kept, and so is the full 0.3 V to 0.9 V range of the decision-range sweep. The two runs differ in speed as well: the unchanged bias bench took 59 s before and 83 s after. In a run at the commit that gave the delay bench 20 ns steps, with the logic bench at a reltol of 5e-4 and steps of up to 20 ns, the spec step took 963 s, but those settings stopped two corners of the logic_ck_dropped fault's runs. The review's aim of 60 % of the 1428 s it measured (857 s) is not reached. Steps of 10 ns or 20 ns in the wakeup bench, or a looser reltol or trtol there or in the logic bench, let the time step fall too small at one to five corners.

A second study, at the commit that added the row logic_standby, looked for the rest in ngspice runs of the CI run's decks at the nine corners, outside signoff, and found none of it safe to take:

- Tolerances of the logic bench, on the logic and on the logic_ck_dropped fault's logic. At ngspice's default reltol (1e-3) and trtol (7) the good logic counted 8 to 16 errors at five corners, which are integration errors, not logic ones. reltol 1e-4 with trtol 7, and reltol 1e-3 with trtol 1, let the time step fall too small at ff_1v32_m40c; reltol 2e-4 with trtol 1 did so in the fault's logic at ss_1v08_m40c, and the trapezoidal rule at ff_1v08_m40c. Matrix loads of the PSP devices take 57 of the 62 s of the typical run, over 53,721 Newton iterations at 16,448 time points, 3,532 of them rejected.
- Operating points. Each DC sweep and transient of the detector starts with an operating point that takes 590 to 700 Newton iterations of ngspice's dynamic gmin stepping, after 100 direct iterations that fail: 17 % of the wakeup bench's iterations at typical and about 47 % of the ramp bench's, which runs 18 of them. The kit's PSP103 code limits no voltage between Newton iterations, so from all nodes at 0 V the direct solution overshoots and does not settle: a chain of four inverters converges directly and a chain of five does not, and the bias generator, a comparator and the logic each need gmin stepping alone. A DC sweep's second gmin stepping comes from a switching point inside the sweep, where the step from the point before fails and the whole operating-point routine starts again. Nodesets on all 185 named nodes of the detector at their typical values let it converge in 5 iterations at typical, but the -40 °C corners still fell back to gmin stepping. Skipping the direct iterations (noopiter) saves 1 % to 6 % of the delay, trip and wakeup benches' iterations and adds 2 % to the ramp bench's; itl2 at 15 saved 20 % in the ramp bench, but at 20 one sweep point failed every fallback and at 6 one operating point took 425,681 iterations; gminfactor, gshunt, pivtol, the sparse solver and source stepping gave nothing. The pseudo-transient operating point (.optran) used alone left BIAS_OK low after 1 us. These are ngspice runs of the committed decks at the commit that added the row logic_standby, in a separate clone, with every figure compared against the same decks unchanged.
- Fewer points. Trip points found in 10 mV steps, then 1 mV and then 0.05 mV steps, took 11.2 s against 9.3 s in the wakeup bench at typical, because every sweep starts with its own operating point; the figures were the same.

The spec step therefore stays at its best of 1132 s, the listed miss crosstrip:miss:spec_step_time.

With the logic drawn, its header and the flip-flop and VDDC benches, the spec step took 1402 s in the clean-clone run of `.ci/run` on two CPUs at the commit that gave the delay bench rshunt (eef2b2e). Summed run times there: wakeup 848 s, logic 591 s (nine runs on the logic extracted with parasitics "c"), ramp 412 s, trip 363 s (49 runs), delay 165 s, flipflop 131 s (two runs), vddc 29 s, and bias, powerup, supply and standby 237 s together. The logic_ck_dropped fault runs the logic bench at nine corners again in the faults step. With BLANK's flag, the threshold script and the gate driver's configuration, the clean-clone run of `.ci/run` on two CPUs at 177bbb2 took 2995 s for its check step, of which the detector's spec step took 1546 s and its faults step 899 s, and `signoff run signoff/gate_driver.toml` 178 s by its checks' own times. Summed run times there: logic 805 s, wakeup 835 s, ramp 601 s, trip 288 s, flipflop 134 s, bias 131 s, delay 120 s, supply 54 s, powerup 35 s, vddc 33 s and standby 31 s.

The detector's rows stay on its schematic because the drawn detector, extracted with parasitics "rc" (442 MOS fingers, 5494 resistors and about 7310 capacitors), makes its benches four to five times slower. Scratch `signoff sim` runs on a copy of the configuration that lists the detector with its layout, at the commit that merged the detector's layout, gave these per-run times against the same decks on the detector's schematic, each on two CPUs:

| Bench on the detector | Schematic | Extracted | Runs in a sign-off | Today's bench, summed |
|---|---|---|---|---|
| wakeup, tt_1v20_27c | 81 s | 409 s | 9 | 848 s on the schematic |
| trip with CK low, tt_1v20_27c | about 9 s a run (41 runs in 198 s) | about 35 s (58 s with the extraction) | 49 | 363 s on the extracted comparators |
| delay, one transient a comparator and overdrive, ss_1v32_m40c | 47 s | about 170 s (192 s with the extraction) | 9 | 165 s on the extracted comparators |

Where the time goes was read from ngspice's own counters (rusage) in one trip run at typical, the deck of the scratch runs above run alone on one CPU: the same 4112 Newton iterations took 10.1 s on the detector's schematic (1162 equations) and 34.4 s on the extracted detector (3790 equations). Matrix loading took 8.4 s and 14.2 s, and KLU's factorization 0.3 s and 16.4 s. With the wiring capacitors left out of the extracted netlist, which a DC sweep does not see, the factorization fell to 6.6 s, but the sweep took 4622 iterations and 29.3 s in all, with the same trip points, so that alone does not bring the benches within reach. The wakeup run was made beside a pytest for part of its time. Moved as they stand, the three benches would add about 5,500 s of runs, some 45 minutes on two cores, to a `.ci/run` that already takes about 40, so the move waits for benches that give the same figures faster. The figures agree with today's where they can be compared: the trip points at typical are 9.975 mV for both comparators on the detector, extracted and schematic, and the delay at 10 mV of overdrive at ss_1v32_m40c is 493.6 ns (EN1) and 512.8 ns (EN2) on the extracted detector against 500.7 ns and 509.0 ns on the extracted comparators in the clean-clone CI run at commit 99861f9.

The signed-off trip and delay rows still take each comparator alone, with the bench's reference current (0.724 to 1.331 uA over the corners), where inside the detector the comparators take the bias generator's (0.697 to 1.436 uA on the extracted generator in the clean-clone CI run at 177bbb2). Scratch `signoff sim` runs of the trip and delay decks moved onto the extracted detector, with CK low, at the commit after 177bbb2, against the comparators alone in that CI run:

| Figure | Corner | Comparator alone (EN1, EN2) | Inside the detector (EN1, EN2) | Difference |
|---|---|---|---|---|
| trip point | tt_1v20_27c | 9.985, 9.984 mV | 9.975, 9.975 mV | −0.1 % |
| trip point | ff_1v08_85c, the rows' highest | 10.404, 10.380 mV | 10.525, 10.475 mV | +1.2 %, +0.9 % |
| delay at 10 mV | tt_1v20_27c | 425.8, 432.2 ns | 434.6, 433.5 ns | +2.1 %, +0.3 % |
| delay at 10 mV | ss_1v32_m40c, the rows' slowest | 500.7, 509.0 ns | 493.7, 512.9 ns | −1.4 %, +0.8 % |
| supply a comparator, IB from the generator in the right column | tt_1v20_27c | 6.66 uA | 6.63 uA | −0.4 % |
| supply a comparator, IB from the generator in the right column | ff_1v32_85c | 9.78 uA | 10.65 uA | +8.9 % |

No difference reaches 10 %. The supply figures are the supply bench's, on the extracted comparator with the bench's source before review U4, and with IB from the drawn generator through an ammeter in that CI run, where they are measured on the schematics because the bench also holds the detector; at ff_1v32_85c the generator gives 1.436 uA against the bench's 1.331 uA, 7.9 % more, and the ammeter counts the reference current in the comparator's figure. The delay at 0.5 mV of overdrive moves most, 2474 against 2433 ns at typical and 3624 against 3841 ns at ss_1v32_m40c (−5.6 %). EN1 and EN2 are logic outputs on the detector, which switch within one 0.05 mV step of the fine sweep, so the detector's trip points fall on the midpoints of that grid (9.975 mV).

### Cap array capacitance

The figures below are the output of `make capacitance` at the same commit, on netlists that `signoff extract` wrote with parasitics "c".

| Cell | Array from the model's terms (fF) | Array extracted (fF) | Difference | CA alone, extracted against the model's terms | CB alone, extracted against the model's terms | CB/CA from the model's terms, extracted |
|---|---|---|---|---|---|---|
| cap_bias | 1212.80 | 1254.12 | +3.41 %, pass | 636.76 against 606.40 fF, +5.01 % | 635.10 against 606.40 fF, +4.73 % | 1, 0.9974 |
| cap_max | 4548.00 | 4661.09 | +2.49 %, pass | 1591.48 against 1516.00 fF, +4.98 % | 3129.53 against 3032.00 fF, +3.22 % | 2, 1.9664 |
| cap_min | 27.07 | 36.97 | +36.57 %, fails (listed miss) | 14.27 against 9.02 fF, +58.15 % | 24.26 against 18.05 fF, +34.43 % | 2, 1.7001 |

The wiring adds capacitance in proportion to perimeter and length, and the units add it in proportion to area, so the small units lose. In Magic's terms, the top plate's edge over the 0.6 um Metal5 margin that the PCell draws around every MIM adds about 66 aF a um of edge, which is 2.6 fF (1.7 %) on a 10 um unit and 0.63 fF (7 %) on a 2.4 um unit, before any channel is counted. No layout of 2.4 um units can meet the 5 % therefore, and cap_min stays on signoff/pending as the listed miss crosstrip:miss:cap_min_capacitance. Its extracted ratio of 1.70 for 2 means that small units do not make accurate ratioed capacitors. The coupling between the two top plates adds 8.9 fF to each capacitor of cap_bias alone (Magic's Cw between A and B), which the array figure leaves out.

## Faults

| Fault | Planted | Caught by |
|---|---|---|
| aabb_pair | `tests/faults/aabb_pair.patch` makes the pair generator draw AABB | `make centroid`, which prints `centroid: FAIL` |
| ring_gap | `tests/faults/ring_gap.py` deletes the top side of mirror_nmos's substrate ring (Activ, pSD, Cont and Metal1) in the built GDS | the ring check on that GDS, which prints `ring: FAIL` |
| cap_blocks | `tests/faults/cap_blocks.patch` makes the cap array deal every unit of A before every unit of B | `make centroid`, which prints `centroid: FAIL` on the cap arrays |
| bias_no_cross_tie | `tests/faults/bias_no_cross_tie.patch` leaves out the tap strip between the tiers of the bias generator's substrate ring | the latch-up check on the rebuilt bias generator, which prints `LU.b: 10 places beyond 20 um of a substrate tie` |
| m4_half_width_en1 | `tests/faults/m4_half_width.patch` halves M4's width in `design/comparator.toml`, and `make comparator` rebuilds the layout, with M4's four fingers 5 um wide, and the schematic | spec:trip_en1 on the extracted comparator, 45.4 mV to 60.3 mV over the nine corners |
| m4_half_width_en2 | the same patch | spec:trip_en2 on the extracted comparator, 42.7 mV to 56.4 mV |
| reversed_delay_sense | `tests/faults/reversed_delay_sense.patch` writes the delay bound of `crosstrip/threshold.py` with ">", as the English version's (16) prints it | `tests/test_threshold.py`, whose delay bound, least k and whole-script tests fail |
| no_break_before_make | `tests/faults/no_break_before_make.patch` feeds both chains of the gate driver from IN directly, and `make gate-driver` redraws the layout and rewrites the schematic | spec:overlap_rising on the extracted driver, -533 ns at every corner |
| no_break_before_make_falling | the same patch | spec:overlap_falling on the extracted driver, -533 ns at every corner |

The review of the plan expected the M4 faults near 30 mV to 45 mV. They land higher because the kit gives the halved M4's 5 um fingers about 22 % less current a micron than the 10 um fingers of the others at the same gate voltage, on top of the halved width. The figures are those of the faulted runs inside the `signoff run` at the commit that drew the comparator, which extracted the rebuilt layout; they equal the schematic's of the commit that added the comparator schematic to 0.1 mV.

The tests also move fingers in copies of the built GDS: the pair redrawn as AABB (two finger pitches off, 11.96 um for these fingers in a hand calculation that `tests/test_centroid.py` holds the check's figure to), the quad reordered as M1 M3 M3 M4 M4 M2 M2 M1, a device deleted from a group, and one finger moved 8 nm and 12 nm, either side of the one-step limit. For the mirrors they move the diode and output fingers of mirror_nmos to AABB (MA1 and MB1 six pitches of 10.98 um apart, MA2 and MB2 two), the folding sources of mirror_pmos to AABB, and the cascodes of both to AABB. In ratioed_nmos they swap MN1's first finger with the MN2 finger two places to its left, which puts the centres 1.24 um apart (two pitches of 1.98 um over MN1's four fingers plus over MN2's sixteen), and swap a cascode finger of MN3 with its MN4 neighbour. For the cap arrays they draw two 2-unit capacitors as A A B B (two column pitches of 6.68 um apart for 5 um units, held against a hand figure), and move cap_min's one unit of A by 4 nm and by 6 nm either way, either side of the one-step limit. For the rings they delete one side of a ring on Activ, Cont or Metal1 alone, draw one more device 5 um outside a ring that claims to guard it, and declare a PMOS device in a substrate ring.

## Repository

| Path | Content |
|---|---|
| crosstrip/layout | primitive library, with the gate row of the logic (gates.py) and the routing between drawn cells |
| crosstrip/checks | centroid, ring, latch-up, capacitance and saturation checks |
| crosstrip/cells | the schematic and layout generators of the comparator, the bias generator, the logic, the detector and the gate driver |
| crosstrip/analysis | hand analysis: the fit of the kit's MOS models (kitfit.py, make kit), the sizing scripts of the comparator, the bias generator and the gate driver (sizing.py, sizing_bias.py and sizing_gate_driver.py, make design) and the hand equations on the kit file that both use (handmodel.py). The headers of design/*.toml still name the scripts crosstrip.kitfit and crosstrip.sizing, their names before they moved here, because the move keeps those files byte for byte and `[[rebuilt]]` holds the built headers to them |
| crosstrip/sim | simulation helpers: the project's own ngspice runs (spice.py), their two-comparator set-up (bench.py), and the flip-flop timing comparison against the loaded schematic (fftiming.py, make fftiming) |
| crosstrip/threshold.py | the threshold window and delay bound of a converter on a signoff run, and the direct sweep (make threshold) |
| crosstrip/ramp.py | the supply ramp margin, worked out from the ramp bench's run log (the bench's `post`) |
| crosstrip/logicbench.py | writes the logic bench's two circuits and checks the compiled model's port order |
| logic/ | the logic's Verilog model and its Icarus testbench |
| design/ | kit.toml, comparator.toml, bias.toml and gate_driver.toml, written by the scripts and held equal to the build by `[[rebuilt]]` |
| benches/ | ngspice decks of the specification's benches and of the own rows |
| crosstrip/build.py | builds every cell of the detector configuration |
| crosstrip/pictures.py | draws the pictures of the primitives and of the comparator (make pictures) |
| doc/pictures/ | the pictures, written by crosstrip/pictures.py |
| netlists/ | subcircuits written by the generators, held equal to the build by `[[rebuilt]]` |
| signoff/ | detector.toml, gate_driver.toml, the locked limits and the open list |
| tests/ | pytest, with cases/ and faults/ |

The files `signoff/*.limits.toml` are copies of the locked specification, made with `rsync -rl --exclude pending ../shared/lock/ .`. Do not edit them.
