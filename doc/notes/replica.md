# Replica column

## Replica data that did not hold

The replica cells were first given BL = VDD and RWL = VDD, so that N4 would hold Q at 1, with FB high and WL on RWLR. At tt_1p20V_25C (replica bench, schematic) the operating point left every replica cell with Q at 0.15 V and Q2 at 1.08 V, the replica bitline never fell, and RDONE never rose. N2 is much stronger than N4 (0.30 um against 0.15 um in that cell, 1.0 um by 0.35 um against 0.2 um by 0.13 um now), so N4 cannot pull Q up against it while Q2 is high. No port of the cell can then set Q to 1 while N5 is on.

The replica cells now hold a 0 through their ports. WL and BLB are tied to VDD and FB to VSS, so N3 holds Q2 at VDD minus Vtn with N5 off, N2 pulls Q to 0, and inv1 sets QB to 1. This is the state of a cell just after a write of 0. The replica bitline is the cells' BL, and RWLR drives RWL, so the replica reads through N4 and N2 with N2's gate at VDD minus Vtn. With the current cell the column bench shows this side as the slower one at cold (split 161 mV against 204 mV at ss_1p08V_m40C and 198 mV against 234 mV at sf_1p08V_m40C, 0.1 ns after the wordline), and the BLB side as the slower one at tt and at both hot corners.

## Slow detector

A detector PMOS of 0.3 um by 0.5 um took 156 ps to lift its output to half VDD after the replica bitline had reached 30% of VDD (ss_1p08V_m40C, schematic, with the cell sizes then in use), so fixed delay rather than the bitline set RDONE. It is now 0.5 um by 0.18 um against an NMOS of 0.5 um, and RWLR to RDONE fell from 0.46 ns to 0.30 ns at that corner.
