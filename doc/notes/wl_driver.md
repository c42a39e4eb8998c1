# Row driver

The row driver was sized for about 12 fF on each of WL and RWL (16 small access gates plus 40 um
of wire), with a 0.8 um, 0.35 um long PMOS pull-up on each line to keep its standby leakage low.

## Slow word line with the current cell

The cell now uses a 0.6 um by 0.7 um N3, whose gate is about 6.6 fF, so a word line carries
about 110 fF instead of 12 fF. In the write_timing bench on the schematic at tt_1p20V_25C, the
read word line WL of row 5 takes about 0.5 ns from the start of its rise to half VDD, while RWL,
still loaded by small N4 gates, takes about 0.15 ns. FB carries 16 N5 gates of 1.2 um, about
50 fF, and falls through the stacked NAND more slowly than planned as well.

The slow fall also breaks the precharge order. In the same bench at ss_1p08V_m40C, WL of the read
row takes 1.0 ns from the fall of RDP to half VDD, and PCHB turns precharge back on 9 ps before
that point, because control delays PCHB by a fixed chain sized for a 12 fF word line. The rising
bitlines then couple WL back above half VDD for about 30 ps.

In the whole macro at tt_1p20V_25C (checkerboard bench, schematic, with the cell sizes of that
time) the reads of words 3 to 15 all returned 0xFFFF, 104 wrong bits, while the read word lines
still fell slowly into the next precharge. The WL output stage is now an inverter of a 2.4 um by 0.18 um PMOS and a 1.2 um
NMOS, and the gate ahead of it is twice as wide. The same bench then read every bit correctly.
The longer pull-up costs about 3 nA of standby leakage a row at ff_1p32V_85C. The replica word
line RWLR now drives only N4 gates, and the other rows of the write_timing bench still carry the
old 12 fF estimates.
