# Sizing of cell7t

The bit cell is sized on three benches of its own: write margin at sf, 1.08 V, -40 C, read static noise
margin at fs, 1.08 V, 85 C, and standby leakage at ff, 1.32 V, 85 C. The two margins must hold 150 mV and
60 mV as mean minus 3 sigma of 100 mismatch samples, with every sample above 0. All figures below come
from the schematic. The sizing in cells/cell7t.sp (k3 below) meets the write margin and read SNM rows at
those corners and misses the leakage budget of 1.0 nA a cell by a factor of 21. It also misses the write
margin row at ss, 1.08 V, -40 C. No sizing that was tried meets all three rows.

## Sizes tried

Widths and lengths are in um. Nominal figures come from one run of each bench without mismatch:
margin_mv of write_margin at sf_1p08V_m40C, rsnm_mv of rsnm at fs_1p08V_85C, and leak1_na and leak0_na of
cell_leakage at ff_1p32V_85C. The k3 figures come from `signoff sim`, the others from plain ngspice runs
of the same decks with the corner's models.

| sizing | P1 | N1 | P2 | N2 | N3 | N4 | N5 | write margin (mV) | read SNM (mV) | leakage 1 / 0 (nA) |
|---|---|---|---|---|---|---|---|---|---|---|
| c0 | 0.15/0.5 | 0.3/0.13 | 0.15/0.5 | 0.3/0.13 | 0.15/0.13 | 0.15/0.13 | 0.3/0.13 | -76 | not run | not run |
| b0 | 0.15/0.5 | 0.2/0.13 | 0.15/0.5 | 0.2/0.13 | 0.2/0.13 | 0.2/0.13 | 0.2/0.13 | -88 | 47 | 1.04 / 1.76 |
| d3 | 0.3/0.25 | 0.2/0.13 | 0.15/1.0 | 0.2/0.13 | 0.2/0.13 | 0.2/0.13 | 0.2/0.5 | -108 | 39 | 1.90 / 0.99 |
| c4 | 0.5/0.18 | 0.3/0.13 | 0.15/0.5 | 0.5/0.25 | 0.5/0.5 | 0.2/0.13 | 0.5/0.13 | 165 | 2 | 12.4 / 5.7 |
| e2 | 0.5/0.18 | 0.4/0.13 | 0.15/0.5 | 0.4/0.25 | 0.2/0.5 | 0.2/0.13 | 0.4/0.13 | 116 | 123 | 9.6 / 5.8 |
| g2 | 0.8/0.18 | 0.8/0.13 | 0.15/0.3 | 0.6/0.35 | 0.4/0.5 | 0.2/0.13 | 0.8/0.13 | 161 | 132 | 15.0 / 9.8 |
| k2 | 1.2/0.18 | 1.2/0.13 | 0.15/0.3 | 1.0/0.35 | 0.6/0.7 | 0.2/0.13 | 1.2/0.13 | 184 | 141 | 22.1 / 10.9 |
| k3 | 0.3/0.18 | 1.2/0.13 | 0.15/0.3 | 1.0/0.35 | 0.6/0.7 | 0.2/0.13 | 1.2/0.13 | 190 | 141 | 21.2 / 10.8 |

In all 66 sizings were run this way, and the table keeps those that mark a step. Every write margin in
the table is the write of 0, since the write of 1 has 480 to 620 mV in every sizing.

## Mismatch

Each figure is from 100 samples of `signoff sim --samples 100` at the row's corner (write_margin at
sf_1p08V_m40C, rsnm at fs_1p08V_85C).

| sizing | bench | mean (mV) | sigma (mV) | mean - 3 sigma (mV) | worst sample (mV) | row |
|---|---|---|---|---|---|---|
| b0 | write_margin | -83.6 | 33.7 | -184.6 | -178.7 | missed |
| b0 | rsnm | 46.7 | 16.8 | -3.8 | 3.9 | missed |
| e2 | write_margin | 118.9 | 17.4 | 66.7 | 71.9 | missed |
| e2 | rsnm | 123.4 | 9.3 | 95.5 | 93.6 | met |
| g2 | write_margin | 162.5 | 12.3 | 125.6 | 128.9 | missed |
| g2 | rsnm | 132.2 | 6.8 | 111.9 | 112.2 | met |
| k2 | write_margin | 184.9 | 9.6 | 156.1 | 157.4 | met |
| k2 | write_margin at ss_1p08V_m40C | 143.1 | 9.8 | 113.6 | 115.6 | missed |
| k2 | rsnm | 140.8 | 5.5 | 124.3 | 125.0 | met |
| k3 | write_margin | 191.2 | 9.4 | 162.9 | 165.0 | met |
| k3 | write_margin at ss_1p08V_m40C | 153.7 | 9.6 | 124.8 | 127.0 | missed |
| k3 | rsnm | 140.9 | 5.5 | 124.4 | 125.1 | met |

Note that sigma falls as the devices grow, so the larger sizings gain on both sides of mean minus 3 sigma.
The read SNM of every sizing is set by the Q2 lobe. The leakage bench was run on nominal devices only.

## The k3 sizing at every corner

The two margins of k3 on nominal devices, one run of each bench at each corner:

| corner | write margin (mV) | read SNM (mV) | Q2 after a write of 0 (V) |
|---|---|---|---|
| tt_1p20V_25C | 405 | 198 | 0.862 |
| ss_1p08V_m40C | 152 | 165 | 0.659 |
| ff_1p32V_85C | 642 | 165 | 1.047 |
| sf_1p08V_m40C | 190 | 184 | 0.690 |
| fs_1p08V_85C | 436 | 141 | 0.795 |

Note that ss, not sf, has the lowest write margin. With 100 samples at ss_1p08V_m40C the write margin
of k3 has a mean of 153.7 mV and a sigma of 9.6 mV, so mean minus 3 sigma is 124.8 mV and the row is
missed there by 25 mV. Every sample stays above 0 (worst 127.0 mV). A smaller P1 helps at ss (k2 with
P1 1.2/0.18 gave 142 mV on nominal devices, k3 with 0.3/0.18 gives 152 mV), because P1's gate loads Q.
Wider N2, N3, N5 and N1 also help (k2 with N1 1.6/0.13, N2 1.6/0.35, N3 1.0/0.7 and N5 1.6/0.13 gives
157 to 169 mV at ss on nominal devices and a read SNM of 108 to 128 mV at fs), but leaks 27 to 35 nA.
Those sizings were not run with mismatch.

## Why leakage and write margin conflict

A write of 0 leaves Q2 at WL minus the threshold of N3, and N2 must then pull Q below the trip point of
inv1 within the 1 ns pulse plus the 0.15 ns before FB returns. At sf and -40 C the NMOS in this kit is
much stronger near threshold at long L (reverse short-channel effect). At a gate of 0.5 V with 0.3 V of
source bias, L = 0.5 um carries 2.9 uA/um against 0.15 uA/um at L = 0.13 um. The same effect raises the
off current at ff and 85 C from 1.9 nA/um (L = 0.13 um) to 13 nA/um (L = 0.5 um), so every long NMOS
that helps the write costs leakage in the same ratio.

Even with every NMOS at its least-leaking size (W = 0.2 um, L = 0.13 um, 0.43 nA at ff and 85 C), the
cell holds two off NMOS in each state (N2 and N3 storing 1, N1 and N4 storing 0), which already takes
0.85 nA. Storing 0 also draws current through P2, because Q2 settles below VDD. The lowest leakage found
was 1.76 nA (b0) in the worse state, and that sizing cannot be written at sf cold. Meeting the
leakage row therefore needs a change outside the cell sizing (a device with a higher threshold, a lower
standby supply for the array, or biased bitlines). This is left to the architecture.

## Design failures and fixes

- The first sizing (c0) could not write a 0 at sf, 1.08 V, -40 C (margin -76 mV). With N3 at 0.15/0.5
  and WL at 1.0 V, Q2 still reached only 0.55 V, and N2 discharged Q by 0.2 V in the 1 ns pulse, so FB
  reconnected Q2 to a low QB and the cell fell back. A long N3 and N2 (lower threshold) and wide N1 and
  N5 for the read of 1 fixed it.
- A longer P2 made the write worse, not better (P2 0.15/1.0 gave 100 mV against 116 mV at 0.15/0.5).
  Its gate loads Q2, which N3 then charges more slowly. P2 is kept at L = 0.3 um.
- Storing 0 leaked 1.2 nA through P2 in an early sizing, because Q2 sat 0.1 V below VDD at ff and
  85 C. A leakier N5 lifts Q2 and cuts this, at a cost in the state storing 1.
- The leakage bench first ran without end, because ngspice limits the step to the print step unless a
  maximum step is given. The transient now states a maximum step of 20 us.
- In a `.control` block, `<` in a `let` is read as input redirection. The benches compare with `lt`.
- A vanished butterfly lobe first scored near 0 instead of below 0, because the diagonal distance was
  taken up to the surviving stable point. The lobes are now bounded at the stable points, and a vanished
  lobe scores the nearest approach of the curves beyond the surviving lobe's peak.

## Read current

The read current of k3 into a bitline held at VDD was taken 0.25 ns after WL and RWL rise, 10 ns after a
write of 0 (hand-run bench, nominal devices, not part of the project).

| corner | BL, fresh 0 (N4, N2) | BLB, stored 1 (N3, N5, N1) |
|---|---|---|
| sf_1p08V_m40C | 39.2 uA | 68.4 uA |
| ss_1p08V_m40C | 32.3 uA | 62.1 uA |

With this sizing the BL side (N4 and N2, with Q2 at 0.66 to 0.69 V) is the slower read path at both
cold corners, so the replica must copy a stored 0 read on BL.

## Loads that the sizing brings

The k3 cell is large for a bit cell. Each cell puts the gate of N3 (0.6/0.7) on WL, the gate of N5
(1.2/0.13) on FB and the drain of N3 (0.6 um wide) on BLB, so the wordline drivers and the bitline
estimate must allow for them.

## Not run

The write margin and read SNM rows hold at every corner, but mismatch was run only at the sizing corners
above and for write margin at ss. The other corners were run on nominal devices only. Leakage was run
on nominal devices at ff, 1.32 V, 85 C only, and the crossing corners were not run.

