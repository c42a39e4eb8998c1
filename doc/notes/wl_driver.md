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

This is not fixed yet. The WL stage needs about four times the pull-up width and a taper ahead
of it, which adds about 1 nA of standby leakage a row at ff_1p32V_85C unless the pull-up is
stacked with a device gated by SEL_B. The delay chain ahead of PCHB (PDL in control) must grow with it. The replica word line RWLR now carries four such gates
(about 26 fF) and its driver in control needs the same review. The other rows in the
write_timing bench are still loaded with 12 fF estimates and must be raised to match the cell.
