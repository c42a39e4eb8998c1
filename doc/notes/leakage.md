# Standby leakage by block

The block_leakage bench runs the whole macro with every block on a supply of its own: power-up
ramp, a write and a read of word 5, then the clock stopped low with EN low. The cells hold a
checkerboard. Each figure below is the supply current averaged from 990 us to 1 ms, and every
block's average from 90 to 100 us agrees with it to within 0.01 %. A zero-volt meter in each
row's VDDW splits the row drivers' supply into the drivers' own current and the current that
enters the cells through P2. The bench also checks the checkerboard of words 5 and 8 at the end
of the standby. You regenerate it, and the array_bias bench, with `python3 scripts/gen_block_benches.py`.

The table is run bl4_ff (build/leakage/bl4_ff), ff_1p32V_85C, nominal, schematic, with the cells of
the work tree at the time of the run, including the replica and trim delay as their owners left
them.

| block | supply current (nA) | budget (nA) |
|---|---|---|
| cells, own VDD (256 cells) | 28.3 | |
| cells, through VDDW from the row drivers | 77.4 | |
| cells, all paths | 105.7 (0.41 a cell) | 192 (0.75 a cell) |
| control | 87.5 | |
| row_decoder | 15.6 | |
| 16 wl_driver, own | 59.2 | |
| trim_delay | 30.4 | |
| replica (16 cells, precharge and detector) | 9.7 | |
| 16 sense amplifiers and Q drivers | 68.5 | |
| 16 precharge and write drivers | 20.3 | |
| array_bias (clamp gate current) | 4.8 | |
| periphery, replica included | 295.9 | 120 |
| whole macro | 401.6 (1.57 nA a bit) | 384 (1.5 nA a bit) |

VSSA settled at 522 mV. The cells' figure leaves out the current that enters them through FB
and the bitlines, which was 2.1 nA in the last run that metered it (attempt 2). The same bench
at ss_1p08V_m40C and sf_1p08V_m40C (runs build/leakage/bl4_ss_1p08V_m40C and
bl4_sf_1p08V_m40C) kept the checkerboard of both words through the 1 ms standby, with VSSA at 26
and 156 mV and the whole macro at 2.4 and 24.1 nA.

The leakage bench, which judges the row, writes every word to 0 and then to 1 and holds each for
50 us. Run lk3_ff at ff_1p32V_85C (schematic) gave:

| state | nA a bit | macro (nA) | VSSA (mV) | drift from 5 to 50 us |
|---|---|---|---|---|
| every bit 0 | 1.67 | 428.0 | 495 | 12.9 % |
| every bit 1 | 1.51 | 385.6 | 547 | 0.4 % |

Every bit at 0 is the worse state, 26 nA above the checkerboard of run bl4_ff, because every cell then
draws the P2 current described below. The first standby follows the power-up and the sixteen
writes, and its current still rises from 5 to 50 us, by more than the 2 % that the bench calls
settled. The clamp's gate is one slow node there, because it charges through two diodes after
the power-up (0.75 V at 5 us and 0.79 V at 50 us in a hand run of the block_leakage bench,
build/leakage/v_g2). Because the current is still rising at 50 us, the settled figure for every
bit at 0 is somewhat above 1.67 nA a bit. The second standby settles within 1 %.

The inverse bench read every word right with attempt 5 at ss_1p08V_m40C and ff_1p32V_85C (runs
build/leakage/inv5_ss and inv4_ff, schematic), with VSSA at 0.98 and 3.37 mV as the selected word
line reached half VDD.

## Where the current goes

A cell draws most of its current from VDDW. A stored 1 leaks through N2, whose long channel has
a low threshold, and a stored 0 leaks through P2, whose gate Q2 sits about 60 mV below VDDW at
ff hot. A raised VSSA cuts the N2 path, but not the P2 path, because N2 is on in a stored 0.

VSSA is carried at ff hot mostly by the footer's own leakage, so the width of the footer sets
the standby level there. The levels at every corner are in Array bias, Results.

The periphery is still more than twice its budget. The largest items that remain are listed
below. They come from a dump of every device's terminal currents at the end of a hand run of the
bench with `show all` (build/leakage/p1, attempt 4, ff_1p32V_85C, schematic), the registers from
Standby leakage of control, row decoder, row drivers and trim delay, and the row drivers from
run bl4_ff.

| item | owner's block | current (nA) |
|---|---|---|
| 22 registers, about 1.3 nA each | control | about 29 |
| four read-stack copies XREAD0 to XREAD3, off with VDD across them | trim_delay | 24 |
| WL, RWL and assist stages, about 3.5 nA a row and 10 nA for the selected row | wl_driver | 59 |
| write driver and its dummy on BL, two stacked 1.2 um NMOS a side | write_driver | about 15 |
| NAND latch pull-down stack and four off PMOS of each amplifier, and its Q driver | sense_amp, column | about 4.3 a column |

## Attempts on the leakage row

| attempt | what changed | run | figure |
|---|---|---|---|
| 1 | first landing: large cell on plain VSS, sized for the write of 0 at cold | leakage bench, ff_1p32V_85C, schematic | 22.5 nA a bit |
| 2 | minimum-width cell with VDDW assist, VSSA clamped between accesses, replica on VSSA, DATA low between writes | block_leakage bench, ff_1p32V_85C, schematic, nominal | 2.34 nA a bit (598.7 nA), and 2.49 from the leakage bench in CI |
| 3 | header of every unselected row's VDDW off in standby, so that VDDW drops to where P2 stops conducting | hand run of block_leakage (build/leakage/v_wl_a), ff_1p32V_85C | 623.7 nA against 605.1 for the same cells without it, so it was dropped (see below) |
| 4 | clamp gate through two PMOS diodes, footer 16 um wide, sense tail and SET buffers stacked, edge-pulse delay NMOS stacked | block_leakage bench, run bl1_ff | 404.4 nA (1.58 nA a bit), VSSA 522 mV |
| 5 | as 4, with the ACC pull-up 1.2/0.18 and XWLP 1.6/0.35, and the SET buffers' pull-ups narrowed to keep the stacked pull-downs fast | block_leakage bench, run bl4_ff | 401.6 nA (1.57 nA a bit), and 1.67 nA a bit from the leakage bench, run lk3_ff |

Run lk2_ff of the leakage bench, on attempt 5 with longer PMOS in the sense latch and Q driver,
gave 1.65 nA a bit. Those PMOS added about 0.17 ns from sense enable to Q at ss cold for 8.6 nA
and were put back.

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
