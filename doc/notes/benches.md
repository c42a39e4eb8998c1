# Whole-macro benches

## Run time

A checkerboard run of the whole macro (about 3,200 devices, 34 cycles) took 23 minutes at
tt_1p20V_25C with reltol = 1e-4 and a maximum step of 50 ps, at 10,800 time points. With a maximum
step of 0.5 ns the idle part of each cycle costs little, and with reltol = 1e-3 the same deck took
12 minutes at 3,224 time points and gave the same read data. The configuration now runs every deck at
reltol = 1e-3 with Gear integration. Most of the remaining time is spent in the 3 to 4 ns of each
cycle in which the clock, decode, word line, bitlines, sense amplifiers and Q all move, at about
0.2 s of CPU a time point.

## Supply ramp at the fast corner

The leakage deck stopped at 2.6 ns on 'timestep too small' (node CLK) at ff_1p32V_85C, while the
macro supply was still ramping, because its long maximum step (200 ns) let the step grow while
many nodes were barely biased. An earlier access run failed the same way inside an input buffer
whose own supply ramped. The input buffers now have a supply that is up from the start, and the
macro ramp is cut into 40 segments, whose breakpoints keep the step short during power-up. The
ramp rate is unchanged.

## Lost write after a read

The energy bench first reported 0.23 pJ for a write, because the write after a read never started
(see the access latch note). A figure far below its budget is worth a look at the waveforms before
it is believed.

## Leakage read in an empty window

The leakage deck first averaged the supply current over 50 ns windows, but with a 200 ns maximum
step in the idle phase a window could hold no time point, and the measure failed or returned 0.
It now reads the current at two instants a decade apart with `find ... at=`, which interpolates.

## Kit buffer missing from the access bench

The access bench builds its own deck from the cells that signoff hands it, so the input buffers
(sg13g2_buf_4) were unknown to ngspice until the kit cell was named in the bench's cell list.

## Slow time points at ss cold

A whole-macro pattern run at ss_1p08V_m40C took about four times the CPU of the same run at the other corners with the same number of time points. With `rusage all` on the first 50 ns of the checkerboard deck, ngspice's default sparse solver reported 108282 fill-in non-zeroes at ss against 15146 at tt, and 264 s of matrix factoring against 11 s: its pivot choice depends on the device values, and at ss cold it picks an order that fills the matrix. With the KLU solver (`klu` among the [spice] options) both corners have 10028 fill-in non-zeroes, the same time points, and take 90 s (ss) and 88 s (tt) for those 50 ns, against 382 s and 102 s before.

## A march that ngspice could not finish

In a whole `signoff run` on a clean clone (with KLU), the test-condition march of sf_1p08V_m40C sample 3 (sf process and that sample's mismatch at 1.20 V and 25 C) stopped at 152.02 ns with "timestep too small", just as SAE rose over a bitline that had fallen to 0.13 V. The named node was inside an input buffer of the bench, which was idle then. The same deck with the default sparse solver, and with `rshunt=1e12`, stopped at the same instant, so it is not the solver. Run by hand with other settings, the same deck gave these access times at codes 0 to 3:

| settings | codes 0 to 3, ns | time points |
|---|---|---|
| gear, reltol 1e-3, step at most 0.5 ns (the bench's) | stopped at 152 ns | |
| gear, reltol 1e-3, step at most 0.1 ns | 2.519, 2.528, 2.549, 2.565 | 2991 |
| gear, reltol 1e-4, step at most 0.5 ns | 2.458, 2.472, 2.493, 2.507 | 5809 |
| trapezoidal, reltol 1e-3, step at most 0.5 ns | 2.671, 2.705, 2.701, 2.719 | 1636 |

The access march now runs a march that ngspice stops on its time step once more with reltol 1e-4 (any other ngspice failure still fails the run) (scripts/access_march.py), and says so in its log. The table also shows that the bench's reltol of 1e-3 reads this access about 60 ps (2.5%) later than reltol 1e-4 does, and the trapezoidal method about 230 ps later, so the trapezoidal method is not used. The access figures of the results table are therefore on the slow side by about that much; the whole configuration stays at reltol 1e-3, because 1e-4 takes about three times as many time points.

## Cost of a cycle

With `rusage all` on the energy deck of the first landing (whole macro, 81 ns, tt_1p20V_25C, schematic), ngspice spent 118 s of its 129 s of analysis loading the device equations, over 1177 time points and 5189 iterations. Factoring took 5 s and solving 1 s, so the solver is no longer the cost, and each iteration costs about 22 ms of PSP evaluations whatever the solver. The same deck was run with other settings:

| settings | time points | iterations | analysis (s) | read (pJ) | write (pJ) |
|---|---|---|---|---|---|
| the configuration's (reltol 1e-3, gear, klu), step at most 0.2 ns | 1177 | 5189 | 128 | 2.5081 | 1.5147 |
| the same with `bypass=1` | | | 134 s of user time against 136 s | | |
| vntol 1e-4, abstol 1e-10 | 1179 | 4976 | 113 | 2.5082 | 1.5184 |
| trtol 14, chgtol 1e-13 | 673 | 3645 | 84 | 2.5337 | 1.6018 |
| step at most 2 ns | 1030 | 4885 | 110 | 2.5075 | 1.5135 |
| step at most 10 ns | 1031 | 4910 | 114 | 2.5158 | 1.5135 |

Device bypass does nothing for the kit's OSDI devices. A looser truncation error cuts the time points by 43% but moves the write energy by 6%, so it is not used. The maximum step hardly matters inside a cycle, where the input edges and the self-timed chains set the step.

The same deck on the assisted, source-biased design (energy bench at tt_1p20V_25C, schematic, the sense amplifier with its inner nodes reset, run by hand with `rusage all`) took 262 s of analysis: 1676 accepted and 569 rejected time points, 8552 iterations, 237 s of device loading. Against the first landing that is 1.4 times the accepted points, 1.65 times the iterations and about 1.25 times the load time of an iteration, for the extra devices of the row drivers, the array bias and the access latch. A quarter of the time points are rejected, so the next cut of the run time should find which nodes make ngspice reject them.

## Vector files

The pattern, leakage and energy benches read their inputs from a vector file beside the deck (benches/NAME.vec), one row for each change, through XSPICE `d_source` and a `dac_bridge` with 0.1 ns edges into the kit buffers. The file states each access in a comment above its rows, so a reader can check the pattern, and scripts/pattern_check.py replays the file's writes to know what each read must return. The deck names the file by `$ROOT`, which signoff replaces with the project's folder, so a deck run by hand needs that path typed in.

## A march read code by code

The access march runs ngspice in pipe mode (`ngspice -p`) and stops the transient after the last read of each code (`stop when time > ...`, then `resume`). After each stop it writes the waveforms so far and judges every read, and it stops once it has read the code after the first pass and the code fused at the test condition. It marches the test condition first, so the corner march knows how far it must go. On the first landing's design, one sample at ss_1p08V_m40C then took 13.5 core-minutes for both marches (signoff sim access, 2 samples, schematic), with the same access times as before.

## The retention standby

The checkerboard bench stops the clock for 50 us after its read-back, so that VSSA settles, and then reads the pattern again. Under the 0.5 ns maximum step of the other pattern decks that standby alone would take 100,000 time points, so the checkerboard and leakage decks take a maximum step of 500 ns. Two failures came with the long step, both 'timestep too small' in an input buffer:

- A first checkerboard run at tt_1p20V_25C with a 1 us step and a 200 us standby stopped at 200.335 us, the first input change after the standby, because the step had grown to the maximum.
- A walking run at ff_1p32V_85C with a 500 ns step stopped at the clock edge of 190 ns, in the middle of the pattern, where the step had grown during the quiet end of a cycle.

A piecewise-linear source of 0 V (Vpace) now puts breakpoints 2 ns and 0.5 ns ahead of every input change, and a ladder from 1 us down to 1 ns ahead of each restart of the clock, in the decks with a standby. A short deck of five accesses around a 200 us standby then ran through at tt_1p20V_25C with no error, VSSA at 43.6 mV at the end of the standby, within 2.2 mV of its level a decade earlier, and 0.9 mV as the next word line rose. The walking and inverse decks, which have no standby, keep the 0.5 ns step. The leakage deck judges no read and takes a 200 ns step with breakpoints only ahead of each restart, as the first landing's leakage deck did.

## A first read after a run of writes

In the CI run of the first cut of the assisted cell, the first read after the sixteen writes of a pattern returned wrong bits, and every later read was right. The checkerboard bench at ff_1p32V_85C read 0xFFFF for word 0, where 0xAAAA was written, and the walking bench read 0xC001 for word 0 at tt_1p20V_25C and fs_1p08V_85C, where 0x0001 was written. Every wrong bit was a 0 read as 1.

A probe deck of the walking pattern's sixteen writes and first read at tt_1p20V_25C, with the sense amplifiers' inner nodes saved, showed the cause. The sense amplifier reset only OUTT and OUTC, so MIDT and MIDC floated between reads, each held through its latch device at whatever the last event left. Each write of a 1 pulls BLB to 0 and lets it back up to the precharge level, and XINC's gate-drain capacitance pumped MIDC up with every such swing, to 1.47 V, while MIDT sat at 0.97 V. At the first read, SAE fired on a correct split of 86 mV (BL 1.161 V, BLB 1.247 V), but MIDC had 0.5 V more to lose than MIDT, so OUTT fell first and the amplifier latched a 1. A read discharges both nodes, which is why every later read was right, and why the inverse pattern, which reads after every write, never failed. The columns most recently written with 1 had the most pumped MIDC, and at ff the pumping outran the leakage in every column.

Two PMOS switches now reset MIDT and MIDC to VDD while SAE is low, as in the usual StrongARM latch. The same probe with them read word 0 right in every column, with MIDT and MIDC both at 1.200 V before SAE.

The checkerboard deck, with its long step and the breakpoints ahead of each input change, also took about three times the CPU of the inverse deck for the same number of cycles, so the retention standby needs another scheme.

## Initial words in the inverse bench

The inverse bench tests the write of each word's inverse over a stored checkerboard and the read right after it, so it no longer writes the checkerboard first. Initial conditions store it in every cell (Q, QB and Q2), and the macro's supply is up from the start, because a ramp from 0 V would lose what they store. That takes 16 of its 48 cycles away. ngspice only warns about an initial condition on a node that does not exist, and the extracted column names its inner nodes xcell0_q where the schematic has xcell0.q, so the deck reads two cells back at 0.1 ns and the run fails on a missing node.

## Processor time of a run

ngspice's `rusage` prints elapsed time in a build with OpenMP, and the elapsed time of a run that shares its cores counts its waiting too, so the first core-minute tables read high. Every deck now ends with `shell python3 $ROOT/scripts/cpu_seconds.py`, which prints the user and system time of the ngspice above it as `cpu_seconds`, and the access march prints the processor time of its own ngspice processes. scripts/core_minutes.py sums those figures by bench and fails on a run that has none.

## Solver settings and the time of a run

On the first 65 ns of the checkerboard deck at tt_1p20V_25C (ramp and five writes, hand runs with one thread and `rusage all`), ngspice took 162 s of processor time for 1356 accepted and 459 rejected time points and 7111 iterations, 97% of it loading the device equations. A whole-macro cycle costs about 32 s at tt (inverse bench, 33 cycles, 1060 s, signoff sim on commit 5c8bc63).

| settings, on the 65 ns | accepted | rejected | iterations | processor time |
|---|---|---|---|---|
| the configuration's (Gear, reltol 1e-3, KLU) | 1356 | 459 | 7111 | 162 s |
| trtol 20, or trtol 1 | 1356 | 459 | 7111 | 162 s, 172 s |
| itl4 40 | 1356 | 459 | 7111 | 162 s |
| vntol 1e-5, abstol 1e-10 | 1360 | 459 | 6936 | 163 s |
| reltol 5e-3 | 777 | 186 | 4263 | 112 s |
| trapezoidal rule | 998 | 298 | 5428 | 125 s |

trtol moves nothing here, and neither does the iteration limit, so the step is set by reltol and the input edges. Each setting that cuts points was run against reltol 1e-4 with Gear (signoff sim on commit 5c8bc63 with only the [spice] options changed, schematic, tt_1p20V_25C):

| settings | access bench, sample 2: split at SAE at codes 0 and 1, access | walking bench: Q edges, word-line edges, against reltol 1e-4 | time points, walking |
|---|---|---|---|
| Gear, reltol 1e-4 | 46.8 and 54.1 mV, 2.397 ns | | 18975 |
| Gear, reltol 1e-3 | +2.8 and +2.8 mV, +18 ps | within 19.3 ps and 22.5 ps | 7862 |
| trapezoidal, reltol 1e-3 | +2.3 and +5.0 mV, +13 ps | within 18.8 ps and 29.8 ps | 5585 |
| trapezoidal, reltol 2e-3 | +5.5 and +5.7 mV, +35 ps | | |

The pattern decks without a standby (inverse, walking, column_patterns) then integrated by the
trapezoidal rule in one clean-clone CI run (commit e7ccf4c). It cut their processor time, but the
walking bench at sf_1p08V_m40C stopped at 200 ns on 'timestep too small' at a node inside the
clock's input buffer, and the run failed. Every deck is back on Gear at reltol 1e-3, which ran the
same bench at sf in the CI runs before. The access and energy benches never left Gear, because
the trapezoidal rule read a hard sf sample 230 ps late (see above).

## Gate loads typed with a multiplier

The replica and trim_steps decks first loaded their row with the gates of the other 15 columns as
one transistor each with m=15. ngspice can drop the multiplier of a kit subcircuit device, and
the 15 copies would share one mismatch draw, so the figures rested on a load that may not have
been there. Those gates are now capacitors at 15 fF/um2 of gate area, as the column pattern
bench already loads its shared lines. The trim steps moved by under 3% (trim_steps at all five
corners, signoff sim, runs build/int/blocks and build/int/blocks2).
