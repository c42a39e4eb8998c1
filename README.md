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
WL and RWL of the selected row. The replica word line starts from its own copy of the dummy decode's last gate,
and the replica bitline, its detector and the trim delay then give SAE, which fires the 16 sense
amplifiers and ends the row pulse. A write first lowers FB of the selected row, then raises WL and
lowers its VDDW, and puts them back in the reverse order when the write timer ends the pulse. The
write timer is made of NMOS stacks, so it tracks the NMOS-limited write of 0 and lasts at least
4 ns at the slow, cold corners. The end of the write pulse resets the access latch, and the latch
reset puts the timer back to rest while FB trails, so every access is back at rest more than 1 ns
before the next edge. ACT falls once precharge has restored the bitlines, unless the enable
register's master holds EN high, and the array's leakage then charges VSSA until the clamp of
array_bias carries it.

## Input timing

Every input is sampled at the rising clock edge by the macro's own registers, which the chip's
flip-flops can drive directly.

| parameter | limit | shown by |
|---|---|---|
| setup time of EN, WE, A and D | 1.0 ns | checkerboard and write_timing benches, every corner and ss, 1.08 V, 85 C |
| hold time of EN, WE, A and D | 0.2 ns | the same benches |
| clock period | 10 ns | every whole-macro bench |

Those benches hold each input at its sampled value from 1.0 ns before the edge to 0.2 ns after
it and drive its complement between (rows setup_hold and register_capture). TRIM is static.

## Results

Each figure names the run that made it. "CI run" is `.ci/run` on a clean clone of commit 898c441
with an empty HOME, in which every whole-macro bench simulated the extracted column in all 16
places with the schematic periphery. It ended with exit 0 in 93 minutes on 8 cores. The macro's
configuration ended SIGNOFF OPEN, every failed row being on the pending list, and the drawn
column's configuration SIGNOFF PASS. All four planted faults were caught. The clone had no
shared folder beside it, so its lock check had nothing to compare.

| row | limit | result | corners | run |
|---|---|---|---|---|
| function_tt, checkerboard (with retention) | 0 bits | 0 wrong bits | all five | CI run |
| inverse_checkerboard | 0 bits | 0 wrong bits | all five | CI run |
| walking_one | 0 bits | 0 wrong bits | all five | CI run |
| checkerboard_ss_hot, setup_hold, setup_hold_ss_hot (project rows) | 0 bits | 0 wrong bits | all five, and ss, 1.08 V, 85 C | CI run |
| column_read_write (column configuration, the drawn column alone) | 0 reads | 0 wrong reads | all five | CI run |
| vssa_at_wordline (project row) | within 20 mV | 2.83 to 11.78 mV | all five | CI run |
| access_time, access_time_fused | 4.0 ns | 2.82 to 2.83 ns (tt), **4.14 to 4.15 (ss), unmet**, 2.18 (ff), 3.43 to 3.44 (sf), 3.63 to 3.64 (fs); every sample picked and fused code 1 | all five, 3 samples each | CI run |
| write_margin | 150 mV, mean - 3 sigma | 187.7 mV at ss, lowest sample 200.5 mV | all five, 100 samples each | CI run |
| read_snm | 60 mV, mean - 3 sigma | 111.9 mV at ss, lowest sample 117.0 mV | all five, 100 samples each | CI run |
| sa_offset_sigma | 12 mV | 10.4 mV | tt_1p20V_25C, 100 samples | CI run |
| replica_slow_side (project row) | 0 mV | 23.5 mV (ss), 21.3 (sf) | ss, sf cold | CI run |
| write_pulse, write_assist_drop (project rows) | 4 ns, 0.4 V | 5.16 ns and 0.59 V (ss), 4.36 ns and 0.54 V (sf) | ss, sf cold | CI run |
| write_cycle_slack (project rows) | 1 ns | 2.03 ns (ss), 3.22 (sf), 3.28 (fs), 4.61 (tt), 5.36 (ff), 1.55 (ss, 1.08 V, 85 C) | all five, and ss, 1.08 V, 85 C | CI run |
| register_capture (project rows) | 0 registers | 0 everywhere | all five, and ss, 1.08 V, 85 C | CI run |
| standby_leakage | 1.5 nA a bit | 1.47 nA a bit, the worst of four settled states with the clock stopped low and EN low, with A and D held and parked (datasheet) | ff_1p32V_85C | CI run |
| read_energy | 2.5 pJ | **3.05 pJ, unmet** | tt_1p20V_25C | CI run |
| write_energy | 2.5 pJ | 1.86 pJ | tt_1p20V_25C | CI run |
| model_split | 15 % | 5.6 % (tt), 8.2 (ss), 10.4 (ff), 3.1 (sf), 4.4 (fs), the model against the whole macro, nominal, at the chosen code (2 at sf, 1 elsewhere) | all five | CI run |
| trim_bench | 0 checks | 0 failures over 9 edge parts and 1000 model draws | RTL, once | CI run |
| trim_reset | 0 outputs | 0 unknown outputs | RTL, once | CI run |
| trim_route, trim_setup_slack, trim_hold_slack | 0 markers, 0 ns, 0 ns | 0 violations, 5.05 ns setup and 0.086 ns hold slack over the slow and fast corners with a 5 % derate | stock flow, once | CI run |

The replica word line carries the wire of a drawn replica column and starts from its own copy
of the dummy decode's last gate (doc/notes/replica.md), so the read at ss stays at 4.14 to 4.15 ns
(4.13 to 4.16 ns in the CI run of ae08158), and the read energy rose by the wire's charge
(doc/notes/energy.md). The rows of the column's own configuration and the crossing runs are
described in doc/notes/layout.md and doc/notes/crossing.md. The read at ss is slower than on the
8 fF estimate, and the read energy higher (doc/notes/read_path.md, doc/notes/energy.md). Hand runs
at ss, 1.08 V, 85 C put 8 ps of the read word line's delay on the register input delays and the
master clock gate that set the hold time, which also add about 9 nA to the standby current
(doc/notes/write_loop.md).

## Getting started

You need the tools of the chip machine image: ngspice 45, KLayout, Magic and Netgen, Icarus
Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow),
the ihp-sg13g2 PDK under `PDK_ROOT` (default /opt/pdk), Python 3 with numpy, scipy, pytest and the
klayout module, GNU make, and `signoff`, the project's sign-off command. The datasheet's plots
also need matplotlib (`python3 scripts/datasheet_plots.py RUN_FOLDER`). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
miss stands in signoff/pending, and this cut ends there.

| command | what it does |
|---|---|
| `make` | regenerates the top level and the whole-macro benches, draws the column, then runs the main job: the checkerboard bench on the whole macro at the typical corner (about 12 minutes, with a second run at 85 C for the rows held there) |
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
| scripts/ | bench generators, the pattern check, the trim march of the access bench, the SNM, write-margin and offset extractions, the trim engine's bench, reset test and flow, and the datasheet's plots |
| model/ | the split model, its command bench and its parameters at each corner |
| rtl/ | the trim engine in SystemVerilog |
| flow/ | the trim engine's settings for the stock OpenROAD flow |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests of every measurement the project writes; own inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the datasheet, the design review table and a note for each block and design failure |

## Planted faults

Each fault is a patch that signoff applies to a copy of the project, and each must make its row fail.

| patch | slip | row that must fail |
|---|---|---|
| tests/faults/sense_pair_width.patch | the sense amplifier's input pair at a tenth of its width | sa_offset_sigma |
| tests/faults/rwl_via_on_fb_track.patch (column configuration) | the RWL via of the drawn cell on the FB track | lvs |
| tests/faults/access_devices_schematic_only.patch | the cell's access devices shortened in the schematic, the drawn column left as it is | model_split |
| tests/faults/trim_first_pass.patch | the trim engine fuses its first passing code without the step above it | trim_bench |

## CPU time

`make test` runs both configurations at once and prints the core-minutes of every bench at the
end. Each run reports the processor time of its own ngspice (scripts/cpu_seconds.py), so runs that
share the cores do not count high. The CI run of b960555 took 71 minutes of wall time and 390.0
core-minutes (387.6 for the macro, 2.4 for the column), against the aim of 30 minutes and about
200 core-minutes and the bound of 60 minutes. Nothing else ran on the machine during that run.

| bench | runs | core-minutes, CI run of b960555 | CI run of 898c441 | CI run of ae08158 |
|---|---|---|---|---|
| access | 15 | 109.8 | 133.6 | 94.6 |
| checkerboard | 6 | 82.2 | 111.3 | 77.1 |
| inverse | 5 | 54.4 | 71.1 | 50.8 |
| walking | 5 | 48.7 | 57.7 | 43.0 |
| write_margin | 500 | 24.4 | 32.2 | 19.0 |
| model | 5 | 24.6 | 28.7 | |
| leakage | 1 | 16.4 | 20.8 | 10.6 |
| write_timing | 6 | 9.5 | 11.8 | 9.3 |
| rsnm | 500 | 7.9 | 10.6 | 6.9 |
| sa_offset | 100 | 5.9 | 6.7 | 4.8 |
| column (both configurations) | 7 | 3.1 | 4.3 | 3.3 |
| energy | 1 | 2.2 | 2.4 | 2.0 |
| trim benches | 3 | 1.0 | 1.0 | |
| total | 1154 | 390.0 | 492.2 | 321.3 |

The runs of b960555 and 898c441 simulate the same circuit with the same decks. The cell benches
(rsnm, write_margin, sa_offset), whose decks and cells have not changed since ae08158, took 14 to
34 % more processor time in the run of 898c441 than in that of b960555, and 40 to 69 % more than
in that of ae08158. The processor time of a run on this machine therefore varies by that much from
one CI run to the next, and the 40 % more that the whole-macro decks took in the run of 898c441
than in that of ae08158 is that variance, not the design.

In the run of b960555 the rows took 58 minutes and the planted faults 12.7 more. The rows ahead of
standby_leakage keep all eight cores busy until about 41 minutes; signoff starts the runs in the
order of the rows, so the leakage run (16.4 core-minutes) and the checkerboard at ss, 1.08 V,
85 C (12.6) start then and end the rows with most cores idle. Most of the faults' time is the
model's fault, whose five model runs go two at a time, about 4.2 minutes each. The model bench
runs its offset search beside its path runs (544af6d), which took a model
run at ss_1p08V_m40C from about 4.7 to 3.9 minutes of wall time on a free machine (signoff sim,
same figures); the faults took 761 s against 812 in the run of 210cbcf. doc/notes/benches.md has
the analysis against 60 minutes.
