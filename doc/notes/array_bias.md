# Array bias

The array's sources (N1 and N2 of every cell, the 256 cells and the 16 replica cells) share one
net, VSSA. A wide NMOS footer ties VSSA to VSS while ACT is high. Between accesses the footer is
off and a clamp from VSSA to VSS carries the array's leakage. The leakage charges VSSA until the
clamp carries all of it, and the raised VSSA gives every off NMOS of the cells a negative
gate-source voltage and reverse body bias, so the cells leak less.

| port | direction | function |
|---|---|---|
| ACT | in | high turns the footer on, from control |
| VSSA | inout | array ground |
| VDD | supply | feeds the clamp's gate through two diodes |
| VSS | supply | ground |

| device | size | reason |
|---|---|---|
| XFOOTER | 12 um by 0.13 um | wakes VSSA within about a third of a nanosecond at ff hot and carries a read of 16 cells with about 12 mV of drop, and no wider, because its own leakage carries part of VSSA's current at ff hot and so holds the level down there. Minimum length, because longer NMOS leak more in this kit |
| XCLAMPG1, XCLAMPG2 | PMOS 0.15 um by 5 um, diodes in series from VDD | hold the clamp's gate near 0.8 V at ff hot, which cuts its gate current from 85 nA to 5 nA |
| XCLAMP | 0.15 um by 140 um | a resistor of a few Mohm; minimum width gives the least gate area, and so the least gate current, for a given resistance |

## Standby level

The clamp is a resistor, not a diode. VSSA settles where the array's leakage times the clamp's
resistance equals VSSA. Leakage falls by about two decades from ff hot to the cold corners, while
the clamp's resistance changes far less, so VSSA is highest at ff_1p32V_85C and close to VSS at
cold, where the cell's hold margin is smallest.

The level has one operating point, because the array's leakage falls and the clamp's current rises
as VSSA rises. The array_bias bench starts from a supply ramp, holds standby for 1 ms and prints
VSSA at 100 us and 1 ms (vssa_standby_mv and vssa_drift_mv).

The clamp costs gate current. Every channel that is held on by VDD leaks through its gate, about 4
nA for each square micron at ff_1p32V_85C, so a longer clamp raises VSSA and cuts the cells'
leakage but adds its own. The gate therefore sits two PMOS thresholds below VDD, where it leaks
under a tenth as much. The long clamp has a threshold near 0 V at ff hot and a low one at cold,
so it still conducts at the cold corners, where a DC operating point of the block alone puts its
gate at 0.40 V at ss_1p08V_m40C and 0.54 V at sf_1p08V_m40C. The array_bias bench prints the
block's own supply current, which is the gate current, as bias_na.

At ff hot the off footer and the clamp carry VSSA's current together. The footer is therefore as
narrow as the wake allows, and VSSA settles near 550 mV there, against 520 mV with a 16 um footer
and 370 mV with the 40 um footer and the clamp's gate on VDD. A footer that leaks less still
raises the level only a little, because the clamp then carries most of the current (two 24 um
devices in series gave 562 mV, Standby leakage by block, attempt 9). At the cold corners the
footer's leakage is negligible and the clamp alone sets the level.

The two diodes charge the clamp's gate slowly after power-up, over about 20 us at ff hot and
over milliseconds at ss cold. Until then the clamp is weak and VSSA is higher than its settled
level, which the pattern benches see as a higher VSSA in the first standby. Accesses do not
move the gate, so this happens once.

## Wake and drop

The footer must bring VSSA within 20 mV of VSS before the selected word line reaches half VDD.
ACT rises from the edge pulse, in parallel with the decode, and the word line follows the decode
and the row driver. The array_bias bench drives ACT from a kit buffer and prints the time from ACT
at half VDD to VSSA at 20 mV (wake_ns), the highest VSSA while 16 cells read (drop_mv) and while
16 cells are written (write_drop_mv).

## Footer enable

ACT comes from control. A set-dominant latch is set by the edge pulse of an access and reset once
ACC is low, PCHB is low (precharge back on) and the enable master node is low. The master node
follows EN while the clock is low, so a following access holds ACT high, and the footer stays on
through back-to-back accesses. With the clock stopped low and EN low, ACT falls after the last
access. If the clock stops high after an access, ACT stays high until the clock falls.

## Results

The array_bias bench at every corner, runs build/leak2/ab3/spec/array_bias/CORNER, nominal,
schematic, with the cells of the work tree at the run. The load is 256 cells in a checkerboard,
the replica column with its word line low, 16 bitline pairs with precharge and write drivers and
the drawn column's bitline loads (8.8 fF of each bitline to VSSA), and 20 fF of VSSA wire. Rows 0
and 1 are read and written from kit buffers with VDDW at VDD, and rows 2 to 15 take their lines
from unselected row drivers on a supply of their own. The load column is the block VDD (cells,
precharge, replica) and the rows column the idle row drivers, which includes the cells' current
through VDDW. The drift is the change of VSSA from 100 us to 1 ms of standby, and every sampled
cell of row 8 kept its data at every corner.

| corner | VSSA (mV) | drift (mV) | load (nA) | rows (nA) | clamp (nA) | wake (ns) | read drop (mV) | write drop (mV) |
|---|---|---|---|---|---|---|---|---|
| ff_1p32V_85C | 553 | 0.0 | 75.0 | 105.5 | 4.73 | 0.332 | 12.0 | 9.0 |
| fs_1p08V_85C | 364 | 1.3 | 22.9 | 33.2 | 0.46 | 0.338 | 8.8 | 5.0 |
| tt_1p20V_25C | 95 | 1.8 | 5.8 | 12.9 | 0.49 | 0.117 | 8.8 | 6.4 |
| sf_1p08V_m40C | 156 | 13.6, rising | 3.7 | 18.8 | 0.089 | 0.190 | 6.8 | 5.5 |
| ss_1p08V_m40C | 26 | 296, falling | 0.49 | 1.5 | 0.022 | 0.055 | 6.4 | 4.1 |

At ss_1p08V_m40C VSSA was still falling from its power-up level (433 mV at 1 us, 322 mV at 100
us), because the clamp's gate charges over milliseconds at cold. The power-up level is higher than
with the old bench (245 mV at 1 us and 132 mV at 100 us, runs build/leakage/ab2_CORNER), most
likely because the bitlines now couple to VSSA as precharge lifts them during the ramp, and the
footer is off and does not take part then. At sf_1p08V_m40C VSSA still rose by 14 mV in the last
decade. The write drop is taken with VDDW held at VDD, which gives P2 its full strength and so the
largest current through the flipping cells. The wake is longer than before at every corner,
because of the bitline coupling (0.197 ns at ff with the old loads and the 16 um footer, 0.246
ns with the new loads, run build/leak2/ab0_ff) and the narrower footer.

The word line comes later than the footer at both ends of the corners. A copy of the write_timing
bench with the array bias on ACT (hand run, nominal, schematic, not a product bench) gave:

| figure | ss_1p08V_m40C | ff_1p32V_85C |
|---|---|---|
| clock to ACT at half VDD (ns) | 0.93 | 0.53 |
| clock to the read word line at half VDD (ns) | 2.01 | 1.07 |
| clock to the write word line at half VDD (ns) | 3.08 | 1.65 |
| lowest ACT between a read and the write that follows (V) | 1.08 | 1.32 |
| ACT falls after precharge returns (ns) | | 0.69 |
| DR ahead of WEN in a write (ns) | 0.35 | 0.30 |

With the wake time from the table above, VSSA is within 20 mV of VSS about 0.2 ns before the
read word line reaches half VDD at ff_1p32V_85C and about 1 ns before at ss_1p08V_m40C. The
clock-to-ACT figures are from the 40 um footer, and a 12 um footer loads ACT less, so ACT rises
no later now. The ss
timing run used data-register pull-ups of 0.3 um by 0.5 um, which are slower than the final ones,
and the 40 um footer, whose larger gate made ACT a little slower than it is now.

## Sizings tried

Every run below is the array_bias bench, nominal, schematic. The stand-in cell is the
minimum-width cell of the design review (P1 and P2 0.15/0.5, N1 and N5 0.3/0.13, N2 0.15/0.35,
N3 0.2/0.5, N4 0.2/0.13), used until cells/cell7t.sp took the new ports; "cell7t" is that file as
it stood at the run. Load is the bench's supply current without the block (cells, precharge and
write drivers); clamp is the block's own supply current, which is the clamp's gate current.

| clamp | cell | ff VSSA (mV) | ff load + clamp (nA) | sf VSSA (mV) | ss VSSA (mV) |
|---|---|---|---|---|---|
| 7 x 0.15/10 in series | stand-in | 376 | 342 + 43 | 86 | 5.0 |
| 14 x 0.15/10 in series | stand-in | 459 | 262 + 72 | 139 | 10.7 |
| 2 diodes 0.15/0.13 in series | stand-in | 506 | 227 + 0 | 640, data lost | 408, rising |
| 7 x 0.15/10 in series | cell7t | 295 | 286 + 48 | 48 | 2.9 |
| 14 x 0.15/10 in series | cell7t | 370 | 222 + 80 | 84 | stopped on time step |
| 21 x 0.15/10 in series | cell7t | 412 | 195 + 104 | 112, not settled | |
| 14 x 0.15/10, gate from a PMOS diode 0.15/1 | cell7t | 369 (reltol 1e-4) | 223 + 26 | 105 | 8.4 |
| 14 x 0.15/10, gate from a PMOS diode 0.3/0.5 | cell7t | 368 | 224 + 31 | stopped on time step | |
| one 0.15/140 | cell7t | 372 | 221 + 85 | | 6.3 |

Fourteen devices against seven cut the total at ff_1p32V_85C by 31 nA, and twenty-one cut only
4 nA more while raising the cold level, so the clamp has the resistance of fourteen. A gate fed
through a PMOS diode, a threshold below VDD, cut the clamp's gate current to about a third,
but those runs, with a stack, stopped on the time step at the project's reltol of 1e-3 (ff and
sf). The single 0.15/140 device with its gate on diodes runs at every corner (table above).

The footer and the clamp's gate were then sized with the block_leakage bench at ff_1p32V_85C
(hand runs in build/leakage, nominal, schematic, with the stacked sense tail and edge-pulse
delay of the same cut). The total is the whole macro.

| footer | clamp gate | run | VSSA (mV) | clamp (nA) | total (nA) |
|---|---|---|---|---|---|
| 40 um | VDD | bl0_ff (before the other changes) | 369 | 85.4 | 605.1 |
| 40 um | one PMOS diode 0.15/5 | v_all_b | 366 | 18.3 | 500.0 |
| 20 um | one PMOS diode 0.15/5 | v_f20 | 457 | 16.7 | 444.2 |
| 12 um | one PMOS diode 0.15/5 | v_f12 | 499 | 16.1 | 424.9 |
| 16 um | two PMOS diodes 0.15/5 | v_g16 | 522 | 4.8 | 404.4 |
| 8 um | two PMOS diodes 0.15/5 | v_g8 | 586 | 4.7 | 383.5 |

The footer was narrowed once more when the benches took the drawn column's bitline loads, of
which 8.8 fF a bitline couple to VSSA and slow the wake. The runs below are in build/leak2, with
the cells of Standby leakage by block, attempts 6 to 9, and the trim delay before its owner's
last change. The wake is from the array_bias bench at ff_1p32V_85C.

| footer | block_leakage run | VSSA (mV) | total (nA) | array_bias run | wake (ns) | read drop (mV) |
|---|---|---|---|---|---|---|
| 16 um | bl1_ff | 522 | 383.5 | ab0_ff | 0.246 | 10.0 |
| 12 um | bl2_ff | 553 | 371.8 | ab1_ff | 0.332 | 12.0 |
| two 24 um in series | bl3_ff | 562 | 368.0 | ab2_ff | 0.354 | 11.8 |
| 10 um, with the register and replica changes of the same cut | bl_final | 569 | 373.8 | ab_final_ff | 0.401 | 13.5 |

The read word line reaches half VDD about 0.54 ns after ACT at ff hot (table above). The 12 um
footer kept about 0.2 ns in hand, and the 10 um footer of this cut, narrowed to keep the leakage
row clear with A and D parked (leakage note), keeps about 0.14 ns.

A DC sweep of the clamp alone (hand run, VSSA held at each level, nominal) shows what it sinks
at the cold corners, where the footer leaks nothing:

| gate | corner | sunk at 20 mV (nA) | at 100 mV | at 400 mV |
|---|---|---|---|---|
| VDD | ss_1p08V_m40C | 7.9 | 40 | 128 |
| two diodes 0.15/5 | ss_1p08V_m40C | 1.4 | 5.3 | 6.7 |
| VDD | sf_1p08V_m40C | 7.5 | 42 | 135 |
| two diodes 0.15/5 | sf_1p08V_m40C | 3.4 | 15 | 28 |
| two diodes 0.15/5 | fs_1p08V_85C | 2.0 | 11 | 26 |

With two diodes the clamp saturates near 7 nA at ss and 28 nA at sf, so VSSA there rises until
the array's leakage falls to that. The array draws about 20 nA at sf and 2 nA at ss (table
above), so the level stays near 150 mV and 30 mV. A part whose cold leakage is several times
the nominal would settle higher, and the checkerboard bench at sf and ss is the check of its
retention.

## A diode clamp lost data at cold

A first cut used a diode-connected NMOS, and then two in series, as the clamp. A diode's threshold
rises at cold about as fast as the leakage it carries falls, so its level does not follow the
leakage. With two diodes of 0.15 um by 0.13 um in series and the architecture's minimum-width cell
of the review (array_bias bench, nominal, schematic), VSSA settled at 506 mV at ff_1p32V_85C,
was still rising through 408 mV at ss_1p08V_m40C after 1 ms, and reached 640 mV at
sf_1p08V_m40C, where half of the sampled row lost its data. The clamp is now a resistor, whose
level follows the leakage.

## A clamp stack that stopped the simulator

The clamp was first a series stack of 0.15 um by 10 um devices. With fourteen of them and the
current cell, the array_bias run at ss_1p08V_m40C stopped 51 ns into the standby on 'timestep too
small' at the stack's first inner node, and two stacks with a PMOS-diode gate stopped the same
way at the ACT buffer. The inner nodes of a long stack sit on nothing but sub-femtofarad
junctions and nanoamps. One device of 0.15 um by 140 um has the same resistance and gate area
and no inner node, and it ran at every corner.

## A settled level that was not settled

The cells were first given their states through initial conditions with Q2 of a stored 0 at VDD.
Nothing pulls Q2 down from there at cold, so the level crept up for milliseconds as Q2 slowly
fell and P2 began to conduct (86 mV at 1 ms and still rising by 82 mV a decade at
sf_1p08V_m40C). The initial condition of Q2 is now VDD minus 0.6 V, below the level that N5 holds
it at, so N5 lifts it to its own level within microseconds. The ramp also cannot set the
checkerboard by itself: with only a small initial imbalance every cell powered up in the same
state, so the states are forced at the start of the ramp.
