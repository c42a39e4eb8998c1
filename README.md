# sram16x16

sram16x16 is a 16-word by 16-bit single-port SRAM hard macro for IHP SG13G2, built from sg13_lv
devices and run from one supply of 1.08 to 1.32 V between -40 and 85 C. One access starts at each
rising clock edge at 100 MHz. The bit cell is the feedback-cutting 7T cell of Aly and Bayoumi
("Low-Power Cache Design Using 7T SRAM Cell", IEEE Transactions on Circuits and Systems II, vol. 54,
no. 4, April 2007): an extra NMOS opens the inverter loop during a write, so the cell is written
from BLB alone. Sense enable comes from a replica bitline through a 3-bit delay that production
trims, so each part is fused to its own sense timing.

The cell is drawn from minimum widths. A write lowers the supply of the selected row's second
inverter (VDDW) for the length of the write pulse, which makes a 0 easy to write without any
half-selected cell, because a word is a whole row. Between accesses the sources of every cell
(VSSA) float up to a bias set by the array's own leakage, which cuts the cell leakage about ten
times at the fast, hot corner and stays near 0 V at cold, where retention is hardest.

Every block is a hand-written SPICE subcircuit. The column (16 cells, precharge, write driver,
sense amplifier and Q driver) is drawn by a klayout.db script from the kit's PCells, and its own
configuration judges it extracted. The whole-macro benches still simulate the schematic column,
because the drawn bitlines carry 18.9 fF each against the 8 fF estimate, and on them the replica
fires sense enable before the row wires have let the bitlines move (doc/notes/layout.md).

![column layout](doc/column.png)

```
            CLK EN WE A[3:0] D[15:0]                     TRIM[2:0]
                   |                                          |
          +--------v---------+   RWLR   +---------+  RDONE  +-v----------+
          |     control      |--------->| replica |-------->| trim_delay |
          | registers, ACC,  |<---------------------------------------------+ SAET
          | dummy decode,    |
          | write timer, ACT |  RDP WRP WRW        PCHB WEN SAE DR[15:0]
          +--+----------+----+------+              |
             | AR[3:0]  |    ACT    |              |
      +------v------+   |   +-------v------+   +---v-----------------------+
      | row_decoder |---+-->| 16 wl_driver |-->| 16 column                 |
      | ROWSEL_B    |   |   | WL RWL FB    |   | 16 cell7t, precharge,     |--> Q[15:0]
      +-------------+   |   | VDDW         |   | write_driver, sense_amp   |
                        |   +--------------+   +-------------+-------------+
                        |   +------------+                   | VSSA
                        +-->| array_bias |<------------------+
                            +------------+
```

## Ports

| port | direction | function |
|---|---|---|
| CLK | in | a rising edge with EN high starts an access |
| EN | in | access enable, sampled at the rising edge |
| WE | in | 1 writes D to word A, 0 reads word A |
| A[3:0] | in | word address, sampled at the rising edge |
| D[15:0] | in | write data, sampled at the rising edge |
| Q[15:0] | out | read data, held until the next read; a write leaves it unchanged |
| TRIM[2:0] | in | sense delay code from fuses, static; 0 is the fastest |
| VDD, VSS | supply | one supply for array and periphery |

## Operation

A rising clock edge with EN high sets the access latch and raises ACT, which turns on the array
footer while the address decodes, so VSSA is back at VSS before any word line rises. A read raises
WL and RWL of the selected row. The replica word line starts from the dummy decode's done signal,
and the replica bitline, its detector and the trim delay then give SAE, which fires the 16 sense
amplifiers and ends the row pulse. A write first lowers FB of the selected row, then raises WL and
lowers its VDDW, and puts them back in the reverse order when the write timer ends the pulse. The
write timer is made of NMOS stacks, so it tracks the NMOS-limited write of 0 and lasts at least
4 ns at the slow, cold corners. ACT falls once precharge has restored the bitlines, and the
array's leakage then charges VSSA until the clamp of array_bias carries it.

## Results

Each figure names the run that made it. "signoff sim" runs are single benches of the
configuration at one corner, on the schematic, run while designing this cut. "CI run" is
`.ci/run` on a clean clone of commit 6115e49 with an empty HOME, on the schematic. It ended
SIGNOFF FAIL on the checkerboard and walking_one rows, which now stand in signoff/pending, and
the planted sense-amplifier fault was caught.

| row | limit | result | corners | run |
|---|---|---|---|---|
| function_tt | 0 bits | 0 wrong bits | tt_1p20V_25C | CI run |
| checkerboard (with retention) | 0 bits | 0 wrong bits, **8 at ff** (first read after the writes) | all five | CI run |
| inverse_checkerboard | 0 bits | 0 wrong bits | all five | CI run |
| walking_one | 0 bits | 0 at ss and sf, **2 at tt and fs, 15 at ff** (first read after the writes) | all five | CI run |
| vssa_at_wordline (project row) | within 20 mV | 0.43 to 2.35 mV | all five | CI run |
| VSSA at the end of the 50 us standby | | 7.6 mV (ss), 68 (sf), 68 (tt), 184 (fs), 369 (ff) | all five | CI run, checkerboard |
| access_time, access_time_fused | 4.0 ns | 2.30 to 2.32 ns (tt), 3.38 to 3.41 (ss), 1.79 to 1.80 (ff), 2.79 to 2.81 (sf), 2.95 to 2.98 (fs), every sample fused and picked at code 1 | all five, 3 samples each | CI run |
| write_margin | 150 mV, mean - 3 sigma | 184.6 mV (ss), 285.9 (sf), 526.1 (fs), 589.6 (tt), 797.0 (ff) | all five, 100 samples each | CI run |
| write_margin_every_sample (project row) | 0 mV | lowest sample 195.6 mV | all five | CI run |
| read_snm | 60 mV, mean - 3 sigma | 115.9 mV (ss), 123.8 (fs), 143.7 (ff), 150.7 (sf), 195.9 (tt) | all five, 100 samples each | CI run |
| read_snm_every_sample (project row) | 0 mV | lowest sample 119.8 mV | all five | CI run |
| sa_offset_sigma | 12 mV | 11.4 mV | tt_1p20V_25C, 100 samples | CI run |
| replica_slow_side (project row) | 0 mV | 27.4 mV (ss), 25.2 mV (sf) | ss_1p08V_m40C, sf_1p08V_m40C | CI run |
| write_pulse, write_assist_drop (project rows) | 4 ns, 0.4 V | 4.92 ns and 0.59 V (ss), 4.16 ns and 0.54 V (sf) | ss_1p08V_m40C, sf_1p08V_m40C | CI run |
| read_energy | 2.5 pJ | 2.23 pJ | tt_1p20V_25C | CI run |
| write_energy | 2.5 pJ | 1.54 pJ | tt_1p20V_25C | CI run |
| standby_leakage | 1.5 nA a bit | **2.49 nA a bit** (all 0s, VSSA at 363 mV), 2.31 (all 1s), unmet | ff_1p32V_85C | CI run |
| model_split, trim rows | | not built | | |

The first read after a run of writes returns wrong bits at ff, and at tt and fs in the walking
pattern, while every later read is right. The cause is not found yet, and the checkerboard and
walking_one rows stand in signoff/pending (doc/notes/benches.md). The cells meet their share of
the leakage budget, 0.72 nA a cell at the settled VSSA of 369 mV, but the periphery draws 414 nA
against the 120 nA planned for it, and the clamp's own gate current is 85 nA of that
(doc/notes/leakage.md). The sense timing is not yet where the plan puts it: on a nominal part the
slow-side split at SAE at code 0 is about 35 mV at tt but 110 to 130 mV at ss cold, because the
replica path is made of cell-tracking delays, which slow about twice from tt to ss, while the row
path is made of gates, which slow about 1.45 times (doc/notes/read_path.md).

## Getting started

You need the tools of the chip machine image: ngspice 45, KLayout, Magic and Netgen, the
ihp-sg13g2 PDK under `PDK_ROOT` (default /opt/pdk), Python 3 with numpy, pytest and the klayout
module, GNU make, and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
miss stands in signoff/pending, and this cut ends there.

| command | what it does |
|---|---|
| `make` | regenerates the top level and the whole-macro benches, then runs the main job: the checkerboard bench on the whole macro at the typical corner |
| `make test` | the unit tests, the column layout, then `signoff run` on every configuration in signoff/, then the pending list and the core-minutes of every bench; this is what CI runs |
| `make bench BENCH=rsnm CORNER=fs_1p08V_85C` | one bench at one corner while you design |
| `make layout` | draws the column (build/gds/column.gds), runs the own LU.b and wide-line checks, and writes the schematic that LVS compares it with |
| `make crossing` | the shortest bench of each block and the checkerboard at the crossings of the corners (ss 1.08 V 85 C, ff 1.32 V -40 C, ff 1.08 V 85 C) |

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file; sram16x16.sp is typed out by scripts/gen_top.py |
| benches/ | ngspice decks; the whole-macro decks and their vector files are typed out by scripts/gen_benches.py |
| layout/ | the column's klayout.db script, the own rule checks and the picture script |
| scripts/ | bench generators, the pattern check, the trim march of the access bench, and the SNM, write-margin and offset extractions |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests of every measurement the project writes; own inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the design review table and a note for each block and design failure |

## CPU time

`make test` prints the core-minutes of every bench at the end of each sign-off run. The spec check
of the CI run took 106 minutes of wall time on 8 cores and 745 core-minutes, and the whole run 108
minutes, so it is far above the aim of 200 core-minutes and near CI's limit of 120 minutes. A whole-macro cycle of this
cut costs about twice the first landing's, and the checkerboard deck, with its long step and the
breakpoints ahead of every input change, about three times the inverse deck (doc/notes/benches.md).
The leakage deck, which ran last and alone for about 20 minutes, now takes breakpoints only ahead of
each restart.

| bench | ngspice runs | core-minutes, CI run |
|---|---|---|
| checkerboard | 5 | 205.1 |
| inverse | 5 | 180.0 |
| access | 15 | 168.1 |
| walking | 5 | 97.6 |
| write_margin | 500 | 32.5 |
| leakage | 1 | 17.6 |
| write_timing | 5 | 17.5 |
| sa_offset | 100 | 11.2 |
| rsnm | 500 | 10.1 |
| energy | 1 | 4.0 |
| column | 2 | 0.7 |
| total | 1139 | 744.5 |
