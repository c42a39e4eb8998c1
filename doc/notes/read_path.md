# Read path at the slow corner

A read runs down two paths that meet at sense enable. The row path decodes the address and
raises the read word line of the selected row, and the cell then discharges its bitline. The
replica path starts at the replica start enable, which rises with the decode-done enable, and
runs through the replica word line and bitline, its detector, the trim delay and the SAE buffers. SAE fires the 16 sense amplifiers, resets the
access latch, which ends the row pulse, and the set-reset latch and Q driver carry the result
to the pin.

## Measured steps

The table gives each step of a read of 0x0000 from word 15 right after it was written (a fresh 0,
read on BL through N4 and N2), at code 0, at ss_1p08V_m40C. Times are half-VDD crossings from
the rising clock edge, from the schematic, nominal, with 10 fF on every Q. The run is a hand-built
read probe of the whole macro (the access bench's supply ramp, input buffers and vectors for
codes 0 and 7) that saves the internal nodes, with the cells of this cut. The bitline step ends
where BL is 25 mV below its level at the word line's half-VDD crossing.

| step | from | to | at | step | budget |
|---|---|---|---|---|---|
| clock buffer and own registers | clock edge | ACC | 0.49 ns | 0.49 ns | 0.40 ns |
| dummy decode, predecode and row gate | ACC | decode-done enable | 1.24 ns | 0.75 ns | 0.45 ns |
| read pulse driver | decode-done enable | RDP | 1.69 ns | 0.46 ns | |
| row driver | RDP | RWL of word 15 | 2.11 ns | 0.42 ns | 0.35 ns with the read pulse |
| bitline to 25 mV | RWL | BL 25 mV down | 2.20 ns | 0.09 ns | 0.15 ns |
| replica word line | decode-done enable | RWLR | 1.49 ns | 0.26 ns | |
| replica bitline and detector | RWLR | RDONE | 1.67 ns | 0.17 ns | |
| trim delay at code 0 | RDONE | SAET | 1.92 ns | 0.26 ns | |
| SAE gate and buffers | SAET | SAE | 2.34 ns | 0.42 ns | 0.35 ns with the StrongARM |
| StrongARM, set-reset latch and Q driver | SAE | Q | 3.28 ns | 0.94 ns | 0.35 ns for latch and driver |
| total | | | 3.28 ns | | 2.05 ns, limit 4.0 ns |

SAE comes 0.14 ns after the 25 mV point, so the split at SAE is 116 mV on this read and 133 mV on
the read of 0xFFFF (BLB side, Q at 3.22 ns) in the same run. At code 7 Q arrives at 3.43 and
3.55 ns.

## Where the time goes

The row path from ACC to the word line takes 1.62 ns against 0.80 ns budgeted. The dummy
decode copies the real decoder's gates with its long PMOS, and the read pulse driver and row
driver each take more than 0.4 ns. Because RWLR waits for the decode-done enable, any speed-up
of the dummy decode and the real decoder moves SAE and Q earlier by the same amount.

SAE to Q takes 0.94 ns in six gate stages after the StrongARM. In the column bench at the same
corner (hand run, schematic, nominal, read of 0 with a large split) the StrongARM took 134 ps to
its output, the low-trip output inverter 150 ps, the second inverter 78 ps, the two NAND stages of
the latch 116 and 119 ps, and the two Q driver inverters 111 and 126 ps. The low trip of the
first inverter and the long PMOS of the latch are there for offset and leakage, so the next cut
should drive Q straight from the set and reset pulses and leave the latch as a keeper, which
removes two to three stages.

## Other corners

The table gives the same reads at the other corners from the same probe. An earlier cut with
eight stack copies in the trim delay (probe, 0x0000 and 0xFFFF, codes 0 and 7) is kept for the
hot and sf corners, where the final cut was not run.

| corner | cut | split at code 0 (0x0000, 0xFFFF) | split at code 7 | Q at code 0 | Q at code 7 |
|---|---|---|---|---|---|
| tt_1p20V_25C | this cut | 35.5, 35.7 mV | 98.9, 95.8 mV | 2.18, 2.13 ns | 2.24, 2.20 ns |
| ss_1p08V_m40C | this cut | 111.4, 125.9 mV | 270.3, 281.2 mV | 3.28, 3.23 ns | 3.46, 3.39 ns |
| tt_1p20V_25C | eight copies | 28.6, 30.3 mV | 82.2, 78.4 mV | 2.18, 2.12 ns | 2.22, 2.18 ns |
| ss_1p08V_m40C | eight copies | 63.4, 82.5 mV | 189.7, 216.4 mV | 3.23, 3.19 ns | 3.38, 3.36 ns |
| ff_1p32V_85C | eight copies | 32.9, 21.3 mV | 86.6, 65.7 mV | 1.66, 1.63 ns | 1.71, 1.68 ns |
| sf_1p08V_m40C | eight copies | 42.0, 48.0 mV | 120.9, 124.1 mV | 2.69, 2.62 ns | 2.78, 2.72 ns |
| fs_1p08V_85C | eight copies | 30.2, 27.4 mV | 74.3, 68.9 mV | 2.77, 2.73 ns | 2.84, 2.80 ns |

Every read in these runs returned the right data. Code 0 lands near 25 mV at the typical and hot
corners but at 110 to 130 mV at ss cold. The replica path from the decode-done enable is made
mostly of cell-tracking delays (replica bitline and trim delay), which slow about twice from tt
to ss, while the row path is made of gates, which slow about 1.45 times. Moving delay from the
replica bitline and the trim delay's code 0 into gates, or speeding the row path so that the
replica can start earlier, brings ss cold back toward 25 mV. These are single nominal runs, not
the access bench's march over mismatch samples. The access bench itself, run nominal at
tt_1p20V_25C with this cut (signoff sim, no mismatch samples), passed at code 0 with 40.7 mV of
split and at code 1 with 48.5 mV, picked code 1, and gave an access time of 2.160 ns.

## After the change of N4

The figures above were taken with N4 at 0.15/0.35. N4 and the trim delay's copies of it are now 0.15/0.7, so that the read of a fresh 0 stays the slower read at cold (cell-sizing note), which lowers the read current at ss_1p08V_m40C from about 17.0 to 13.5 uA. These figures were not taken again with it.

## Sense timing of this cut

A read probe of the whole macro with the cells of this cut, before the replica and trim delay
were changed (hand run, schematic, nominal, 0x0000 and 0xFFFF from word 15), gave a split at
code 0 of 65.1 mV at tt_1p20V_25C, 126.7 mV at ss_1p08V_m40C, 75.7 mV at ff_1p32V_85C, 82.6 mV
at sf_1p08V_m40C and 61.2 mV at fs_1p08V_85C, on the read of 0x0000, with Q at 2.28, 3.38,
1.78, 2.78 and 2.94 ns. The 35 mV at tt in the table above no longer held. The wanted delay from
RWLR to SAET scales like the row driver, not like the cell, and the replica note gives the
analysis and the attempts. The replica and trim delay were changed so that RWLR to SAET at code
0 moves 58 ps earlier at tt and 146 ps earlier at ss in the replica note's deck.

The same probe, run again at tt_1p20V_25C after the change and with the column, word-line
driver, sense amplifier and control of that moment, gave RWLR to SAET in 252 ps (the deck
predicted 256 ps) and SAE 98 ps after RWL, against 127 ps before. The split at code 0 still came
out at 86.1 mV on the read of 0x0000 (Q at 2.37 ns), and 196.1 mV at code 7, because the other
blocks had changed meanwhile. BL now reaches 25 mV 57 ps after RWL, against 75 ps, and falls at
about 1.5 mV/ps at SAE, against 0.8 mV/ps, and SAET to SAE takes 310 ps, against 280 ps. The
wanted delays of the replica note must therefore be measured again before the replica is tuned
further. At tt SAE must come about 40 ps earlier still.

The access bench with the tree of that moment (signoff sim, 2 mismatch samples, schematic) gave
at ss_1p08V_m40C, sample 1, a pass at code 0 with 77.9 mV of split and 3.513 ns, and at code 1
with 89.2 mV and 3.526 ns, so it picked and fused code 1 with an access of 3.526 ns. At
tt_1p20V_25C, sample 1, it passed at code 0 with 80.7 mV and 2.403 ns and at code 1 with
92.6 mV and 2.414 ns, and picked code 1. The second sample of both corners did not finish: both
ngspice runs were ended by a signal from outside the bench (exit -15), the ss one while its test
march ran again at reltol 1e-4 after a time-step stop. The access at ss is 0.12 ns longer than in the CI run, and the tt
probe above puts about 95 ps of that in SAE to Q, which the replica does not drive.

## Access on the drawn column's loads

With the drawn column's wire in every column and the replica and trim delay retuned for it
(replica note), a read of 0x0000 from word 15 at code 0 at ss_1p08V_m40C runs as below (read
probe, nominal, schematic, run build/timing2/v1_ss_1p08V_m40C). The row driver's stage and the
bitline now take twice as long as on the 8 fF estimate, and SAE to Q is longer because the
amplifier starts from 25 mV instead of more than 100 mV.

| step | from | to | at | step |
|---|---|---|---|---|
| dummy decode | clock edge | decode-done enable | 1.24 ns | 1.24 ns |
| read pulse driver | decode-done enable | RDP | 1.70 ns | 0.46 ns |
| row driver | RDP | RWL of word 15 | 2.56 ns | 0.87 ns |
| bitline to a 25 mV split | RWL | split of 25 mV | 2.85 ns | 0.28 ns |
| replica word line | decode-done enable | RWLR | 1.67 ns | 0.42 ns |
| replica bitline and detector | RWLR | RDONE | 1.99 ns | 0.32 ns |
| trim delay at code 0 | RDONE | SAET | 2.31 ns | 0.33 ns |
| SAE gate and buffers | SAET | SAE | 2.85 ns | 0.53 ns |
| StrongARM, set-reset latch and Q driver | SAE | Q | 4.16 ns | 1.31 ns |

The access bench (signoff sim, 2 mismatch samples, schematic) gave the figures below. At
ss_1p08V_m40C both samples passed from code 0 and picked and fused code 1, and access_time misses
its 4.0 ns by 0.10 to 0.14 ns. The second ss sample stopped on its time step and ran again at
reltol 1e-4. The test march of both ss samples (ss devices at 1.20 V and 25 C) read 28.2 and
28.3 mV at code 0 and 37.2 and 37.9 mV at code 1, and that of both fs samples 31.7 mV and 41.1
to 41.2 mV. The access bench was not run at sf_1p08V_m40C.

| corner | sample | code 0 | code 1 | picked | access | run |
|---|---|---|---|---|---|---|
| ss_1p08V_m40C | 1 | pass, 23.7 mV, 4.099 ns | pass, 31.0 mV, 4.143 ns | 1 | 4.143 ns | build/timing2/acc_ss |
| ss_1p08V_m40C | 2 | pass, 22.6 mV, 4.052 ns | pass, 29.9 mV, 4.099 ns | 1 | 4.099 ns | build/timing2/acc_ss |
| tt_1p20V_25C | 1 | pass, 29.1 mV, 2.819 ns | pass, 38.0 mV, 2.856 ns | 1 | 2.856 ns | build/timing2/acc_tt |
| tt_1p20V_25C | 2 | pass, 29.2 mV, 2.810 ns | pass, 38.5 mV, 2.849 ns | 1 | 2.849 ns | build/timing2/acc_tt |
| fs_1p08V_85C | 1 | pass, 31.6 mV, 3.629 ns | pass, 39.6 mV, 3.678 ns | 1 | 3.678 ns | build/timing2/acc_fs |
| fs_1p08V_85C | 2 | pass, 31.7 mV, 3.619 ns | pass, 40.0 mV, 3.670 ns | 1 | 3.670 ns | build/timing2/acc_fs |
| ff_1p32V_85C | 1 | pass, 43.2 mV, 2.186 ns | pass, 55.3 mV, 2.223 ns | 1 | 2.223 ns | build/timing2/acc_ff |
| ff_1p32V_85C | 2 | pass, 45.1 mV, 2.186 ns | pass, 58.1 mV, 2.223 ns | 1 | 2.223 ns | build/timing2/acc_ff |

Because SAE must wait for a 25 mV split, access is set by the row path and by SAE to Q, not by
the replica. A faster RWL pull-up in the row driver is the largest single gain. One row driver
stage into a real RWL (41.44 fF of wire and 16 N4 gates, RDP from a kit buffer, hand runs in
build/timing2/rwl, schematic) takes the times below from RDP to RWL at half VDD.

| RWL pull-up | tt_1p20V_25C | ss_1p08V_m40C | ff_1p32V_85C | sf_1p08V_m40C | fs_1p08V_85C | standby leakage at ff, one row |
|---|---|---|---|---|---|---|
| 0.8/0.35 um (this cut) | 681 ps | 827 ps | 590 ps | 687 ps | 946 ps | 0.39 nA |
| 1.2/0.35 um | 530 ps | 663 ps | 454 ps | 556 ps | 725 ps | 0.53 nA |
| 1.6/0.35 um | 460 ps | 592 ps | 390 ps | 501 ps | 621 ps | 0.66 nA |
| 1.2/0.25 um | 414 ps | 543 ps | 341 ps | 449 ps | 563 ps | 0.79 nA |

The replica path must then fire earlier by the same amount, which this cut's replica cannot do
with RWLR loaded and one stack copy. A trial with a 1.2/0.25 um pull-up, RWLR without the row
wire, and a trim delay of two stack copies with units of 0.72 um (cells in build/timing2/var/r1,
read probes r1_<corner>, nominal, schematic) gave the figures below, with every read right. The
trim delay of that trial leaks 18.9 nA at ff_1p32V_85C (operating point), and the wider pull-ups
add 6.4 nA over 16 rows.

| corner | split at code 0 | split at code 7 | Q at code 0 | Q at code 0, this cut |
|---|---|---|---|---|
| tt_1p20V_25C | 31.1 mV | 142.0 mV | 2.58 ns | 2.87 ns |
| ss_1p08V_m40C | 23.6 mV | 103.3 mV | 3.75 ns | 4.16 ns |
| ff_1p32V_85C | 41.0 mV | 191.0 mV | 2.01 ns | 2.18 ns |
| sf_1p08V_m40C | 22.9 mV | 106.9 mV | 3.13 ns | 3.40 ns |
| fs_1p08V_85C | 31.6 mV | 137.4 mV | 3.33 ns | 3.62 ns |

The split is that of the slower read, which with the faster word line is 0xFFFF at tt, ff and fs.
The trial took about 0.4 ns off the read probe's Q at ss. Its three changes are now in the
cells, and the configuration simulates the drawn column extracted. The access bench then gave the
figures below (signoff sim, 2 mismatch samples, extracted column, runs build/int/acc_<corner>).

| corner | sample | code 0 | code 1 | picked and fused | access |
|---|---|---|---|---|---|
| ss_1p08V_m40C | 1 | pass, 24.9 mV | pass, 32.5 mV | 1 | 4.112 ns |
| ss_1p08V_m40C | 2 | pass, 18.0 mV | pass, 23.5 mV | 1 | 4.110 ns |
| tt_1p20V_25C | 1 | pass, 33.1 mV | pass, 44.0 mV | 1 | 2.815 ns |
| tt_1p20V_25C | 2 | pass, 26.5 mV | pass, 36.0 mV | 1 | 2.818 ns |

The read probe's gain did not reach the access bench, whose read at ss is 4.11 ns on the
extracted column, 0.11 ns over the row. The probe runs on the schematic column with its Cw
loads, and the access bench on the extracted one, so the two do not compare directly. The
access at ss stays in signoff/pending. The attempts on the drawn loads so far are the replica
and trim retune (4.10 to 4.14 ns, schematic column with the drawn loads) and the faster RWL
pull-up with its retune (4.11 ns, extracted). The next candidates are SAE to Q (1.31 ns at ss)
and the dummy decode (1.24 ns).
