# Replica column

The replica times sense enable. Its 16 cells are copies of cell7t on their own bitline RBL, and
all 16 read at once when RWLR rises. The replica column is not drawn, so both of its lines carry
estimates of a drawn column's wire. RWLR carries the 16 N4 gates, 41.4 fF for the cells' own RWL
segments (the drawn column's 2.59 fF a cell) and 8 fF for a Metal4 strap along the column and its
route from control (kit area and fringe values over the Metal3 rows). RBL carries the 18.9 fF of
a drawn bitline and the write-driver drain and sense-amplifier gate of a column BL, so RBL falls
about 16 times faster than a column bitline. In a column a third of the bitline's capacitance couples to BLB, while RBL
has no partner, so its whole capacitor goes to VSS. One inverter with a high trip point (PMOS
1.5 um, NMOS 0.15 um) turns the fall into RDONE, which the trim delay turns into SAET.
Control gates SAET with the read qualifier and buffers it into SAE, and SAE also resets the
access latch, which ends the row pulse.

| port | direction | function |
|---|---|---|
| RWLR | in | replica word line, high for the read part of an access |
| PCHB | in | column precharge, low to precharge |
| RDONE | out | rises once RBL has fallen to the detector's trip point |
| VDD, VSS | supply | |
| VSSA | supply | array ground, the source of N1 and N2 in every replica cell |

Every replica cell holds a just-written 0, the state that reads through the slower path at cold:
WL and BLB are tied to VDD and FB to VSS, so N3 holds Q2 at VDD minus Vtn with N5 off, and N2
holds Q at 0. A cell cannot be made to hold a 1 here, because N4 loses to N2 while Q2 is high.
VDDW is tied to VDD, and N1 and N2 sit on VSSA like the real cells, so the replica loses read
current with VSSA just as the array does, and the replica's standby leakage is cut by the same
bias.

RBL has its own precharge: two PMOS in series, gated by PCHB and by RWLR. RWLR turns the
precharge off by itself, so the replica word line need not wait for PCHB.

RWLR rises at the replica start enable, a copy of the dummy decode's last gate that rises with the decode-done enable, qualified with the registered read RD. The read pulse driver and the row driver that follow the decode-done enable take longer
than the replica bitline, the detector, the trim delay at code 0 and the SAE buffers together,
so the fixed delays of the replica path overlap the word line rise.

## Results

All figures come from the schematic, nominal. The replica deck writes 0 into word 15 of a column
and then raises RDP of a wl_driver for that word and RWLR, through a copy of the control's RWLR
driver, from one edge, with the trim delay at codes 0 and 7 behind the replica. The row's word
lines carry the wire and access gates of the other 15 columns. The deck prints the delays from
RWLR, the slow split (BLB less BL) at RDONE and at SAET, and the split's slope from 25 to 110 mV.
Runs are build/timing2/rep_<corner> (signoff sim). The deck has no SAE buffer, so its split at
SAET is not the split at SAE (read probes below).

| corner | RWLR to RWL | RWLR to RDONE | RDONE to SAET, code 0 | code 7 | split at SAET, code 0 and 7 | split slope |
|---|---|---|---|---|---|---|
| tt_1p20V_25C | 529 ps | 192 ps | 251 ps | 588 ps | 7.8, 63.6 mV | 0.255 mV/ps |
| ss_1p08V_m40C | 644 ps | 301 ps | 342 ps | 722 ps | 3.3, 37.2 mV | 0.198 mV/ps |
| ff_1p32V_85C | 462 ps | 141 ps | 213 ps | 536 ps | 12.6, 95.1 mV | 0.302 mV/ps |
| sf_1p08V_m40C | 540 ps | 235 ps | 281 ps | 619 ps | 3.7, 42.8 mV | 0.235 mV/ps |
| fs_1p08V_85C | 734 ps | 235 ps | 324 ps | 762 ps | 8.8, 60.8 mV | 0.184 mV/ps |

RBL is back within 0.7 mV of VDD 2 ns after the precharge returns at every corner. The split
that the sense amplifiers see in the whole macro is in the section on the drawn column's loads
below and in the read path note.

The column deck keeps its figure replica_side_mv, the split of a read of 1 less the split of a
read of a 0 written one access earlier, 0.1 ns after the word line. With the cell of this cut it
gives 8.1 mV at ss_1p08V_m40C and -0.8 mV at sf_1p08V_m40C (hand runs, schematic), so at sf cold
the read of 1 is now the slower one by a hair and the replica copies the faster read there. The
project row asks for 0 mV or more at both corners. With the drawn column's wire in the column
(signoff sim, runs build/timing2/col_ss_1p08V_m40C and col_sf_1p08V_m40C) it gives 13.1 mV at
ss_1p08V_m40C and 12.0 mV at sf_1p08V_m40C.

The block_leakage deck (signoff sim at ff_1p32V_85C, schematic) gives 8.5 nA for the replica in
standby, with VSSA at its settled bias. The first landing's replica sat on VSS at zero bias, and
the plan counted 88 to 154 nA for it.

## Replica started at ACC fired before the word line

With RWLR started from ACC (in parallel with the whole decode), SAE rose at 0.96 ns and the word
line of the read row only at 1.42 to 1.44 ns after the clock edge at tt_1p20V_25C (probe, codes
0), so the split at SAE was 0 mV and every read at code 0 failed. The same held at
ss_1p08V_m40C (SAE at 1.54 ns, word line at 2.05 ns). The read path from ACC takes 0.5 ns (tt) to
0.75 ns (ss) in the dummy decode and another 0.6 to 0.85 ns in the read pulse and row driver,
while the whole replica path from RWLR to SAE takes 0.5 to 0.8 ns. RWLR now starts at the
decode-done enable, which also guarantees that sense enable cannot come before the decode.

## Read qualifier that came late after a write

RWLR was first gated with RD. RD comes from the enable and write-enable registers through three
gates, and after a write it rose at 0.76 ns at tt_1p20V_25C, 0.43 ns after ACC (probe), while
after a read it stays high. The replica timing would then have depended on the previous access.
RWLR now takes the inverse of the write-enable master node, which holds the sampled WE from
before the edge while CK is high.

## Replica data that did not hold

The replica cells were first given BL = VDD and RWL = VDD, so that N4 would hold Q at 1, with FB
high and WL on RWLR. At tt_1p20V_25C (replica bench, schematic) every replica cell settled with Q
at 0.15 V and Q2 at 1.08 V, RBL never fell, and RDONE never rose, because N4 cannot pull Q up
against N2 while Q2 is high. The cells now hold a 0 through their ports, as described above.

## Slow detector

A detector PMOS of 0.3 um by 0.5 um took 156 ps to lift its output to half VDD after the
replica bitline had reached 30% of VDD (ss_1p08V_m40C, schematic, with the cell of the first
landing), so fixed delay rather than the bitline set RDONE. The detector is now a single
inverter whose 0.6 um PMOS at minimum length trips high on RBL.

## After the change of N4

The figures above were taken with N4 at 0.15/0.35. N4 and the trim delay's copies of it are now 0.15/0.7, so that the read of a fresh 0 stays the slower read at cold (cell-sizing note), which lowers the read current at ss_1p08V_m40C from about 17.0 to 13.5 uA. These figures were not taken again with it.

## Replica word line qualified by RD

RWLR first took the read from the write enable master node, because RD settles only after ACC when a write came before. The master node follows the next WE while CK is low, so in a write whose decode-done enable is still high when the clock falls, RWLR can rise and leave the replica and the trim delay discharged for the next read. RWLR now takes RD, as RDP does, so it can only rise in a registered read. This change was made while the walking bench at ff_1p32V_85C read 0xFFFF for the first read after its sixteen writes, but the same failure remained after it (CI run of this cut, 15 wrong bits), so that failure has another cause (benches note).

## Sense timing against the row path

A hand-built read probe of the whole macro (the access bench's supply ramp, input buffers and
vector format, nominal, schematic, the cells of this cut before the change below) wrote and
read 0x0000 and 0xFFFF in word 15 at codes 0 and 7. Times are half-VDD crossings after the clock
edge. "Row" is the decode-done enable to RWL of word 15, "25 mV" the time from RWL to the point
where BL has fallen 25 mV, and "RWLR and SAE" the control's own gates of the replica path (the
RWLR driver plus SAET to SAE). "Replica and trim" is RWLR to SAET, and "wanted" is the value of
it that puts SAE at the 25 mV point.

| corner | row | 25 mV | RWLR and SAE | replica and trim | wanted | split at code 0 | split at code 7 |
|---|---|---|---|---|---|---|---|
| tt_1p20V_25C | 657 ps | 75 ps | 470 ps | 314 ps | 262 ps | 65.1 mV | 158.5 mV |
| ss_1p08V_m40C | 904 ps | 137 ps | 696 ps | 543 ps | 345 ps | 126.7 mV | 270.9 mV |
| ff_1p32V_85C | 520 ps | 51 ps | 355 ps | 249 ps | 216 ps | 75.7 mV | 177.1 mV |
| sf_1p08V_m40C | 769 ps | 108 ps | 587 ps | 395 ps | 290 ps | 82.6 mV | 197.5 mV |
| fs_1p08V_85C | 860 ps | 93 ps | 594 ps | 402 ps | 359 ps | 61.2 mV | 141.5 mV |

The wanted delay is 0.76 to 0.78 times the real row driver's own stage (RDP to RWL) at tt, ss,
ff and sf, so it scales like a gate with a long PMOS (1.32 from tt to ss), and the bitline's
own 25 mV is a small part of it. The replica and trim delay scaled 1.73 from tt to ss, partly
because the trim's level node and the replica cells' Q2 had not settled since the supply ramp
(trim delay note). Every read in the probe returned the right data.

The fix shortens the cell-like delays of the replica path and keeps the gate-like ones. Each
attempt below was timed in a hand-built deck that drives RWLR through a copy of the control's
RWLR driver and loads SAET with a copy of the SAE gate, 100 ns after a 10 ns supply ramp as in
the macro (schematic, nominal). With the cells of the probe it gave 314, 525, 248 and 391 ps at
tt, ss, ff and sf, within 18 ps of the macro. The error is the deck's RWLR to SAET at code 0
less the wanted delay.

| attempt | error at tt, ss, ff, sf, fs |
|---|---|
| cells of the probe | +52, +180, +32, +100 ps |
| trim N2 copies at VDD | +39, +89, +31, +66 ps |
| and detector PMOS 1.5 um, NMOS 0.15 um | +18, +64, +13, +51 ps |
| and no wire capacitor on RBL (this cut) | -6, +35, -3, +4, -28 ps |
| and no write-driver dummy, detector PMOS 2 um | -15, +23, -14, -4, -28 ps |
| and no sense-amplifier dummy either | -30, -20, -25, -28 ps |
| the last, with a pair of 0.35 um long inverters after the detector | +163 to +195 ps |

Every cell-like delay of the replica path slows 1.4 to 1.6 times from tt to ss, against 1.32
wanted, so ss stays late by about 35 ps (about 18 mV) when tt is right. At fs the path is 28 ps
early, because the row's rising edges come from PMOS and the replica's come mostly from NMOS.
Inverter pairs with long devices slow less at ss (1.22 times with 0.7 um devices on both sides)
but cost far more delay than the 25 to 30 ps that was missing. A copy of the row driver's RWL
stage inside the replica would track all five corners, but it takes longer than the whole
wanted delay, because RWLR already starts only 190 ps (tt) ahead of RDP, and SAET to SAE takes
another 280 ps. That copy needs RWLR to start earlier in control or a shorter SAE buffer chain.

## Sense enable before the bitlines moved, on the drawn column's loads

With the drawn column's wire in cells/column.sp (18.9 fF on each bitline, 2.59 fF a column on
each RWL, 4.43 fF a column on SAE) and the replica unchanged, SAE fired 185 ps (tt_1p20V_25C) and
155 ps (ss_1p08V_m40C) before RWL of the read row reached half VDD. The split at SAE was 2.3 and
1.0 mV on the read of 0x0000 at code 0, and 6.5 and 2.2 mV at code 7, although every read still
came out right (probe runs build/timing2/base_tt and base_ss, nominal, schematic). The real RWL
rises through the row driver's 0.8/0.35 um pull-up into about 41 fF of wire and 16 N4 gates,
which takes 0.69 ns (tt) to 0.87 ns (ss) from RDP, while RWLR carried no wire and RBL no
bitline wire.

The fix gives RWLR the RWL wire of a whole row (41.44 fF) and RBL the 18.9 fF of a drawn bitline,
and retunes the trim delay to one stack copy (trim delay note). The probe is the read probe of
the sense timing section above, run with the cells in the folder named, and gives the split of
the slow read (0x0000, BL side) at SAE.

| attempt | split at code 0 | split at code 7 | run |
|---|---|---|---|
| loads of the drawn column, replica and trim delay unchanged | 2.3 mV (tt), 1.0 (ss) | 6.5, 2.2 mV | base_tt, base_ss |
| copy of the row driver's RWL stage inside the replica, on 41.44 fF, RBL 18.9 fF | 165 mV (tt), 176 (ss), 162 (ff), 160 (sf), 154 (fs) | 204, 209, 206, 194, 192 mV | a1_* |
| RWLR loaded with 41.44 fF, RBL 18.9 fF, trim delay with one stack copy | 45.7 mV (tt), 42.1 (ss) | 166, 152 mV | t1a_* |
| and the trim switches half as wide | 30.5 mV (tt), 25.0 (ss) | 97.2, 83.3 mV | v1_* |
| and units of 0.36 um, the 4-unit stage 15% wider (this cut) | 46.7 mV (ff), 24.5 (sf), 33.3 (fs) | 175.8, 109.2, 124.4 mV | fin_* |

Every read in these probes returned the right data. The last two rows differ only in the units,
which code 0 does not see, so the tt and ss figures of this cut at code 0 are those of v1_*, and
its code 7 was not probed there. The copy of the row driver's stage was
suggested first because it tracks the row at every corner, but it fired SAE 450 ps (tt) to
640 ps (ss) after the point where the split reaches 25 mV. RWLR starts only 130 to 180 ps ahead
of RDP, while RBL, the detector, the trim delay at code 0 and the SAE buffers take 0.75 ns (tt)
to 1.2 ns (ss) after the replica word line, against 0.08 to 0.28 ns for a real bitline to reach
25 mV after its word line. That copy needs a replica word line that starts about 0.45 to 0.65 ns
earlier in control. In these probes RWLR kept the control's own driver (2.5/0.25 um pull-up) and
carried a real row's wire, which delayed it by 110 ps (tt) to 145 ps (ss). The replica that was
committed with this cut carried no wire on RWLR (Replica word line without its wire, below).

The wanted delay from RWLR to SAET, the one that puts SAE where the slow split reaches 25 mV,
came from the same probes.

| corner | wanted | this cut | split at code 0 |
|---|---|---|---|
| tt_1p20V_25C | 390 ps | 421 ps | 30.5 mV |
| ss_1p08V_m40C | 645 ps | 645 ps | 25.0 mV |
| ff_1p32V_85C | 236 ps | 333 ps | 46.7 mV |
| sf_1p08V_m40C | 511 ps | 508 ps | 24.5 mV |
| fs_1p08V_85C | 461 ps | 529 ps | 33.3 mV |

The hot corners come late, ff by 96 ps, because the trim delay's stack copy speeds up less from
the cold corners to the hot ones than the row and the bitline do. The larger split there costs
access time only where it is short anyway.

A stronger RWL pull-up in the row driver would shorten the access, and the replica path would
then have to fire earlier than this cut allows. The read path note gives a trial of both.

## The column bench's write on the drawn column

With the drawn column extracted, the column bench's write of 0 into word 0 failed at
ss_1p08V_m40C: the read of word 0 returned a 1 with a split of -39 mV, so replica_slow_side had
no figure (signoff sim, run build/int/blocks). The bench wrote with a 1 ns word-line pulse and
VDDW at VDD, while the macro writes for at least 4 ns with VDDW lowered. The bench now lowers
VDDW of word 0 by 0.5 V for its write, about the assist that write_timing gives at the cold
corners (0.54 to 0.59 V). replica_slow_side is then 23.5 mV at ss_1p08V_m40C and 21.3 mV at
sf_1p08V_m40C (signoff sim, run build/int/col, extracted column).

## Replica word line without its wire

Until this cut RWLR carried only the 16 N4 gates and the replica precharge gate, because the
replica column is not drawn and no estimate had been put in its place. A drawn replica column of
this cell carries at least the cells' own RWL wire, so the sense timing, the trim code table, the
model's parameters and the access figures were all taken on a replica word line that was too
light. The model bench and the access bench copy the same replica, so they agreed with each
other and could not show it.

With the estimate of the opening section (49.4 fF) and nothing else changed, the model bench gave
the figures below (signoff sim, nominal, extracted column, runs base_* without and cap_* with the
estimate). RWLR is timed from the row pulse start (RDP at half VDD).

| corner | RDP to RWLR | SAE of code 0 | split at code 0 | split at code 1 | access, 2 samples |
|---|---|---|---|---|---|
| tt_1p20V_25C, without | -124 ps | 564 ps | 37.4 mV | 47.3 mV | 2.84 to 2.85 ns (CI run of ae08158) |
| tt_1p20V_25C, with | 7 ps | 737 ps | 94.5 mV | 114.0 mV | 2.99 to 3.00 ns |
| ss_1p08V_m40C, without | -165 ps | 807 ps | 27.0 mV | 33.7 mV | 4.13 to 4.16 ns (CI run of ae08158) |
| ss_1p08V_m40C, with | 1 ps | 1059 ps | 91.1 mV | 103.7 mV | 4.36 to 4.37 ns |

SAE came 172 ps (tt) and 253 ps (ss) later, more than RWLR's own delay, because the slower edge
also turns the replica cells on more slowly. Every part then passed at code 0 with three times
the split it needs, so the trim no longer chose anything.

The RWLR driver was first sized for its load. A hand deck of the RWLR gate, driver and replica
from a 0.4 ns decode-done edge (schematic, nominal, runs rwlr/drv) timed the decode-done enable to
RDONE:

| RWLR gate NMOS, driver PMOS | ss_1p08V_m40C | tt_1p20V_25C | ff_1p32V_85C | driver off current at ff_1p32V_85C |
|---|---|---|---|---|
| 0.8 um, 2.5/0.25 um, no wire | 450 ps | 316 ps | 242 ps | 1.43 nA |
| 0.8 um, 2.5/0.25 um, wire | 697 ps | 480 ps | 362 ps | 1.43 nA |
| 1.2 um, 5/0.25 um, wire | 559 ps | 390 ps | 296 ps | 2.63 nA |
| 1.6 um, 6/0.22 um, wire | 496 ps | 341 ps | 253 ps | 3.80 nA |

In the macro the gain was smaller. The decode-done enable rises over about 0.5 ns at ss cold
through the row gate's 0.3 um PMOS, and the wider RWLR gate loaded it further, so RDP came later
too. A read after a write in the energy deck, with probes on the control (signoff sim, nominal,
extracted column), put SAE 110 to 191 ps later than before the wire at tt_1p20V_25C and
ss_1p08V_m40C for every sizing of the gate and driver that was tried (runs probe_C1 to probe_C3). A gate
whose RD device was widened to 3 um, tried together with narrow slave gates in the enable
registers (run new2), slowed RD's edge in the macro, while the model
bench drives RD from a static level, so the model missed the macro by 18 % at ss_1p08V_m40C. RD
keeps a device as wide as the decode-done one.

The replica word line now starts from an enable of its own. A second copy of the row gate on the
last predecode node of the dummy decode drives only the RWLR gate, in place of one of the four
row gate loads that the node carried, so the node keeps its load. A stand-in gate load on the
decode-done enable takes the place of the RWLR gate, so RDP keeps its timing. The RWLR gate keeps
its 0.8 um NMOS, and the driver is 3/0.25 um. In the same probe, SAE of this cut comes 12 ps
(ss_1p08V_m40C) and 20 ps (tt_1p20V_25C) earlier against RDP than before the wire (runs
probe_C6c, against probe_base), and the 6/0.25 um driver of run probe_C5a would have put it 57 ps
earlier at tt.

The model bench of this cut (runs build/int/model5) gives the figures below. The trim delay is
unchanged, so a step keeps its width, 30 to 38 ps at tt_1p20V_25C and 33 to 44 ps at
ss_1p08V_m40C.

| corner | RDP to RWLR | SAE of code 0 | split at code 0 | split at code 1 | access, 2 samples |
|---|---|---|---|---|---|
| tt_1p20V_25C | -186 ps | 537 ps | 28.7 mV | 37.7 mV | 2.82 ns |
| ss_1p08V_m40C | -257 ps | 785 ps | 22.4 mV | 28.8 mV | 4.14 to 4.15 ns |
| ff_1p32V_85C | -146 ps | 432 ps | 47.4 mV | 60.8 mV | |
| sf_1p08V_m40C | -220 ps | 629 ps | 19.3 mV | 26.1 mV | |
| fs_1p08V_85C | -241 ps | 688 ps | 31.5 mV | 40.1 mV | |

The access column comes from the access bench (signoff sim, 2 samples, runs access_final_*),
where every sample picked code 1 and sensed 15 to 20 mV at code 0 at ss_1p08V_m40C. The split at
code 0 in the model is now 5 to 12 mV below the figures before the wire, close to the 25 mV that
code 0 was set for at ss_1p08V_m40C, and at sf_1p08V_m40C the median model part first passes at
code 1.
