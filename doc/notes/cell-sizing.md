# Sizing of cell7t

The bit cell is a minimum-width 7T cell. P2's source is the row's VDDW, which the row driver lowers
during a write, and the sources of N1 and N2 sit on the array ground VSSA, which floats up to the
standby bias between accesses. Widths and lengths are in um.

| device | size | reason |
|---|---|---|
| P1 | 0.15/0.5 | long, a light gate load on Q in a write of 0 |
| P2 | 0.15/1.0 | very long, Q2 sits a little below VDD while the cell stores 0 and P2 then leaks into Q |
| N1 | 0.4/0.13 | with N5, holds Q2 low against N3 in a read of 1 |
| N2 | 0.3/0.25 | holds a fresh 0 against N4 with Q2 at FB minus Vtn, L 0.25 for leakage storing 1 |
| N3 | 0.15/0.7 | long for a low threshold, lifts Q2 in a write of 0, weak in a read of 1 |
| N4 | 0.15/0.7 | weak read access, keeps the read ratio with N2 above 1 and the fresh 0 the slower read at cold |
| N5 | 0.4/0.13 | with N1, holds Q2 low against N3 in a read of 1 |

RWL is driven to the full VDD, so the read ratio is set inside the cell.

You can check the cell on three benches of its own: write_margin and rsnm at every corner with
100 mismatch samples, and cell_leakage at ff_1p32V_85C. The rows need 150 mV (write margin) and
60 mV (read SNM) as mean minus 3 sigma, every sample above 0, and at most 0.75 nA a cell in the
worse state at the settled VSSA bias.

## Results

Every figure is from the schematic, from `signoff sim` of the named bench.

| bench | corner | samples | mean (mV) | sigma (mV) | mean - 3 sigma (mV) | worst sample (mV) | limiting |
|---|---|---|---|---|---|---|---|
| write_margin | tt_1p20V_25C | 100 | 618.1 | 9.5 | 589.4 | 597.4 | write of 0, in most samples |
| write_margin | ss_1p08V_m40C | 100 | 257.9 | 24.6 | 184.2 | 195.6 | write of 0 |
| write_margin | ff_1p32V_85C | 100 | 821.8 | 8.3 | 796.7 | 800.8 | write of 1 |
| write_margin | sf_1p08V_m40C | 100 | 369.9 | 28.1 | 285.4 | 299.7 | write of 0 |
| write_margin | fs_1p08V_85C | 100 | 549.8 | 8.0 | 525.8 | 527.9 | write of 1 |
| rsnm | tt_1p20V_25C | 100 | 211.5 | 9.4 | 183.2 | 187.9 | either lobe |
| rsnm | ss_1p08V_m40C | 100 | 139.4 | 12.3 | 102.6 | 105.9 | Q lobe |
| rsnm | ff_1p32V_85C | 100 | 174.1 | 9.2 | 146.4 | 137.7 | Q2 lobe |
| rsnm | sf_1p08V_m40C | 100 | 165.0 | 12.7 | 126.8 | 137.6 | Q lobe |
| rsnm | fs_1p08V_85C | 100 | 153.6 | 9.6 | 124.9 | 128.0 | Q2 lobe |

The write_margin runs and the rsnm runs at ss_1p08V_m40C and fs_1p08V_85C were made with the
final row driver. The rsnm runs at tt, ff and sf were made with the row driver before its assist
enable got the three-NMOS stack, which only moves the timing of VDDW at the end of the write of 0
that sets Q2.

The write_margin bench costs 400 to 580 CPU seconds for 100 samples at one corner, 41
core-minutes for the five corners, against an aim of 20. Nearly all of each run is its eight to
fifteen transients of about 125 timepoints each.

Standby leakage of one cell (cell_leakage bench, ff_1p32V_85C, nominal devices), from the
supplies, bitlines and FB, with the 0 written by a transient write:

| VSSA bias (V) | 0 | 0.3 | 0.4 | 0.5 |
|---|---|---|---|---|
| storing 1 (nA) | 9.25 | 0.96 | 0.68 | 0.49 |
| storing 0 (nA) | 7.18 | 0.92 | 0.61 | 0.41 |

The cell meets 0.75 nA in both states once VSSA has settled at 0.4 V or more. At 0.3 V it draws
0.96 nA storing 1.

## Benches

write_margin writes one row of two cells on loaded bitlines (15 fF) with their precharge and write
drivers. The row's own wl_driver makes FB and VDDW, WRP comes from the write timer of control, and
the window closes through copies of control's access latch and window driver, so that the FB lead,
pulse and trail are the design's own. The two cells share one WL, driven from the row driver's WLB
through a copy of its output stage whose source is the bisected level. Each run writes 0 into one
cell and 1 into the other. Eight runs halve the level on whether both values were written, on a
1.27 V span up to VDD plus 0.37 V, to 5 mV, so the bracket closes on the higher of the two
thresholds. Each run stops 0.8 ns after FB has returned, and a cell passes when Q and QB are
within 20 % of their rails.

rsnm writes 0 through the real wl_driver, takes Q2 1 ns after FB returns, then holds the row in
read bias through the same driver (WL, RWL and FB at their real levels, VDDW at VDD, VSSA at VSS)
and sweeps both halves of the butterfly with the bitlines held by the precharge.

cell_leakage holds VSSA of each cell with a source at 0, 0.3, 0.4 and 0.5 V and prints the draw
from the supplies, bitlines and FB after 10 ms of standby, for a cell storing 1 and a cell
written to 0 by a transient write with VSSA at 0.

## Read path

A read of a stored 0 lifts Q through N4 against N2, whose gate Q2 sits only at about FB minus Vtn
after a write of 0 (0.76 V at ss_1p08V_m40C and 0.96 V at fs_1p08V_85C in the rsnm bench). The
review's starting cell (N2 0.15/0.35, N4 0.2/0.13) keeps a Q lobe of only 79 mV at
fs_1p08V_85C on nominal devices. Three ways to raise it were tried, each with the write margin and
the leakage taken again: a lower RWL level, a wider N2 and a weaker N4. An RWL at 0.85 VDD gives
the largest Q lobe, but it needs a reference level in the row driver that tracks VDD and the
corner. A weaker N4 (0.15/0.35) does nearly as well with no new circuit and no cost in the
write, and N2 at 0.3/0.25 adds read current and cuts its leakage storing 1.

The read current into a bitline held at VDD, 0.25 ns after WL and RWL rise, with Q2 at the level a
write of 0 leaves (hand-run single-cell deck, nominal devices):

| corner | BL, fresh 0 (N4, N2) | BLB, stored 1 (N3, N5, N1) |
|---|---|---|
| tt_1p20V_25C | 33.0 uA | 22.6 uA |
| ss_1p08V_m40C | 17.0 uA | 15.0 uA |
| sf_1p08V_m40C | 21.8 uA | 17.3 uA |
| fs_1p08V_85C | 26.3 uA | 17.2 uA |
| ff_1p32V_85C | 45.0 uA | 28.5 uA |

With an N4 of 0.15/0.35 the BLB side, a stored 1 read through N3, N5 and N1, is the slower read path at
every corner, and at ss_1p08V_m40C by 12 %, so the replica would have had to copy a read of 1. An N4 of 0.15/0.7 instead would make the fresh 0 the slower read at cold
(13.5 against 15.0 uA at ss_1p08V_m40C and 16.5 against 17.3 uA at sf_1p08V_m40C, same deck), raise
the Q lobe at ss_1p08V_m40C from 138 to 151 mV and leave the leakage at 0.4 V unchanged.

The column bench with the 0.15/0.35 N4 gave replica_side_mv of -0.79 mV at sf_1p08V_m40C, so the
read that the replica copies was not the slower one there. N4 is now 0.15/0.7, and the trim
delay's copies of N4 with it. The column bench then gives 27.4 mV at ss_1p08V_m40C and 25.2 mV at
sf_1p08V_m40C (`signoff sim` column, nominal, schematic). The figures of the tables above and
below were taken with the 0.15/0.35 N4 unless a row says otherwise. N4 is not in the write path,
so the write margins stand; the read SNM at fs_1p08V_85C was taken again with the new N4.

## Sizes tried

Every sizing below was first run in a hand-run single-cell deck with the corner's models and
nominal devices (not part of the project). It wrote 0 with a 4 ns pulse and VDDW lowered by a
source (by 0.4 V for a0 to b2 and by 0.5 V from c0 on), and measured the butterfly lobes as the rsnm bench does and the
leakage as the cell_leakage bench does. Only the chosen sizing went on to `signoff sim`. Sizes not
listed are those of the review's starting cell (P1 and P2 0.15/0.5, N1 and N5 0.3/0.13,
N3 0.2/0.5).

| sizing | change | Q / Q2 lobe at fs (mV) | Q / Q2 lobe at ss (mV) | write of 0 at ss (mV) | leakage 1 / 0 at 0.4 V (nA) |
|---|---|---|---|---|---|
| a0 | N2 0.15/0.35, N4 0.2/0.13 | 79 / 108 | 140 / 200 | 233 | 0.94 / 1.19 |
| a1 | a0 with RWL at 0.85 VDD | 165 / 108 | 216 / 200 | 233 | 0.94 / 1.19 |
| a2 | a0 with N2 0.3/0.35 | 121 / 93 | 152 / 185 | | |
| a3 | a0 with N4 0.15/0.35 | 105 / 108 | 108 / 200 | 237 | 0.94 / 1.19 |
| b1 | a3 with N3 0.15/0.5, N1 and N5 0.4/0.13 | 107 / 159 | 125 / 246 | 222 | 0.94 / 1.06 |
| b2 | a3 with N3 0.15/0.5 and P2 0.15/1.0 | | | | 0.94 / 0.69 |
| c0 | b2 with N2 0.3/0.25 | 178 / 128 | 134 / 236 | 207 | 0.68 / 0.61 |
| c1 | c0 with N3 0.15/0.7 (chosen) | 179 / 154 | 138 / 252 | 218 | 0.68 / 0.61 |
| c2 | c0 with N3 0.15/1.0 | 175 / 180 | 138 / 271 | 218 | 0.68 / 0.61 |
| c3 | c0 with N2 0.3/0.3 | 169 / 120 | 136 / 229 | 226 | 0.86 / 0.73 |
| c4 | c0 with P2 0.15/0.5 | 182 / 154 | 140 / 243 | 218 | 0.67 / 1.01 |

In all about 60 sizings were run this way, and the table keeps those that mark a step. The length
of N2 sets the leakage storing 1 (0.34, 0.60, 0.94 and 1.25 nA at 0.4 V for L = 0.18, 0.25, 0.35
and 0.5 um), and the length of P2 sets it storing 0 (1.18, 0.69 and 0.43 nA for L = 0.5, 1.0 and
2.0 um). A longer N3 raises both the write of 0 and the Q2 lobe, because in this kit its threshold
falls with length while its drive at full gate voltage falls too. c2 would read BLB at only
12 uA at ss_1p08V_m40C, so c1 was kept.

## The first landing

The first landing put every source on VSS and had no write assist. Its best sizing (P1 0.3/0.18,
N1 and N5 1.2/0.13, P2 0.15/0.3, N2 1.0/0.35, N3 0.6/0.7, N4 0.2/0.13) met the write margin at
sf_1p08V_m40C (162.9 mV mean minus 3 sigma) and the read SNM at fs_1p08V_85C (124.4 mV), but
missed the write margin at ss_1p08V_m40C (124.8 mV) and leaked 21.2 nA storing 1 at ff_1p32V_85C.
The long NMOS that made a write of 0 possible at cold leaked in the same ratio, and even the
least-leaking sizing drew 1.76 nA. The assisted VDDW and the biased VSSA remove that conflict.

## Design failures and fixes

- A write of 1 failed at every WL level at ss_1p08V_m40C once VDDW fell to one threshold, because
  FB returned before WL had fallen (doc/notes/wl_driver.md).
- With mismatch at ss_1p08V_m40C, one sample wrote 1 at 0.815 V and 0.875 V but not between them.
  The write_margin bench then closed the write window through kit gates, about 0.5 ns sooner than
  control does, so FB returned while Q was still rising and the cell settled after the bench
  judged it. The bench now closes the window through copies of control's access latch and window
  driver, and judges 0.8 ns after FB returns.
