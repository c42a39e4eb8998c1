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
sense amplifier and Q driver) is drawn by a klayout.db script from the kit's PCells, and every
whole-macro bench simulates it extracted, with the schematic periphery. The column's schematic
carries the extracted wire loads as capacitors (18.9 fF on each bitline, a third of it to the other
bitline), so a run with `--schematic` sees the same loads.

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

Each figure names the run that made it. "CI run" is `.ci/run` on a clean clone of commit e7ccf4c
with an empty HOME, in which every whole-macro bench simulated the extracted column with the
schematic periphery. That run failed: the walking bench at sf_1p08V_m40C stopped on 'timestep too
small' inside the clock's input buffer, because e7ccf4c ran the three pattern decks without a
standby by the trapezoidal rule. Every deck is back on Gear in the cut that follows it, whose own
CI run has not been made. The drawn column's configuration ended SIGNOFF PASS, and both planted
faults were caught.

| row | limit | result | corners | run |
|---|---|---|---|---|
| function_tt, checkerboard (with retention) | 0 bits | 0 wrong bits | all five | CI run |
| inverse_checkerboard | 0 bits | 0 wrong bits | all five | CI run |
| walking_one | 0 bits | 0 wrong bits at tt, ss, ff and fs; **no figure at sf** (time step, see above) | all five | CI run |
| column_patterns (column configuration) | 0 bits | 0 wrong bits | all five | CI run |
| vssa_at_wordline (project row) | within 20 mV | 2.21 to 9.30 mV | all five | CI run |
| access_time, access_time_fused | 4.0 ns | 2.82 to 2.84 ns (tt), **4.11 to 4.14 (ss), unmet**, 2.18 to 2.19 (ff), 3.42 to 3.44 (sf), 3.64 to 3.66 (fs); every sample picked and fused code 1 | all five, 3 samples each | CI run |
| write_margin | 150 mV, mean - 3 sigma | 186.8 mV at ss, lowest sample 195.6 mV | all five, 100 samples each | CI run |
| read_snm | 60 mV, mean - 3 sigma | 111.9 mV at ss, lowest sample 117.0 mV | all five, 100 samples each | CI run |
| sa_offset_sigma | 12 mV | 10.4 mV | tt_1p20V_25C, 100 samples | CI run |
| replica_slow_side (project row) | 0 mV | 23.5 mV (ss), 21.3 (sf) | ss, sf cold | CI run |
| write_pulse, write_assist_drop (project rows) | 4 ns, 0.4 V | 4.95 ns and 0.59 V (ss), 4.17 ns and 0.54 V (sf) | ss, sf cold | CI run |
| standby_leakage | 1.5 nA a bit | 1.42 nA a bit (every bit 1), 1.40 (every bit 0), settled | ff_1p32V_85C | CI run; signoff sim, build/int/leak |
| read_energy | 2.5 pJ | **2.84 pJ, unmet** | tt_1p20V_25C | CI run |
| write_energy | 2.5 pJ | 1.78 pJ | tt_1p20V_25C | CI run |
| checkerboard_ss_hot (project row, crossing) | 0 bits | **32 wrong bits, two writes raised no word line** | ss, 1.08 V, 85 C | signoff sim, build/crossing |
| model_split, trim rows | | not built | | |

On the extracted column the split at SAE at code 0 is 18 to 33 mV at tt and ss, and a trim step is
9.3 to 12.2 mV at ss, 12.5 to 14.9 at tt and 15.8 to 18.8 at ff (trim_steps, signoff sim, run
build/int/blocks2). The read at ss is slower than on the 8 fF estimate, and the read energy higher
(doc/notes/read_path.md, doc/notes/energy.md). The crossing runs are in doc/notes/crossing.md.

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

`make test` runs both configurations at once and prints the core-minutes of every bench at the
end. Each run reports the processor time of its own ngspice (scripts/cpu_seconds.py), so runs that
share the cores no longer count high. The CI run took 673 core-minutes against the aim of 200:

| bench | ngspice runs | core-minutes, CI run |
|---|---|---|
| access | 15 | 180.5 |
| checkerboard | 5 | 153.2 |
| column_patterns (column configuration) | 5 | 97.3 |
| inverse | 5 | 83.1 |
| walking | 5 | 71.2 |
| write_margin | 500 | 30.1 |
| leakage | 1 | 18.2 |
| write_timing | 5 | 15.0 |
| sa_offset | 100 | 12.0 |
| rsnm | 500 | 8.3 |
| energy | 1 | 3.8 |
| column | 2 | 0.7 |
| total | 1144 | 673.4 |

inverse, walking and column_patterns ran by the trapezoidal rule in that run and are back on Gear,
which needs about a quarter more time points. A whole-macro cycle costs about 32 s of processor
time, nearly all of it in the kit's PSP device equations (doc/notes/benches.md).
