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

RESULTS_TABLE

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

CORE_MINUTES
