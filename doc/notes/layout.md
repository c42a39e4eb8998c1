# Column layout

The column is drawn by layout/column.py, a klayout.db script run in `klayout -zz`. Every transistor is a kit PCell (SG13_dev nmos and pmos), and the script adds the wires, contacts, vias, wells and ties as plain boxes. `make layout` writes build/gds/column.gds and build/gds/cell7t.gds and then runs the own rule checks, and `make layout-picture` renders doc/column.png.

![column](../column.png)

## Bit cell

The cell is 5.10 um wide and 2.16 um tall. Its NMOS form two chains of shared diffusion that run the height of the cell: BL, N4, Q, N2 and VSSA on the left, and VSSA, N1, QB, N5, Q2, N3 and BLB on the right. The left chain runs top to bottom the other way round, so that Q and Q2 pass between the chains without crossing. P2 sits in a well on the left and shares its poly gate with N2, and P1 sits in a well on the right and shares its gate with N1.

Cells are mirrored in pairs. Neighbours share the contacts at each edge: BL and VSSA on one edge, BLB and VSSA on the other, and the VDD source of P1. The word lines run on Metal3 and the column lines on Metal2.

| layer | runs | nets, left to right or bottom to top |
|---|---|---|
| Metal2 | vertical, whole height | VSS, VSSA, BL, BLB, VSSA, VDD |
| Metal3 | horizontal, one set a cell | VDDW, RWL, FB, WL |

BL and BLB have a VSSA rail on their outer side and each other on the inner side, so both see the same neighbours. They are spread as far apart as the VSSA rails allow (0.33 um), which brought their coupling from 10.2 fF to 6.2 fF.

The cell has no ties of its own. A tie row at each end of the array holds the substrate tie and the ties of both wells, and joins the two VSSA rails on Metal3. No N+ area is then more than 18 um from a substrate tie. build/gds/cell7t.gds holds one cell over a tie row, which is what the cell7t check in signoff/column.toml reads.

## Periphery

The periphery sits under word 0, in the order of the schematic: precharge, the two write stacks, the sense amplifier, its set-reset latch and the Q driver. The precharge and write devices are stacked on the bitline axis. The write stack on BLB and its dummy on BL are mirror images about that axis, so both bitlines see the same drain load.

The sense amplifier is drawn once for its BL side and mirrored about the bitline axis for its BLB side, and so is each stage of the latch. The input pair shares its tail diffusion on the axis, with the bitlines landing on its gates from above. The cross-coupling of OUTT and OUTC and of Q and QB runs on Metal3 at two heights, and the bitline vias onto the input gates sit at two heights (see the last section). Apart from those, both halves are one drawing. The tail stack sits on the axis below the input pair.

| port | layer | place |
|---|---|---|
| WL0 to WL15, RWL0 to RWL15, FB0 to FB15, VDDW0 to VDDW15 | Metal3 | left edge, at each cell's track |
| PCHB, WEN, DATA, SAE | Metal3 | left edge |
| Q, VDD, VSS | Metal2 | bottom edge |
| VSSA | Metal2 | left VSSA rail in the lower tie row |

## Size

| item | size |
|---|---|
| bit cell | 5.10 x 2.16 um (11.0 um2) |
| array with both tie rows | 5.10 x 37.36 um |
| periphery | 5.10 x 27.6 um |
| column | 5.10 x 64.96 um (331.3 um2) |

## Checks

signoff/column.toml judges the drawn column: the kit's KLayout deck for DRC (main and extra rules), Magic and netgen for LVS, and capacitance-only extraction. LVS compares the layout with build/lvs/column.sp, which layout/lvs_schematic.py writes from cells/column.sp without the eight wire-estimate capacitors on BL and BLB, because the layout draws those as wires and signoff refuses ideal elements. `make layout` writes the GDS, runs the own rule checks and writes that schematic.

The kit deck does not check two rules here. layout/rules.py checks them, with the values of the kit's layout rules: LU.b (section 7.2, Latch-up), where every part of an N+ area outside a well must lie within 20 um of a substrate tie, and the spacing beside wide lines (section 5.16, M1.e and M1.f; section 5.17, Mn.e and Mn.f; section 5.25, TM2.bR). tests/test_layout_rules.py holds a known-bad and a known-good shape for each.

The planted layout fault (tests/faults/rwl_via_on_fb_track.patch) puts the via that lifts RWL onto Metal3 on the FB track, which the RWL strap also reaches, so RWL and FB short in every cell; LVS must fail.

## The column's own row

signoff/column.toml holds one row on the drawn column alone, column_read_write. The column bench
(benches/column.sp) writes a 1 into word 15 and a 0 into word 0 of the extracted column, each cell
starting from the opposite value, and reads both back with the column's own precharge, write
driver and sense amplifier, at every corner (about 30 s of processor time a run). The three
patterns on the drawn column are judged in the macro's configuration, whose whole-macro benches
simulate the extracted column in all 16 places.

An earlier cut held a row column_patterns here, which ran the extracted column with the macro's
own periphery through the three patterns, with the other 15 columns as capacitors on the shared
lines. It cost about 127 core-minutes of a CI run and judged less than the macro's own pattern
benches, so it was removed.

## Bitline capacitance

`signoff extract` gives the wiring capacitance only, and build/extracted/column.spice carries it (run against build/signoff/column_nocap).

| net | extracted total | to VSSA | to the other bitline | to VSS and VDD | estimate in cells/column.sp |
|---|---|---|---|---|---|
| BL | 18.9 fF | 8.8 fF | 6.2 fF | 1.3 fF | 8 fF to VSS |
| BLB | 18.9 fF | 8.7 fF | 6.2 fF | 1.0 fF | 8 fF to VSS |

Each bitline carries more than twice the estimate, and a third of it couples to the other bitline. That coupling pulls the floating bitline down with the one that a cell discharges, so it costs split twice. In the column bench at tt_1p20V_25C the split 0.1 ns after the word line fell from 106 and 97 mV on the schematic (signoff sim, build/layout/sim_schematic) to 61 and 44 mV with the extracted column (hand run of the same deck, build/layout/sim_extracted), and SAE to Q rose from 0.65 and 0.67 ns to 0.81 and 0.86 ns. Both reads were still right. Those are single runs at one corner, so the sense timing and the replica need the extracted column at every corner before they are trusted.

## Magic merges vias at minimum space

The write stack's vias on BL and BLB first sat at the same height, 0.22 um apart, which is the minimum Via1 space. The KLayout deck passed them, but Magic's GDS reader grows and shrinks Via1 to merge via arrays, and joined the two into one contact, so LVS saw BL and BLB shorted. Vias of different nets are now kept more than 0.22 um apart in at least one direction.

## Sense timing on the extracted column

A first trial with the layout key in the configuration showed that the replica fired too early on
the drawn loads. In the access bench at tt_1p20V_25C (2 samples), no code from 0 to 6 read right on
one sample, and the split at SAE was -2 to +2 mV at every code. SAE rose before either bitline had
moved, because the extracted row wires add 2.6 fF a column to each RWL, about 41 fF over the
array, and the row driver's long pull-up (0.8/0.35 um) brought RWL up late, while the replica's
word line carried no such wire.

The column schematic now carries the extracted wire loads as Cw capacitors (18.9 fF on each
bitline, split as the extraction splits it, and each row line and column bus at its per-column
value), and the top level adds no row-wire estimate of its own. The replica and trim delay were
retuned on those loads and the row driver's RWL pull-up widened (replica and read path notes),
and the configuration now names the drawn column, so every whole-macro bench simulates it
extracted. The inverse bench names the cell nodes of its initial conditions as the extracted
netlist has them (xcell0_q), because signoff maps schematic names onto the extracted nets only
one level below the deck, and ngspice stops on an initial condition of an unknown node.
