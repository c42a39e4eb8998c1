# Standby leakage by block

The block_leakage bench runs the whole macro with every block on a supply of its own: power-up
ramp, a write and a read of word 5, then the clock stopped low with EN low. The cells hold a
checkerboard. Each figure below is the supply current averaged from 990 us to 1 ms, and the
averages from 90 to 100 us print the same to seven digits. A zero-volt meter in each row's VDDW
splits the row drivers' supply into the drivers' own current and the current that enters the
cells through P2. The bench also checks the checkerboard of words 5 and 8 at the end of the
standby. The row wires, the column buses and the bitlines carry 16 times the per-column wire
loads of the drawn column, which the generator reads from the Cw lines of the column netlist, so
each bitline couples 8.8 fF to VSSA. You regenerate the bench, and the array_bias bench, with
`python3 scripts/gen_block_benches.py`.

The table is run bl5_ff (build/leak2/bl5_ff), ff_1p32V_85C, nominal, schematic, with the cells of
the work tree at the time of the run, including the replica and trim delay as their owners left
them. Run bl4_ff has the same cells of this block with the trim delay that the leakage bench below
ran with (11.0 nA), and gave 355.4 nA. The column before is run bl0_ff (build/leak2/bl0_ff),
which has the cells of attempt 5 and the new wire loads, and gives the same figures as the old
run build/leakage/bl4_ff.

| block | before (nA) | now (nA) | budget (nA) |
|---|---|---|---|
| cells, own VDD (256 cells) | 28.3 | 26.8 | |
| cells, through VDDW from the row drivers | 77.4 | 68.5 | |
| cells, all paths | 105.7 (0.41 a cell) | 95.3 (0.37 a cell) | 192 (0.75 a cell) |
| control | 87.5 | 76.1 | |
| row_decoder | 15.6 | 15.6 | |
| 16 wl_driver, own | 59.2 | 54.5 | |
| trim_delay | 30.4 | 11.7 | |
| replica (16 cells, precharge and detector) | 9.7 | 9.4 | |
| 16 sense amplifiers and Q drivers | 68.5 | 68.5 | |
| 16 precharge and write drivers | 20.3 | 20.3 | |
| array_bias (clamp gate current) | 4.8 | 4.7 | |
| periphery, replica included | 295.9 | 260.9 | 120 |
| whole macro | 401.6 (1.57 nA a bit) | 356.2 (1.39 nA a bit) | 384 (1.5 nA a bit) |

VSSA settled at 553 mV, against 522 mV before. The cells' figure leaves out the current that
enters them through FB and the bitlines, which was 2.1 nA in the last run that metered it
(attempt 2). The trim delay's figure is its owner's change, not part of the attempts below.

## The leakage bench

The leakage bench of that cut wrote every word to 0 and then to 1 and held each for 50 us with
the clock stopped, with A and D left at the last write's values (its present form is in Address
and data pins parked away from the registers, below). Run lk2_ff (build/leak2/lk2_ff, ff_1p32V_85C, schematic, this cut)
met the row at 1.45 nA a bit. The run before the changes, lk0_base_ff (build/leak2/lk0_base_ff),
has the cells of attempt 6 with the same trim delay and column.

| state | before, nA a bit | now, nA a bit | now, macro (nA) | VSSA now (mV) | drift the bench prints |
|---|---|---|---|---|---|
| every bit 0 | 1.61 | 1.45 | 370.0 | 525 | 10.1 % |
| every bit 1 | 1.44 | 1.37 | 351.5 | 585 | 0.5 % |

The bench still calls the first standby unsettled, but most of that drift is not in the macro.
The bench takes the late sample of the first standby at 50179 ns, which is 4 ns after the inputs
of the next write (EN, WE, A and D) change at 50175 ns. The clock is still low then, so the
macro is in standby, but with every data register's master now holding a 1 against a slave that
holds a 0, and with EN high. A hand copy of run lk2_ff with more samples (build/leak2/lkd2, same
cells) gave:

| time (us) | state | macro (nA) | nA a bit | VSSA (mV) | clamp gate (V) | Q2 of a stored 0 (V) |
|---|---|---|---|---|---|---|
| 5.18 | every bit 0 | 332.6 | 1.30 | 382 | 0.740 | 1.274 |
| 10 | every bit 0 | 341.7 | 1.33 | 444 | 0.785 | 1.263 |
| 20 | every bit 0 | 346.5 | 1.35 | 497 | 0.795 | 1.259 |
| 30 | every bit 0 | 347.5 | 1.36 | 515 | 0.795 | 1.258 |
| 40 | every bit 0 | 347.9 | 1.36 | 522 | 0.795 | 1.257 |
| 50.174 | every bit 0, the last instant before the inputs move | 348.0 | 1.36 | 525 | 0.795 | 1.257 |
| 50.179 | every bit 0, inputs of the next write applied | 370.0 | 1.45 | 525 | 0.795 | 1.257 |
| 75 | every bit 1 | 351.6 | 1.37 | 583 | 0.797 | |
| 100.339 | every bit 1 | 351.5 | 1.37 | 585 | 0.797 | |

The standby with every bit 0 moves by 0.04 % from 40 to 50.174 us, so it has settled at 1.36 nA
a bit, and the standby with every bit 1 at 1.37 nA a bit. The step of 22 nA at 50179 ns is the
new input state, not drift: the 16 data registers then hold D high against the stored 0, and EN
and WE are high. In the first 30 us after the power-up VSSA climbs from 382 to 515 mV while the
clamp's gate charges through its two diodes, and Q2 of every stored 0 falls by about 17 mV, which
opens P2 a little more. The two effects pull the current in opposite directions, and it rises by
4.4 % from 5 to 50 us. VSSA is still rising at 50 us, by 3 mV over the last 10 us, but the current
no longer follows it.

## Settling the bench

The leakage bench now takes the late sample of each standby 1 ns before the next access's inputs
move (50174 ns for the first standby), and the early sample half way through the standby (25 us),
so that its drift compares the two halves of one settled state. On the cells of this cut it gives
1.40 nA a bit with every bit 0 and 1.42 with every bit 1, both with a drift below 0.2 %
(signoff sim, run build/int/leak, and the CI run of e7ccf4c).

## Where the current goes

A cell draws most of its current from VDDW. A stored 1 leaks through N2, whose long channel has
a low threshold, and a stored 0 leaks through P2, whose gate Q2 sits about 60 mV below VDDW at
ff hot. The P2 path still follows VSSA. Raising VSSA from 522 to 553 mV with the narrower
footer cut the cells' VDDW current from 77.4 to 68.5 nA (runs build/leak2/bl1_ff and bl2_ff),
more than the N2 path gave.

At ff hot the clamp and the footer's own leakage carry VSSA's current together, and the clamp
takes the larger part once the footer is 12 um wide. VSSA then rises only slowly as the footer's
leakage falls (attempt 9). The levels at every corner are in Array bias, Results.

The periphery is still about twice its budget. The largest items that remain are listed below,
from a dump of every device's terminal currents at the end of a hand run of the bench with `show
all` (build/leak2/p4, this cut, ff_1p32V_85C, schematic).

| item | block | current (nA) |
|---|---|---|
| 16 row drivers, of which the WL and RWL output stages take 21 (XWLP 10.2, XRWLP 6.1, gate current of XWLN and XRWLN 5.0) and the WL gate stack 6.7 | wl_driver | 54 |
| gates and drivers: pulse and replica word line drivers 9.7, precharge path 8.1, SAE buffers 7.9, footer enable 3.9, the rest about 14 | control | 43 |
| 16 sense amplifiers: latch pull-down stacks 11.3, NAND pull-ups 8.9, SET buffer pull-ups 8.2, tail 5.0 | sense_amp | 42 |
| 16 Q drivers: XQP 9.4, XQN 7.9, XQIP 4.9, XQIN 3.6 | column | 26 |
| 22 registers: 16 data registers 16.2, the other six 8.8 | control | 25 |
| write driver and its dummy on BL, two stacked 1.2 um NMOS a side | write_driver | 15.6 |
| row decoder | row_decoder | 15 |
| write timer | control | 6.4 |

## Attempts on the leakage row

| attempt | what changed | run | figure |
|---|---|---|---|
| 1 | first landing: large cell on plain VSS, sized for the write of 0 at cold | leakage bench, ff_1p32V_85C, schematic | 22.5 nA a bit |
| 2 | minimum-width cell with VDDW assist, VSSA clamped between accesses, replica on VSSA, DATA low between writes | block_leakage bench, ff_1p32V_85C, schematic, nominal | 2.34 nA a bit (598.7 nA), and 2.49 from the leakage bench in CI |
| 3 | header of every unselected row's VDDW off in standby, so that VDDW drops to where P2 stops conducting | hand run of block_leakage (build/leakage/v_wl_a), ff_1p32V_85C | 623.7 nA against 605.1 for the same cells without it, so it was dropped (see below) |
| 4 | clamp gate through two PMOS diodes, footer 16 um wide, sense tail and SET buffers stacked, edge-pulse delay NMOS stacked | block_leakage bench, build/leakage/bl1_ff | 404.4 nA (1.58 nA a bit), VSSA 522 mV |
| 5 | as 4, with the ACC pull-up 1.2/0.18 and XWLP 1.6/0.35, and the SET buffers' pull-ups narrowed to keep the stacked pull-downs fast | block_leakage bench, build/leakage/bl4_ff | 401.6 nA (1.57 nA a bit), and 1.67 nA a bit from the leakage bench, build/leakage/lk3_ff |
| 6 | as 5, with the drawn column's wire loads in the block benches | build/leak2/bl0_ff | 401.6 nA |
| 7 | assist switch of every row driver as two 0.5/0.13 in series, data register slave PMOS 0.3/0.4 and slave keeper stacked, write driver as three 1.5/0.13 in series | build/leak2/bl1_ff | 383.5 nA, of which the write driver gave 4.2 nA |
| 8 | as 7, with the footer 12 um wide and the Q driver's pull-down as two 0.8/0.13 in series | build/leak2/bl2_ff | 371.8 nA, VSSA 553 mV, of which the Q driver gave 1.7 nA |
| 9 | as 8, with the footer as two 24 um devices in series | build/leak2/bl3_ff | 368.0 nA, VSSA 562 mV, wake 0.354 ns; dropped, because it puts four times the gate on ACT for 3.8 nA |
| 10 | 8 without the write driver and Q driver stacks, with the data register's slave NMOS stacked and its master pull-up 0.3/0.5, and the trim delay as its owner left it | build/leak2/bl4_ff, leakage bench build/leak2/lk2_ff | 355.4 nA (1.39 nA a bit); the leakage bench gave 1.45 nA a bit as it samples, and 1.36 and 1.37 nA a bit for the settled standbys (build/leak2/lkd2) |
| 11 | stacked slave gates in the address and data registers, footer 10 um, with A and D parked in the bench | leakage bench, run leak_final | 1.469 nA a bit, the largest of the four states (Address and data pins parked away from the registers) |

Run build/leakage/lk2_ff of the leakage bench, on attempt 5 with longer PMOS in the sense latch
and Q driver, gave 1.65 nA a bit. Those PMOS added about 0.17 ns from sense enable to Q at ss
cold for 8.6 nA and were put back.

The write driver of attempt 7 and the Q driver stack of attempt 8 are left out of this cut,
because both sit in the drawn column, whose layout draws the write driver as two 1.2 um devices
a side and the Q driver as single devices, so the column's LVS would fail until the layout
follows. The write driver's three-device stack is the larger of the two. It was not run through a
write at ss cold, and three 1.5 um devices in series pull a little less than two of 1.2 um.

## Checks of this cut

Every run below is nominal and schematic, with the cells of the work tree at the run, and its
folder is under build/leak2. The sense amplifier is unchanged, so sa_offset was not run again.

| bench | corner | run | result |
|---|---|---|---|
| array_bias | all five | ab3 | data kept in row 8 at every corner, wake 0.055 to 0.338 ns (Array bias, Results) |
| write_timing | ss_1p08V_m40C, sf_1p08V_m40C | wt3 | write pulse 4.95 and 4.17 ns, VDDW drop 0.594 and 0.540 V, write order held |
| inverse | ss_1p08V_m40C | inv_ss | 0 wrong bits, VSSA 1.37 mV as the word line reached half VDD |
| inverse | ff_1p32V_85C | inv_ff | 0 wrong bits, VSSA 5.82 mV as the word line reached half VDD |
| checkerboard, with the retention read-back | ff_1p32V_85C | cb_ff | 0 wrong bits, VSSA 552 mV at the end of the standby and 8.21 mV as the word line reached half VDD |
| checkerboard, with the retention read-back | fs_1p08V_85C | cb_fs | 0 wrong bits, VSSA 376 mV at the end of the standby and 3.19 mV as the word line reached half VDD |
| block_leakage | ff_1p32V_85C | bl5_ff | words 5 and 8 kept the checkerboard through the 1 ms standby |

With the 16 um footer and the old bitline loads, the inverse bench gave 0.98 mV at the word line
at ss_1p08V_m40C and 3.37 mV at ff_1p32V_85C (build/leakage/inv5_ss and inv4_ff), and the
checkerboard in CI 1.02 to 5.93 mV over the five corners.

## Address and data pins parked away from the registers

With the clock stopped low every register's master follows its pin, while the slave holds the
value of the last edge. Where the two differ, the closed slave transmission gate holds all of VDD,
and its off current runs from the master inverter through the gate into the slave keeper. The
leakage bench held A and D at the last access's values through each standby, so it never saw a
bus parked elsewhere, and the row was met with under 2 % in hand in the one state it measured.

The bench now writes every word, reads word 15 so that Q holds the stored value, and stops the
clock with EN and WE low. A and D first keep the levels of that read for 50 us, and then move to
word 0 and the complement of the stored data for 20 us, so that every address and data register
holds the other value from its pin. The figure is the largest of the four settled states. On the
circuit before the fix it failed (signoff sim, ff_1p32V_85C, extracted column, run leak_before2):

| state | macro (nA) | nA a bit | VSSA (mV) |
|---|---|---|---|
| every word 0, pins held | 371.8 | 1.452 | 520 |
| every word 0, A 0, D FFFF | 383.3 | 1.497 | 522 |
| every word 1, pins held | 378.3 | 1.478 | 584 |
| every word 1, A 0, D 0000 | 385.9 | 1.507 | 584 |

A hand deck of one register alone at ff_1p32V_85C (supply current 300 ns after the slave was set
by an initial condition, schematic, nominal, runs reg/sweep and reg/sweep2) gave the cost of a pin
that differs from the held value:

| register | slave gate | pin equal to the held value (nA) | pin different (nA) | CK to S at ss_1p08V_m40C, fall and rise |
|---|---|---|---|---|
| address | NMOS 0.2/0.13, PMOS 0.2/0.13 | 1.66 | 2.86 to 3.29 | 82, 155 ps |
| address | two NMOS 0.15/0.13 in series, PMOS 0.15/0.25 (this cut) | 1.66 to 1.69 | 1.91 to 2.33 | 118, 200 ps |
| address | two NMOS 0.3/0.13 in series, PMOS 0.4/0.25 | 1.66 to 1.73 | 1.97 to 2.35 | 119, 170 ps |
| data | two NMOS 0.2/0.13 in series, PMOS 0.3/0.4 | 1.20 to 1.38 | 1.53 to 1.58 | 123, 199 ps |
| data | the same with two PMOS 0.3/0.4 in series (this cut) | 1.21 to 1.43 | 1.48 to 1.49 | 122, 320 ps |

The slave gates of the four address registers and the PMOS of the 16 data registers' slave gates
are now stacked. The wider address gate of the third row was tried first: its gates load the
local clock, which starts every access, and in a read after a write (probe of the energy deck at
tt_1p20V_25C, run probe_new1) it moved the access latch 39 ps later and RDP 94 ps later, together
with the replica change of that run. The minimum devices of this cut keep the clock's load within
about 5 %. The enable and write-enable registers keep their slave gates, because their outputs set
the read qualifier RD, which came 175 ps later in a read after a write with the narrow gate (run
probe_new2).

To keep the parked states clear of the limit, the footer was also narrowed from 12 to 10 um, which
lets VSSA settle higher at ff hot (wake in the array bias note).

With the slave gates of this cut, the 10 um footer and the replica changes of the same cut, the
four states are (signoff sim, ff_1p32V_85C, extracted column, run leak_final):

| state | macro (nA) | nA a bit | VSSA (mV) |
|---|---|---|---|
| every word 0, pins held | 367.8 | 1.437 | 532 |
| every word 0, A 0, D FFFF | 374.1 | 1.461 | 534 |
| every word 1, pins held | 373.9 | 1.461 | 604 |
| every word 1, A 0, D 0000 | 376.2 | 1.469 | 604 |

A parked bus now costs 2.3 to 6.3 nA over the held pins, against 7.6 to 11.5 nA before.

## What is left

Sizing has taken most of what the blocks with free timing offer. Most of what remains is in the
read path or in the drawn column, and each of the changes below needs its owner:

- Deselect every row in standby. The row whose select is still high from the last access draws
  about 10 nA in its driver, against 3 nA for the others, and its decode path leaks more too.
  Gating the row gates with ACC would end that, but row_decoder has no ACC port, and the top
  level places the decoder.
- Put a shared PMOS header, off while ACT is low, over the sources of XWLP and XRWLP. The two
  output PMOS take about 1.0 nA of every row (16 nA in all), but they are the read path's output
  stages, and the replica copies the RWL stage, so the header belongs to the read path's owner.
- Let the drawn column follow the write driver of attempt 7 (4.2 nA) and the Q driver stack of
  attempt 8 (1.7 nA).
- The 16 sense amplifiers and Q drivers are now the largest periphery block (68.5 nA), the Q
  drivers about 26 nA of it. Every off device there is on the path from sense enable to Q.

## Stopped states that hold EN high were called unmeasured, but fail

The leakage bench stops the clock low with EN low, so its figure holds for that state only. The
datasheet and the pending list called the state with EN high "not covered" and "not built", which
reads as unmeasured. The circuit fails the leakage row there: the enable register's master holds a
1, transparent while the clock is stopped low with EN high, or closed on an edge at which EN was
high while the clock stays high, and its ENM keeps the footer's latch from resetting (XFSRN4 and
XFSRP4 in control), so ACT and the footer stay on for as long as the master holds that 1.

Cause: the documents took "the bench does not run this state" for "the state is not known". The
hold path through ENM is drawn in the control block and was known to keep ACT high.

Fix, in the documents: the datasheet's leakage paragraph and the pending row standby_en_high now
say that those states fail. The circuit fix and the bench's stopped states are still to be built
under that row.

## A leakage run that stopped on its time step

Run lk1_ff (build/leak2/lk1_ff), with the cells of attempt 7, the 12 um footer and the Q driver of
attempt 5, stopped at 50.3 us on 'timestep too small' at node xbufen.net1, an input buffer of the
bench, during the writes of the second pattern. The same bench with this cut (lk2_ff) and with the
cells before the changes (lk0_base_ff) ran through. The cause was not found. The three-device
write driver is the only device change between lk1_ff and lk2_ff in the column, and it was left
out for the layout's sake, so you should run the leakage bench at ff_1p32V_85C once more if you
take it up.

## Lowering VDDW in standby raised the leakage

Attempt 3 turned off the VDDW header of every unselected row in standby, with a second PMOS in
series whose gate is SEL_B, so that VDDW could fall toward the PMOS diode's level and stop the P2
path of a stored 0. VDDW of an idle row settled 90 mV below VDD at ff hot, and the P2 current
of a stored 0 fell from 0.50 to 0.025 nA. A stored 1, however, keeps Q at VDDW, so P1 then sees
90 mV of gate drive, and its current rose from 0.12 to 1.0 nA. The cells' own supply went from
39.5 to 141 nA and the whole macro from 605 to 624 nA. The saving is at most 0.5 nA for each
stored 0, while the P1 current of a stored 1 grows about eightfold for every 90 mV. A fit of the
two currents puts the best level about 30 mV below VDD, where the whole array would gain about
25 nA, which is too little for a level that nothing sets. The row driver keeps its header on in
standby.
