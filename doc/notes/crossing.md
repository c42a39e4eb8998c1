# Crossing runs

The five corners pair slow devices with cold and fast devices with hot. The crossings put the
other temperature or the low supply on the same process: ss at 1.08 V and 85 C, ff at 1.32 V and
-40 C, and ff at 1.08 V and 85 C. `make crossing` runs the shortest bench of each block and the
checkerboard there, with 2 mismatch samples for the sampled benches. The runs below are those
command lines (signoff sim with `--at`, runs build/crossing/BENCH-CORNER-temp or -vdd), on the
schematic blocks with the drawn column extracted wherever a bench instantiates the column.

## Results

The runs below were made on the cut that closes the write loop within its cycle and moves the
checkerboard's inputs to the setup and hold limits (the control block with the TEND latch reset
and the delayed register inputs). The array_bias, column, replica, trim_steps, rsnm, write_margin
and sa_offset runs were made at the start of that work, before the control block changed, which
none of them instantiates.

| bench | figure | ss, 1.08 V, 85 C | ff, 1.32 V, -40 C | ff, 1.08 V, 85 C |
|---|---|---|---|---|
| write_timing | write pulse | 5.38 ns | 2.41 ns | 3.78 ns |
| write_timing | VDDW drop | 0.570 V | 0.698 V | 0.574 V |
| write_timing | write order (FB lead, VDDW lag, FB after VDDW) | 1.31, 0.16, 0.67 ns | 0.60, 0.07, 0.27 ns | 0.95, 0.10, 0.52 ns |
| write_timing | write_cycle_slack, timer slack | 1.59, 1.33 ns | 6.21, 6.10 ns | 4.03, 3.87 ns |
| write_timing | register_errors, inputs at the setup and hold limits | 0 | 0 | 0 |
| write_margin | mean - 3 sigma, lowest sample | 485 mV, 493 mV | 738 mV, 746 mV | 619 mV, 627 mV |
| rsnm | mean - 3 sigma, lowest sample | 201 mV, 202 mV | 161 mV, 204 mV | 88 mV, 127 mV |
| sa_offset | sigma of 2 samples | 2.3 mV | 1.4 mV | 1.1 mV |
| column | replica_slow_side | 15.9 mV | 15.9 mV | 11.8 mV |
| column | errors (both reads right) | 0 | 0 | 0 |
| replica | row, RWLR to RDONE, trim at code 0 and 7 | 649, 262, 282, 676 ps | 281, 103, 110, 291 ps | 445, 168, 186, 492 ps |
| trim_steps | steps 1 to 7 | 10.6 to 14.1 mV | 14.1 to 16.8 mV | 12.9 to 15.0 mV |
| array_bias | wake of VSSA, data kept | 0.16 ns, yes | 0.17 ns, yes | 0.41 ns, yes |
| array_bias | VSSA after 1 ms of standby | 93 mV | 255 mV | 512 mV |
| checkerboard | wrong bits, with retention, inputs at the setup and hold limits | 0 | 0 | 0 |
| checkerboard | vssa_at_wordline, VSSA at the end of the 50 us standby | 2.80 mV, 135.5 mV | 6.22 mV, 249.2 mV | 6.44 mV, 506.2 mV |

Every bench ran to its end, and every run read every word right. The checkerboard at ss, 1.08 V,
85 C, which lost two writes before, is the project row checkerboard_ss_hot and the row
setup_hold_ss_hot. Its write loop now returns the latch reset 1.59 ns before the next edge
(Write loop). The write pulse is shorter than 4 ns at both ff crossings (2.41 ns cold, 3.78 ns at
1.08 V), because the NMOS timer speeds up with the devices. The 4 ns limit is a project row for ss
and sf cold, where the write of 0 is slowest, and the write margin with the design's own shorter
pulse is 619 mV or more at those crossings, so the write does not depend on the longer pulse there.
sa_offset from 2 samples only shows that the bench runs, and the replica bench's split at SAET is
not the split at SAE, because the deck has no SAE buffer. The replica bench's row delay (row_ps)
reads 649, 281 and 445 ps where the earlier table had 555, 255 and 405 ps, while its other three
figures are unchanged. The cause of that difference was not looked into. VSSA had not settled in the 50 us standby at the ff
crossings (the array bias start-up is a finding of the third review, not built yet).

The runs are signoff sim with `--at`, in build/crossing/BENCH-CORNER-temp or -vdd, and the
checkerboard at ss, 1.08 V, 85 C in build/int/lead/checkerboard_ss, on the schematic blocks with the
drawn column extracted wherever a bench instantiates it. The same cut also ran the checkerboard at
ss_1p08V_m40C and sf_1p08V_m40C and the inverse and walking decks at sf_1p08V_m40C, all with no wrong
bit (build/int/lead).

## The checkerboard on plain sources

The pattern decks then moved from XSPICE inputs to plain sources through 1 kOhm with a 0.1 ns step
(Whole-macro benches, Plain sources through 1 kOhm), so the checkerboard ran again at the crossings
on commit f1c0a2a. ss, 1.08 V, 85 C is the project row checkerboard_ss_hot, which the CI run of
ae08158 met with no wrong bit (README, Results).

| crossing | wrong bits | vssa_at_wordline | VSSA at the end of the standby | processor time | run |
|---|---|---|---|---|---|
| ff, 1.32 V, -40 C | 0 | 6.26 mV | 249.2 mV | 732.0 s | build/crossing/checkerboard-ff_1p32V_85C-temp |
| ff, 1.08 V, 85 C | 0 | 6.33 mV | 506.1 mV | 658.5 s | build/crossing/checkerboard-ff_1p32V_85C-vdd |

Both ran to the end with the inputs at the setup and hold limits, on the schematic blocks with the
drawn column extracted. The other benches of `make crossing` were not run again. Of those, write_timing
now takes a coarser print step, and sa_offset and write_margin search in fewer trials for the same
figures (Whole-macro benches).

## The earlier cut

On the cut before, the checkerboard at ss, 1.08 V, 85 C raised no word line in the writes of word
1 (at 30 ns) and word 12 (at 140 ns), so those words kept their power-up data, and the reads gave
32 wrong bits. Short copies of the deck that saved the control's nodes found the cause, a write
loop that ran past its cycle (Write loop). Every other bench ran to its end and passed.

## An earlier attempt

The first attempt ran the crossings at the lowest priority beside a CI run. The three write_timing
runs then stopped at signoff's 30-minute time-out with no figure, because the CI runs took every
core. The runs above were made again at normal priority.
