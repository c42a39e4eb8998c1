# Crossing runs

The five corners pair slow devices with cold and fast devices with hot. The crossings put the
other temperature or the low supply on the same process: ss at 1.08 V and 85 C, ff at 1.32 V and
-40 C, and ff at 1.08 V and 85 C. `make crossing` runs the shortest bench of each block and the
checkerboard there, with 2 mismatch samples for the sampled benches. The runs below are those
command lines (signoff sim with `--at`, runs build/crossing/BENCH-CORNER-temp or -vdd), on the
schematic blocks with the drawn column extracted wherever a bench instantiates the column.

## Results

| bench | figure | ss, 1.08 V, 85 C | ff, 1.32 V, -40 C | ff, 1.08 V, 85 C |
|---|---|---|---|---|
| write_timing | write pulse | 5.15 ns | 2.33 ns | 3.65 ns |
| write_timing | VDDW drop | 0.596 V | 0.698 V | 0.574 V |
| write_timing | write order (FB lead, VDDW lag, FB after VDDW) | 1.05, 0.16, 0.94 ns | 0.47, 0.07, 0.38 ns | 0.75, 0.11, 0.62 ns |
| write_margin | mean - 3 sigma, lowest sample | 485 mV, 493 mV | 738 mV, 746 mV | 619 mV, 627 mV |
| rsnm | mean - 3 sigma, lowest sample | 201 mV, 202 mV | 161 mV, 204 mV | 88 mV, 127 mV |
| sa_offset | sigma of 2 samples | 2.3 mV | 1.4 mV | 1.1 mV |
| column | replica_slow_side | 15.9 mV | 15.9 mV | 11.8 mV |
| column | both reads right | yes | yes | yes |
| replica | row, RWLR to RDONE, trim at code 0 and 7 | 555, 262, 282, 676 ps | 255, 103, 110, 291 ps | 405, 168, 186, 492 ps |
| trim_steps | steps 1 to 7 | 10.9 to 14.4 mV | 14.2 to 17.0 mV | 13.1 to 15.2 mV |
| array_bias | wake of VSSA, data kept | 0.16 ns, yes | 0.17 ns, yes | 0.41 ns, yes |
| array_bias | VSSA after 1 ms of standby | 93 mV | 255 mV | 512 mV |
| checkerboard | wrong bits, with retention | **32, two writes raised no word line** | 0 | 0 |
| checkerboard | vssa_at_wordline | | 6.18 mV | 6.39 mV |

Every bench ran to its end. The checkerboard at ss, 1.08 V, 85 C failed: the writes of word 1
(at 30 ns) and word 12 (at 140 ns) raised no word line, so those words kept their power-up data,
and the reads gave 32 wrong bits. pattern_check then stops on the missing word lines, so the run
has no VSSA figure. The deck saves no internal node of the control, and the cause is not found
yet. The miss is the project row checkerboard_ss_hot (the checkerboard at ss_1p08V_m40C with
temp = 85), which stands in signoff/pending. The write pulse is shorter than 4 ns at both ff crossings (2.33 ns
cold, 3.65 ns at 1.08 V), because the NMOS timer speeds up with the devices. The 4 ns limit is a
project row for ss and sf cold, where the write of 0 is slowest, and the write margin with the
design's own shorter pulse is 619 mV or more at those crossings, so the write does not depend on
the longer pulse there. sa_offset from 2 samples only shows that the bench runs, and the
replica bench's split at SAET is not the split at SAE, because the deck has no SAE buffer.

## An earlier attempt

The first attempt ran the crossings at the lowest priority beside a CI run. The three write_timing
runs then stopped at signoff's 30-minute time-out with no figure, because the CI runs took every
core. The runs above were made again at normal priority.
