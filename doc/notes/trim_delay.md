# Trim delay

The trim delay turns RDONE from the replica into SAET, and TRIM[2:0] adds a step of delay for each
code. A step must be worth a near-constant number of millivolts of bitline at every corner, so
the delay is made from the same thing that moves the bitline: charge drawn through the cell's
read stack.

A single sense node is precharged while IN is low. When IN rises it discharges through one copy
of the cell's read stack: a copy of N4 gated by IN, as RWL gates N4, over a copy of N2 with its
gate at VDD. Three binary stages of 1, 2 and 4 unit loads hang on the node, each switched in by a
transmission gate under its TRIM bit, 0.2 um wide for each unit it switches. A unit is an NMOS
gate of `unit_w` by `unit_l` (0.36 um by 0.2 um). An inverter with a high trip point detects the
fall and drives OUT. The copies take their sizes from cells/cell7t.sp, so they must be changed
together with the cell.

Code 0 is the discharge of the bare node. Each unit adds a fixed charge drawn at the cell's read
current, which is the charge that a fixed split draws from a drawn bitline at one cell's read
current. The switches of the larger stages take a little of their units' charge late, so their
units are drawn 10% and 15% wider than the single unit.

## Results

All figures come from the schematic, nominal (no mismatch). The trim_steps deck times each code
on its own delay line. A copy of the column in the same deck writes a 0 and reads it through a
wl_driver whose word lines carry the wire and access gates of the other 15 columns, and each
step is converted into millivolts with the slope of the split (BLB less BL) from 25 to 110 mV,
the span of the codes. Runs are build/timing2/ts3_<corner> (signoff sim). Every code was
monotonic at every corner.

| corner | code 0 | code 7 | split slope | one step | code 7 over code 0 |
|---|---|---|---|---|---|
| tt_1p20V_25C | 246 ps | 581 ps | 0.256 mV/ps | 11.7 to 13.2 mV | 85.6 mV |
| ss_1p08V_m40C | 334 ps | 712 ps | 0.198 mV/ps | 10.0 to 12.2 mV | 74.6 mV |
| ff_1p32V_85C | 211 ps | 532 ps | 0.302 mV/ps | 13.1 to 15.1 mV | 96.9 mV |
| sf_1p08V_m40C | 276 ps | 612 ps | 0.235 mV/ps | 10.7 to 12.5 mV | 78.9 mV |
| fs_1p08V_85C | 317 ps | 752 ps | 0.184 mV/ps | 11.0 to 12.1 mV | 79.8 mV |

In the whole macro the steps come out somewhat smaller at the cold corners and larger at the hot
ones, because the split there is taken on the real row's rise (read probes in the replica note).
From code 0 to code 7 the slow split grew by 67 mV at tt_1p20V_25C and 58 mV at ss_1p08V_m40C
with units of 0.18 um (runs build/timing2/v1_*), and by 129 mV at ff_1p32V_85C, 85 mV at
sf_1p08V_m40C and 91 mV at fs_1p08V_85C with this cut's units (runs build/timing2/fin_*). In
the access bench at ss_1p08V_m40C code 1 sensed 7.3 mV more than code 0 on both samples.

With IN low the trim delay alone leaks 11.7 nA at code 0 and 12.2 nA at code 7 at ff_1p32V_85C,
against 30.3 and 30.6 nA for the four-copy cut before it (operating point, hand run,
build/timing2/leak, schematic).

## Retune for the drawn bitlines

On the drawn column's loads the slow split grows at only 0.15 to 0.3 mV/ps near 25 mV, so the
four-copy trim delay, whose code 7 came 83 ps after code 0 at tt_1p20V_25C, was worth about
2 mV of split a step in the macro. The replica path also had to come later (replica note).
Each row below changed the one above it. "xbench" is a hand-built deck (build/timing2/xbench.py)
of the control's RWLR driver, the replica and the trim delay, timed from RWLR. "probe" is the
read probe of the whole macro, from which the split at SAE comes.

| trim delay | RDONE to SAET, code 0 (tt, ss) | code 7 over code 0 (tt, ss) | result | run |
|---|---|---|---|---|
| four copies, units 0.18 um, RWLR and RBL loaded | 155, 210 ps | 72, 110 ps | SAE still early | xbench, x_b1 |
| two copies, units 0.36 um | 206, 277 ps | 224, 280 ps | code 0 about 150 ps early | xbench, x_t2a |
| one copy, units 0.18 um | 307, 433 ps | 335, 405 ps | split 45.7 and 42.1 mV at code 0, about 17 and 16 mV a step | probe, t1a_* |
| switches 0.2 um for each unit instead of 0.4 | 235, 327 ps | 233, 271 ps | 30.5 and 25.0 mV at code 0, 9.5 and 8.3 mV a step | probe, v1_* |
| units 0.3 um | 246, 334 ps | | trim_steps 10.7 to 11.4 mV (tt) and 9.2 to 10.1 mV (ss) a step, step 4 18 and 16 mV | ts_tt, ts_ss |
| units 0.34 um, 4-unit stage 24% wider | | | 11.4 to 14.8 mV (tt), 9.7 to 13.5 mV (ss), step 4 still the largest | ts2_* |
| units 0.36 um, 4-unit stage 15% wider (this cut) | | | table above | ts3_* |

With half-width switches the larger stages hand over their charge faster than before, so the
4-unit stage needs 15% more than four units instead of 45%. A step still shrinks by about a
fifth from tt to ss, because the stack copy with its N2 copy at VDD is limited by N4, while a
fresh 0 in the cell is limited by N2 at its written level (written-0 level section below).

## Results on the 8 fF bitline estimate

These figures were taken before the drawn column's loads, with four stack copies. All come from
the schematic, nominal (no mismatch). The trim_steps deck then timed each code
on its own delay line and converted each step into millivolts with the read slope of a fresh 0
(20 to 80 mV of fall) in a copy of the column in the same deck. Every code was monotonic at every corner.

| corner | code 0 | code 7 | fresh-0 slope | one step | code 7 over code 0 |
|---|---|---|---|---|---|
| tt_1p20V_25C | 105 ps | 177 ps | 2.03 mV/ps | 17.0 to 23.6 mV | 146 mV |
| ss_1p08V_m40C | 169 ps | 281 ps | 0.96 mV/ps | 12.6 to 17.2 mV | 107 mV |
| ff_1p32V_85C | 83 ps | 146 ps | 2.81 mV/ps | 22.0 to 27.4 mV | 177 mV |
| sf_1p08V_m40C | 133 ps | 224 ps | 1.24 mV/ps | 14.4 to 17.2 mV | 113 mV |
| fs_1p08V_85C | 132 ps | 218 ps | 1.62 mV/ps | 12.8 to 23.3 mV | 139 mV |

In the whole macro a step is worth less at tt and more at ss than the deck says, because the
split at SAE is taken while the word line is still rising at tt and well after it at ss. A
hand-built read probe of the whole macro (the access bench's stimulus, reads of 0x0000 and
0xFFFF from word 15 at codes 0 and 7, nominal, schematic) gave 60 to 63 mV from code 0 to code 7
at tt_1p20V_25C (about 9 mV a step) and 145 to 159 mV at ss_1p08V_m40C (about 22 mV a step).

At ff_1p32V_85C the trim delay alone leaks 25.1 nA with IN low (hand run, 2 us transient,
schematic), against 10.6 nA for the first landing's trim delay in the same deck. The
block_leakage deck (signoff sim at ff_1p32V_85C, schematic) gives 23.2 nA for it in the macro's
standby state, against 9 nA for the first landing in the control leakage note.

## Sizings tried

Every row is a hand run of the trim_steps deck on the schematic, nominal. The first four rows
used a stand-in cell (N4 0.2/0.13, N2 0.15/0.35) before the cell of this cut existed. Leakage is
the trim delay alone at ff_1p32V_85C with IN low.

| node | stacks | unit load | code 0 at ss | step at ss | step at tt | leakage |
|---|---|---|---|---|---|---|
| two per stage, three stages | 1 | 0.15 x 0.2 um gate | 890 ps | 19 to 20 mV | | |
| one, a switch per unit | 4 | 0.3 x 0.24 um gate | 177 ps | 5 to 10 mV | | |
| one, a switch per stage | 4 | 0.3 x 0.32 um gate | 217 ps | 10 to 18 mV | 13 to 29 mV | |
| one, larger stages 8% and 30% wider | 4 | 0.18 x 0.3 um gate | 217 ps | 11 to 14 mV | 15 to 23 mV | |
| one, this cell | 8 | 0.48 x 0.3 um gate | | | | 43.6 nA |
| one, footer of 3 um under the stacks | 8 | 0.48 x 0.3 um gate | 409 ps | 49 to 91 mV | | 10.8 nA |
| one, footer of 2 um under the stacks | 4 | 0.24 x 0.3 um gate | 506 ps | 61 to 98 mV | | 8.8 nA |
| one, this cut | 4 | 0.18 x 0.3 um gate | 169 ps | 13 to 17 mV | 17 to 24 mV | 25.1 nA |

## Three cascaded stages were too slow at code 0

The first landing had three inverter stages, each with a bypassed and a loaded path and a
transmission-gate mux, and code 0 took 573 ps at ss_1p08V_m40C. Giving each stage a bypass
node and a delayed node that both discharge through a read stack copy, so that only the unit
loads differed, made the steps track the cell (20 mV a step at ss_1p08V_m40C, monotonic) but
took code 0 to 890 ps (trim_steps, hand run, schematic, with a stand-in cell of N4 0.2/0.13 and
N2 0.15/0.35). At ss cold a discharge and its inverter cost about 250 ps a stage, and the replica
path cannot hide that much. One sense node with switched loads pays for one discharge only:
code 0 took 177 ps with four stacks (same deck and stand-in cell).

## Larger stages lost part of their units

With one switch of 0.4 um for each stage, the 4-unit stage was worth about 2.5 units at
ss_1p08V_m40C and code 4 came out faster than code 3 (trim_steps, hand run, schematic). The
node falls in about 50 ps, and a shared switch delays the charge of four units by a similar
time, so the detector trips before the loads have given up their charge. Each switch is now as
wide as its stage has units (0.4, 0.8 and 1.6 um). The remaining loss is taken up by the wider
units of the larger stages.

## Leakage of the stack copies

Each stack copy leaks about 4.3 nA at ff_1p32V_85C in standby (the long N4 copy sees all of VDD
while the N2 copy is on), so eight copies took the block from 10.6 nA (first landing) to 43.6 nA
(hand run of the trim delay alone, IN low, 2 us transient, schematic). A footer NMOS under the
stacks, gated by IN, cut that to 8.8 to 10.8 nA, but the N2 copies' channels then formed only
when IN rose, and their gate charge pulled the high-impedance written-0 level down: code 0 took
406 to 506 ps at ss_1p08V_m40C and a step was worth 49 to 98 mV (trim_steps, hand run). The
footer was dropped, and the node now has four stack copies, which leak 25.1 nA in the same run.
That is still 14.5 nA above the first landing and is an open item. With one copy the operating point gave 11.7 nA, against 30.3 nA for four copies (results above), and with the two copies of this cut, which came with the faster RWL pull-up of the row driver (read path note), it gives 18.9 nA.

## The written-0 level is a settled level

In the cell a fresh 0 has Q2 where the 4 ns write left it, 60 to 85 mV below the level that an
N5 copy settles at with only gate leakage as its load (trim_steps at tt_1p20V_25C and
ss_1p08V_m40C, Q2 0.94 and 0.72 V against 1.02 and 0.80 V). The trim stacks therefore draw more
current than a fresh cell, more so at cold where the overdrive is small. With the level forced to
the fresh value in a diagnostic run (voltage source in place of the N5 copy, not a design), code 7
was worth 212 mV at tt_1p20V_25C and 209 mV at ss_1p08V_m40C, so the stack copy tracks once its
gate level is right. Loads of two stacked diode-connected NMOS or a wide off NMOS under the N5
copy either missed the fresh level by 40 to 230 mV across the corners or drew tens of nA at
ff_1p32V_85C, so none was kept. A level that is refreshed in each access, as a write refreshes Q2,
is still open.

## After the change of N4

The figures above were taken with N4 at 0.15/0.35. N4 and the trim delay's copies of it are now 0.15/0.7, so that the read of a fresh 0 stays the slower read at cold (cell-sizing note), which lowers the read current at ss_1p08V_m40C from about 17.0 to 13.5 uA. These figures were not taken again with it.

## The written-0 level crept after power-up

Until this cut the N2 copies took their gate from a copy of N5 with gate and drain at VDD. That
node has only gate leakage as its load, so it follows VDD minus Vtn by subthreshold current
alone. At ss_1p08V_m40C it sat at 0.646 V 100 ns after a 10 ns supply ramp, 0.691 V at 1 us,
0.740 V at 10 us and 0.775 V at 100 us, against 0.778 V at the operating point (hand run of the
trim delay alone, schematic). Every whole-macro bench reads within a few hundred ns of its ramp,
while the trim_steps deck starts from the operating point, so the same circuit gave code 0 in
292 ps in the macro and in 227 ps in the deck at ss, and 210 ps against 144 ps from code 0 to
code 7. A part would likewise change its sense timing for the first 100 us after power-up. The
N2 copies now take VDD on their gates, which settles at once. The replica cells' Q2 creeps the
same way (their RWLR to RDONE delay was 233 ps after the ramp and 209 ps from the operating
point at ss), and is not changed.

## Unit loads with the N2 copies at VDD

With the N2 copies at VDD the stacks draw more current at cold, so a step fell to about 10 mV
at ss, and the units were kept at 0.18 um wide but shortened from 0.3 to 0.2 um to bring the
other corners closer to 12 mV. The table gives the trim_steps deck (signoff sim at each corner,
schematic, nominal).

| corner | code 0 | code 7 | fresh-0 slope | one step | code 7 over code 0 |
|---|---|---|---|---|---|
| tt_1p20V_25C | 143 ps | 231 ps | 1.33 mV/ps | 14.0 to 18.5 mV | 118 mV |
| ss_1p08V_m40C | 191 ps | 295 ps | 0.73 mV/ps | 7.9 to 12.2 mV | 76 mV |
| ff_1p32V_85C | 122 ps | 205 ps | 1.72 mV/ps | 18.6 to 21.6 mV | 143 mV |
| sf_1p08V_m40C | 158 ps | 249 ps | 0.91 mV/ps | 10.7 to 12.7 mV | 83 mV |
| fs_1p08V_85C | 186 ps | 299 ps | 2.02 mV/ps | 24.4 to 36.5 mV | 228 mV |

Every code is monotonic at every corner, and step 4 is the smallest everywhere, so the 4-unit
stage still gives up part of its charge late. The steps no longer track the cell: they take
1.25 times longer at ss than at ff, while the fresh-0 read slows 2.4 times, because a fresh 0
is limited by N2 at its low written level and the copies are now limited by N4. The fs slope of
the column copy in this deck rose from 1.07 to 2.02 mV/ps between two runs of the same trim
delay, while the column's cells were being changed, and has not been checked. A level for the
N2 copies that tracks the written 0 and settles within the first access is still open, and
R16 of the design review is not met at ff and fs until it is found.

Before this cut the same deck, with the N5 copy and units of 0.3 um, gave one step of 19.3 to
22.9 mV at tt, 14.5 to 16.9 mV at ss, 23.5 to 28.4 mV at ff, 15.1 to 18.0 mV at sf and 17.9 to
22.7 mV at fs (signoff sim, schematic).
