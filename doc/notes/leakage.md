# Standby leakage by block

The block_leakage bench runs the whole macro with every block on a supply of its own: power-up
ramp, a write and a read of word 5, then the clock stopped low with EN low. The cells hold a
checkerboard. Each figure below is the supply current averaged from 990 us to 1 ms; the same
average from 90 to 100 us agrees with it to the seven digits that a measure keeps, for every block. The run is at
ff_1p32V_85C, nominal, schematic, with cells/cell7t.sp as it stood at the time of the run and the
single 0.15 um by 140 um clamp of the array bias.

| block | supply current (nA) | budget (nA) |
|---|---|---|
| cells, own VDD (256 cells) | 39.5 | |
| cells, through VDDW from the row drivers | 143.6 | |
| cells, through FB and the bitlines | 2.1 | |
| cells, all paths | 185.2 (0.72 a cell) | 192 (0.75 a cell) |
| control | 106.8 | |
| row_decoder | 15.6 | |
| 16 wl_driver, own | 60.8 | |
| trim_delay | 23.7 | |
| replica (16 cells, precharge and detector) | 8.5 | |
| 16 sense amplifiers and Q drivers | 93.1 | |
| 16 precharge and write drivers | 20.3 | |
| array_bias (clamp gate current) | 85.4 | |
| periphery, replica included | 414.2 | 120 |
| whole macro | 598.7 (2.34 nA a bit) | 384 (1.5 nA a bit) |

VSSA settled at 369 mV. The clamp carried 274.1 nA, of which 85.4 nA is its own gate current,
so the array's sources carry 188.7 nA (0.69 nA for each of the 272 cells on VSSA).

The row drivers' supply also feeds VDDW, so its figure in the bench (205.6 nA) includes the
cells' P2 path. The split in the table comes from a second run of the same deck with zero-volt
meters in every FB, VDDW, BL and BLB line (diagnostic only, not a product bench): 143.6 nA
entered the cells through VDDW, 1.2 nA through FB and 0.9 nA through the bitlines. Both runs used
the same cells; the row driver, trim delay and control files are those of the run, and they are
still changing.

## Where the current goes

The cells meet their budget at this bias. Most of their current enters through P2: a stored 0
holds Q2 at VDD minus an NMOS threshold, so P2 conducts from VDDW into Q and N2 carries it to
VSSA. A raised VSSA does not cut that path, because N2 is on.

The periphery is about three and a half times its budget. The largest parts are control, the sense
amplifiers with their Q drivers, the row drivers and the clamp's gate current. The clamp trades
gate current against the cells' current; the array bias note has the sizings tried.

## Attempts on the leakage row

| attempt | what changed | run | figure |
|---|---|---|---|
| 1 | first landing: large cell on plain VSS, sized for the write of 0 at cold | leakage bench, ff_1p32V_85C, schematic | 22.5 nA a bit |
| 2 | minimum-width cell with VDDW assist, VSSA clamped between accesses, replica on VSSA, DATA low between writes | block_leakage bench, ff_1p32V_85C, schematic, nominal | 2.34 nA a bit (598.7 nA) |

The second attempt leaves the cells at 0.72 nA each, inside their share. The next cut has to take about 215 nA out of the periphery: the clamp's gate current (85 nA), the sense amplifiers and Q drivers (93 nA), control (107 nA) and the row drivers (61 nA) are the largest parts.
