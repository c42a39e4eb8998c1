# sram16x16 datasheet

sram16x16 is a 16-word by 16-bit single-port SRAM hard macro for IHP SG13G2. It runs from one
supply of 1.08 to 1.32 V between -40 and 85 C, built from sg13_lv devices, and starts one access
at each rising clock edge at up to 100 MHz. The bit cell is the feedback-cutting 7T cell, written
from BLB alone with its inverter loop opened. Sense enable comes from a replica bitline through a
3-bit delay, whose code you fuse for each part from the march of the trim engine that comes with
the macro.

Every figure below names the run that made it and whether it comes from the model, the schematic
or the extracted column. "CI run" is the clean-clone sign-off run of commit 898c441, in which
every whole-macro bench simulated the extracted column in all 16 places with the schematic
periphery (README, Results).

![drawn column](column.png)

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

## Timing

Every input is sampled by the macro's own registers at the rising edge of CLK, so the chip's
flip-flops can drive it directly. Q of a read changes once, within the access time, and holds
until the next read.

```
                            tS |<->|
CLK        ________________________/~~~~~~~~~~~~~~~~~~~\___________________/~~~~~~~
EN WE A D  === don't care =====X####X====== don't care ================X###########
                                   |<tH
Q, read    == previous read data ==================X== data of this read ==========
                                   |<---- tACC ---->|
Q, write   ==================== unchanged by the write ============================
```

In the diagram, # marks the window in which EN, WE, A and D must hold the value that the edge samples.

| parameter | symbol | min | max | unit | shown by |
|---|---|---|---|---|---|
| clock period | tCK | 10 | | ns | every whole-macro bench |
| setup of EN, WE, A, D | tS | 1.0 | | ns | setup_hold, register_capture rows |
| hold of EN, WE, A, D | tH | 0.2 | | ns | setup_hold, register_capture rows |
| clock to half-swing Q into 10 fF | tACC | | 4.0 | ns | access_time row |
| access latch back at rest before the next edge | | 1.0 | | ns | write_cycle_slack rows |

A read raises the selected row's WL and RWL, the replica and trim delay fire the 16 sense
amplifiers, and SAE ends the row pulse. A write lowers the row's FB, raises WL, lowers its VDDW
by at least 0.4 V for at least 4 ns at the cold corners, and puts them back in the reverse order.
Between accesses, unless the enable register's master holds EN high, the array's footer is off and
VSSA rises until the array bias clamp carries the leakage.

## Results at each corner

| figure | limit | tt_1p20V_25C | ss_1p08V_m40C | ff_1p32V_85C | sf_1p08V_m40C | fs_1p08V_85C | source |
|---|---|---|---|---|---|---|---|
| checkerboard with retention, inverse, walking one (wrong bits) | 0 | 0 | 0 | 0 | 0 | 0 | extracted, CI run |
| access time at the picked code (ns, 3 samples) | 4.0 | 2.82 to 2.83 | **4.14 to 4.15** | 2.18 | 3.43 to 3.44 | 3.63 to 3.64 | extracted, CI run |
| code picked and fused (3 samples) | | 1 | 1 | 1 | 1 | 1 | extracted, CI run |
| read SNM, mean - 3 sigma of 100 samples (mV) | 60 | 193.9 | 111.9 | 139.7 | 147.1 | 120.6 | schematic cell, CI run |
| write margin, mean - 3 sigma of 100 samples (mV) | 150 | 596.1 | 187.7 | 810.6 | 291.0 | 542.4 | schematic cell, CI run |
| VSSA as the word line reaches half VDD (mV) | 20 | 4.74 | 2.83 | 11.78 | 5.26 | 5.42 | extracted, CI run |
| write pulse (ns) | 4 | | 5.16 | | 4.36 | | schematic blocks, CI run |
| VDDW drop in a write (V) | 0.4 | | 0.59 | | 0.54 | | schematic blocks, CI run |
| access latch at rest before the next edge (ns) | 1 | 4.61 | 2.03 | 5.36 | 3.22 | 3.28 | schematic blocks, CI run |

At ss, 1.08 V, 85 C the checkerboard with inputs at the setup and hold limits reads right and the
access latch is back at rest 1.55 ns before the next edge (CI run). The access time at ss is over
its limit and is listed in the sign-off pending list with its best figure.

| figure | limit | value | corner | source |
|---|---|---|---|---|
| standby leakage, settled | 1.5 nA a bit | 1.47 nA a bit | ff_1p32V_85C | extracted, CI run |
| read energy | 2.5 pJ | **3.05 pJ** | tt_1p20V_25C | extracted, CI run |
| write energy | 2.5 pJ | 1.86 pJ | tt_1p20V_25C | extracted, CI run |
| sense amplifier offset sigma, untrimmed | 12 mV | 10.4 mV | tt_1p20V_25C, 100 samples | schematic, CI run |

The leakage figure is the largest of four states with the clock stopped low and EN and WE low,
each after a read of word 15 that leaves Q at the stored value: every word 0 and every word 1,
each with A and D still at the levels of that read, and with A at 0 and D at the complement of the
stored word. The figure covers the clock stopped low with EN low. While the enable register's
master holds EN high (the clock stopped low with EN high, or stopped high after an edge with EN
high) the footer stays on, and the standby current fails the 1.5 nA a bit limit.

![access and split against code](access_code.png)

## Trim codes

TRIM adds a delay between the replica's detector and SAE, in steps of one unit delay, each a
copy of the cell's read stack discharging a small load, so that a step tracks the read current.

The table gives, for each code, the delay of SAE from the row pulse start (RDP at half VDD) and
the slow-side split at SAE of a nominal part. Both come from the split model, whose parameters are
fitted to block runs at each corner (model bench, runs build/int/model5/CORNER, extracted column).
The whole macro's own split at the chosen code in the same runs is within 10.4 % of the model at every corner
(plot below).

| code | tt_1p20V_25C | ss_1p08V_m40C | ff_1p32V_85C | sf_1p08V_m40C | fs_1p08V_85C |
|---|---|---|---|---|---|
| 0 | 537 ps, 28.7 mV | 785 ps, 22.4 mV | 432 ps, 47.4 mV | 629 ps, 19.3 mV | 688 ps, 31.5 mV |
| 1 | 567 ps, 37.7 mV | 818 ps, 28.8 mV | 464 ps, 60.8 mV | 660 ps, 26.1 mV | 727 ps, 40.1 mV |
| 2 | 599 ps, 48.3 mV | 853 ps, 36.6 mV | 498 ps, 77.1 mV | 693 ps, 34.4 mV | 767 ps, 50.1 mV |
| 3 | 633 ps, 60.9 mV | 889 ps, 45.1 mV | 534 ps, 96.3 mV | 726 ps, 43.9 mV | 812 ps, 62.3 mV |
| 4 | 671 ps, 76.3 mV | 933 ps, 56.8 mV | 573 ps, 119.5 mV | 766 ps, 56.5 mV | 857 ps, 76.1 mV |
| 5 | 707 ps, 92.6 mV | 969 ps, 67.6 mV | 610 ps, 143.5 mV | 801 ps, 68.8 mV | 905 ps, 92.0 mV |
| 6 | 744 ps, 111.1 mV | 1010 ps, 80.5 mV | 648 ps, 171.4 mV | 839 ps, 83.0 mV | 954 ps, 109.6 mV |
| 7 | 781 ps, 130.6 mV | 1047 ps, 93.2 mV | 684 ps, 199.3 mV | 874 ps, 97.8 mV | 1002 ps, 128.7 mV |

The second table gives the code that 1000 model parts (seed 1) fuse when the march runs at the
corner itself. A part is fused once, at its test condition, and then runs over the whole range.
How much of the split a part fused at 1.20 V and 25 C keeps at the cold corners is not yet
covered here.

| fused code | tt_1p20V_25C | ss_1p08V_m40C | ff_1p32V_85C | sf_1p08V_m40C | fs_1p08V_85C |
|---|---|---|---|---|---|
| 1 | 80.5 % | 60.6 % | 97.0 % | 41.1 % | 87.5 % |
| 2 | 16.7 % | 28.2 % | 3.0 % | 36.9 % | 11.0 % |
| 3 | 2.6 % | 9.0 % | 0.0 % | 18.8 % | 1.5 % |
| 4 | 0.2 % | 2.0 % | 0.0 % | 2.8 % | 0.0 % |
| 5 | 0.0 % | 0.2 % | 0.0 % | 0.4 % | 0.0 % |

![model and macro split against code](model_split.png)

The engine in rtl/ marches the codes from 0 up on each part, writing and reading word 15 as FFFF
and then as 0000 at each code. The code to fuse is its first passing code plus one. A part whose
first pass is code 7, or that never passes, is flagged as having no code left. The trim engine's
user guide (rtl/README.md) has its ports and sequence.

## Leakage and energy by block

These tables come from the block_leakage bench, which powers every block from a supply of its
own, on the schematic blocks with the drawn column's wire loads as capacitors, so their totals
differ from the extracted figures above. The standby table is signoff sim of this cut at
ff_1p32V_85C (run bl_final), after a write and a read of word 5 with the clock stopped low and EN
low. The energy table names its run in doc/notes/energy.md.

| block | standby at ff_1p32V_85C (nA) |
|---|---|
| 256 cells, all paths | 90.3 |
| control | 85.1 |
| 16 sense amplifiers and Q drivers | 68.5 |
| 16 wl_driver | 60.8 |
| 16 precharge and write drivers | 20.3 |
| trim_delay | 19.1 |
| row_decoder | 15.6 |
| replica | 9.3 |
| array_bias | 4.7 |
| whole macro | 373.8 (1.46 nA a bit) |

| block | write at tt_1p20V_25C (pJ) | read at tt_1p20V_25C (pJ) |
|---|---|---|
| control | 1.238 | 0.906 |
| 16 sense amplifiers with latches and Q drivers | 0.014 | 1.018 |
| 16 precharge and write drivers | 0.502 | 0.372 |
| 16 row drivers, with the cells' VDDW | 0.546 | 0.179 |
| row decoder | 0.054 | 0.000 |
| replica | 0.024 | 0.063 |
| trim delay | 0.000 | 0.019 |
| cells on their own VDD | 0.133 | 0.002 |
| array bias | 0.001 | 0.001 |
| total | 2.512 | 2.560 |

## Margins

| corner | read SNM mean (mV) | sigma | lowest sample | write margin mean (mV) | sigma | lowest sample |
|---|---|---|---|---|---|---|
| tt_1p20V_25C | 226.4 | 10.8 | 199.3 | 622.8 | 8.9 | 592.4 |
| ss_1p08V_m40C | 153.0 | 13.7 | 117.0 | 257.0 | 23.1 | 200.5 |
| ff_1p32V_85C | 174.4 | 11.6 | 143.6 | 832.7 | 7.4 | 815.7 |
| sf_1p08V_m40C | 186.4 | 13.1 | 152.5 | 369.6 | 26.2 | 299.7 |
| fs_1p08V_85C | 154.2 | 11.2 | 125.1 | 562.2 | 6.6 | 547.8 |

Each corner has 100 mismatch samples of the schematic cell (CI run). Read SNM is taken in read
bias, with the row's real drivers and Q2 at the level that a write of 0 leaves. Write margin is the
word-line headroom below VDD at which both values are still written, with the row's own write
assist and pulse.

![read butterfly of the worst sample](read_butterfly.png)

![write margin distribution](write_margin.png)
