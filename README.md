# sram16x16

sram16x16 is a 16-word by 16-bit single-port SRAM hard macro for IHP SG13G2, built from sg13_lv
devices and run from one supply of 1.08 to 1.32 V between -40 and 85 C. One access starts at each
rising clock edge at 100 MHz. The bit cell is the feedback-cutting 7T cell of Aly and Bayoumi
("Low-Power Cache Design Using 7T SRAM Cell", IEEE Transactions on Circuits and Systems II, vol. 54,
no. 4, April 2007): an extra NMOS opens the inverter loop during a write, so the cell is written
from BLB alone. Sense enable comes from a replica bitline through a 3-bit delay that production
trims, so each part is fused to its own sense timing.

This is the first transistor-level cut. Every block is a hand-written SPICE subcircuit and every
figure below comes from the schematic. Nothing is drawn yet.

```
            CLK EN WE A[3:0] D[15:0]                     TRIM[2:0]
                   |                                          |
          +--------v---------+   RWLR   +---------+  RDONE  +-v----------+
          |     control      |--------->| replica |-------->| trim_delay |
          | registers, ACC,  |<---------------------------------------------+ SAET
          | dummy decode,    |
          | write timer      |  RDP WRP WRW        PCHB WEN SAE DR[15:0]
          +--+----------+----+------+              |
             | AR[3:0]  |           |              |
      +------v------+   |   +-------v------+   +---v-----------------------+
      | row_decoder |---+-->| 16 wl_driver |-->| 16 column                 |
      | ROWSEL_B    |       | WL RWL FB    |   | 16 cell7t, precharge,     |
      +-------------+       +--------------+   | write_driver, sense_amp   |--> Q[15:0]
                                               +---------------------------+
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

## Results

Every figure is from the schematic, with the run that made it. "CI run 0d2a3d4" is `.ci/run` on a clean
clone of commit 0d2a3d4 with an empty HOME: the unit tests, then a whole `signoff run` of this
configuration (with the KLU solver), which ended SIGNOFF OPEN. In it the test-condition march of one
access sample (sf_1p08V_m40C, sample 3) stopped on its time step and ran again at a tighter tolerance
(doc/notes/benches.md). A row that is not met stands in signoff/pending with its reason.

| row | limit | result | corners | run |
|---|---|---|---|---|
| function_tt, checkerboard | 0 bits | 0 wrong bits, highest unselected WL 9 to 16 mV | all five | CI run 0d2a3d4 |
| inverse_checkerboard | 0 bits | 0 wrong bits | all five | CI run 0d2a3d4 |
| walking_one | 0 bits | 0 wrong bits | all five | CI run 0d2a3d4 |
| access_time, access_time_fused | 4.0 ns | 2.48 to 2.52 ns at code 1, 3 samples | tt_1p20V_25C | CI run 0d2a3d4 |
| access_time, access_time_fused | 4.0 ns | 1.89 to 1.90 ns at code 1, 3 samples | ff_1p32V_85C | CI run 0d2a3d4 |
| access_time, access_time_fused | 4.0 ns | 3.14 to 3.20 ns at code 1, 3 samples | sf_1p08V_m40C | CI run 0d2a3d4 |
| access_time, access_time_fused | 4.0 ns | 3.75 to 3.84 ns at code 1, 3 samples | ss_1p08V_m40C | CI run 0d2a3d4 |
| access_time, access_time_fused | 4.0 ns | 3.19 to 3.22 ns at code 1, 3 samples | fs_1p08V_85C | CI run 0d2a3d4 |
| read_snm | 60 mV, mean - 3 sigma | 124.5 mV, the lowest of the five corners | fs_1p08V_85C, 100 samples a corner | CI run 0d2a3d4 |
| read_snm_every_sample (project row) | 0 mV | lowest sample 125.1 mV | all five, 500 samples | CI run 0d2a3d4 |
| write_margin | 150 mV, mean - 3 sigma | **124.8 mV**, the lowest of the five corners | ss_1p08V_m40C, 100 samples a corner | CI run 0d2a3d4 |
| write_margin_every_sample (project row) | 0 mV | lowest sample 127.0 mV | all five, 500 samples | CI run 0d2a3d4 |
| sa_offset_sigma | 12 mV | 11.4 mV | tt, 100 samples | CI run 0d2a3d4 |
| replica_slow_side (project row) | 0 mV | 44 mV (ss), 38 mV (sf): a read of 1 splits faster than the read of a fresh 0, which the replica copies | ss_1p08V_m40C, sf_1p08V_m40C | CI run 0d2a3d4 |
| standby_leakage | 1.5 nA a bit | **22.5 nA** (all 1s), 12.5 nA (all 0s), settled | ff_1p32V_85C | CI run 0d2a3d4 |
| read_energy | 2.5 pJ | **2.51 pJ** | tt | CI run 0d2a3d4 |
| write_energy | 2.5 pJ | 1.51 pJ | tt | CI run 0d2a3d4 |
| model_split, trim rows | | not built | | |

The sense enable fires late: the slow-side split at SAE is 0.8 to 1.0 V at every code at tt, against a budget of
about 25 mV at code 0 and 12 mV a step. Every part therefore passes at code 0 and
is fused at code 1, and the trim codes move access by only about 15 ps a step. The cell reads 30 to
60 uA, three to six times the current that the sense budget assumed, and the replica detector and
the trim delay at code 0 alone take longer than the bitline needs. The standby leakage and the
write margin at ss cold conflict inside the cell (doc/notes/cell-sizing.md), so both wait for an
architecture change. The periphery leaks about 133 nA in control, decoder, row drivers and trim
delay alone, against 128 nA for the whole periphery. The leakage bench cannot split array and
periphery current, because the macro has one supply; the block figures come from the block runs in
doc/notes. The access figures are about 60 ps on the slow side of a run at reltol 1e-4
(doc/notes/benches.md).

## Getting started

You need the tools of the chip machine image: ngspice 45, the ihp-sg13g2 PDK under `PDK_ROOT`
(default /opt/pdk), Python 3 with numpy and pytest, GNU make, and `signoff`, the project's sign-off
command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
miss stands in signoff/pending, and this cut ends there.

| command | what it does |
|---|---|
| `make` | regenerates the top level and the whole-macro benches, then runs the main job: the checkerboard bench on the whole macro at the typical corner |
| `make test` | the unit tests, then `signoff run` on every configuration in signoff/, then the pending list and the core-minutes of every bench; this is what CI runs |
| `make bench BENCH=rsnm CORNER=fs_1p08V_85C` | one bench at one corner while you design |

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file; sram16x16.sp is typed out by scripts/gen_top.py |
| benches/ | ngspice decks; the whole-macro decks are typed out by scripts/gen_benches.py |
| scripts/ | bench generators, the trim march of the access bench, and the SNM, write-margin and offset extractions |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests of every measurement the project writes; own inputs in tests/cases/ |
| doc/ | the design review table and a note for each design failure |

## CPU time

`make test` prints the core-minutes of every bench at the end of each sign-off run. The table below
comes from CI run 0d2a3d4 (8 parallel runs on an 8-core machine, each single-threaded).

| bench | ngspice runs | core-minutes |
|---|---|---|
| access | 15 | 176 |
| inverse | 5 | 72 |
| write_margin | 500 | 57 |
| checkerboard | 5 | 52 |
| walking | 5 | 49 |
| sa_offset | 100 | 11 |
| leakage | 1 | 10 |
| rsnm | 500 | 6 |
| energy | 1 | 3 |
| column | 2 | 1 |
| total | 1134 | 437 |

The spec check took 63 minutes of wall time on 8 cores. The KLU solver cut the whole run from about
690 to 440 core-minutes: the default sparse solver had filled the matrix seven times over at ss cold
(doc/notes/benches.md). That is still about twice the aim of 240 core-minutes. The plan to get under
it: the access march takes 176 core-minutes in 28 transients of about 6 minutes (one a retry); the march at the
test condition (12 of them) only has to name the fused code, so it can stop at the first passing code
plus one rather than march codes 0 to 3; and the inverse bench already writes the checkerboard into
every word before its own writes, so the checkerboard reads can share its transient once the
configuration lets one deck serve both rows. A 2-core machine would need about four hours for this CI.
