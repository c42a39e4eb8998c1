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

## Vector files and input sources

The pattern, leakage and energy benches state their inputs in a vector file beside the deck (benches/NAME.vec), one row for each change, with each access in a comment above its rows, so a reader can check the pattern. scripts/pattern_check.py replays the file's writes to know what each read must return. scripts/stimulus.py types the same rows into the deck as piecewise-linear sources with 0.1 ns edges, each through 1 kOhm into its pin, and the access march does the same for its own stimulus. The decks first read the vector file through XSPICE and drove each pin from a kit buffer (sg13g2_buf_4); see Plain sources through 1 kOhm for why that changed.

## A march read code by code

The access march runs ngspice in pipe mode (`ngspice -p`) and stops the transient after the last read of each code (`stop when time > ...`, then `resume`). After each stop it writes the waveforms so far and judges every read, and it stops once it has read the code after the first pass and the code fused at the test condition. It marches the test condition first, so the corner march knows how far it must go. On the first landing's design, one sample at ss_1p08V_m40C then took 13.5 core-minutes for both marches (signoff sim access, 2 samples, schematic), with the same access times as before.

## The retention standby

The checkerboard bench stops the clock for 50 us after its read-back, so that VSSA settles, and then reads the pattern again. Under the 0.5 ns maximum step of the other pattern decks that standby alone would take 100,000 time points, so the checkerboard and leakage decks take a maximum step of 500 ns. Two failures came with the long step, both 'timestep too small' in an input buffer:

- A first checkerboard run at tt_1p20V_25C with a 1 us step and a 200 us standby stopped at 200.335 us, the first input change after the standby, because the step had grown to the maximum.
- A walking run at ff_1p32V_85C with a 500 ns step stopped at the clock edge of 190 ns, in the middle of the pattern, where the step had grown during the quiet end of a cycle.

A piecewise-linear source of 0 V (Vpace) then put breakpoints 2 ns and 0.5 ns ahead of every input change, and a ladder from 1 us down to 1 ns ahead of each restart of the clock, in the decks with a standby. A short deck of five accesses around a 200 us standby then ran through at tt_1p20V_25C with no error, VSSA at 43.6 mV at the end of the standby, within 2.2 mV of its level a decade earlier, and 0.9 mV as the next word line rose. The walking and inverse decks, which had no standby, kept the 0.5 ns step, and the leakage deck, which judges no read, a 200 ns step with breakpoints only ahead of each restart. Vpace has since given way to a pacing source that holds the step near 0.1 ns through every active span of the checkerboard and leakage decks (see Plain sources through 1 kOhm), and the other decks take 0.1 ns throughout.

Both failures were met with the inputs from XSPICE. With the inputs from piecewise-linear sources, every corner of an input edge is a breakpoint that ngspice steps onto, and the breakpoints ahead of every input change only added 15% more time points (962 against 814 accepted on the first 65 ns of the checkerboard), so they were dropped for a while. The ladder ahead of the restart costs about 30 time points and is kept. The breakpoints ahead of every change are back in the checkerboard deck, whose inputs come through XSPICE again. On a short deck at tt_1p20V_25C (trtol 7, ramp, three writes, three reads, 50 us standby, three reads, inputs at the setup and hold limits, hand-run probe decks ret_pwl_500 and ret_pwl_500n in build/int/patterns/probe, extracted column), the whole standby cost about 80 time points, against about 150 for each active cycle, with or without the ladder:

| deck | accepted | rejected | processor time |
|---|---|---|---|
| 500 ns step, ladder ahead of the restart | 1584 | 360 | 242 s |
| 500 ns step, no breakpoint | 1555 | 371 | 244 s |

On the first 65 ns of the checkerboard the 500 ns step takes as many time points as the 0.5 ns step (814 and 827 accepted at trtol 7, 1080 and 1092 at trtol 3, with the word-line edges within 40.3 and 38.4 ps of reltol 1e-4; t_tr3_500 and t_tr3), because inside a cycle the input edges and the self-timed chains set the step. The checkerboard therefore costs what its active cycles cost, and the inverse and walking decks keep the 0.5 ns step. It now writes the 16 words, stops the clock for the standby and reads them back once, in 32 active cycles instead of 48. The walking one already reads every word right after a run of sixteen writes, so the read-back before the standby tested nothing that the other decks do not. The same short deck with the standby at trtol 3 (t_ret_tr3, 317 s) against reltol 1e-4 (t_ret_ref, 474 s) moved no read, held the 72 Q edges within 24.6 ps and the 18 word-line edges within 41.7 ps, the read-back after the standby included, and read VSSA at 131.56 mV against 131.76 mV at the end of the standby and at 3.58 mV against 3.63 mV as a word line rose.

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

trtol moves nothing here, and neither does the iteration limit, so the step is set by reltol and the input edges. That held only while the inputs came through XSPICE: with plain sources trtol sets the step again (see Plain sources in place of XSPICE). Each setting that cuts points was run against reltol 1e-4 with Gear (signoff sim on commit 5c8bc63 with only the [spice] options changed, schematic, tt_1p20V_25C):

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

## Inputs at the setup and hold limits

The checkerboard deck shows the macro's setup time of 1.0 ns and hold time of 0.2 ns, and carries the rows setup_hold and setup_hold_ss_hot. The inverse and walking decks change their inputs at the falling clock edge, because the inverted inputs cost them about a quarter more processor time a cycle (inverse at sf_1p08V_m40C, 1618 s, and walking at sf_1p08V_m40C, 1559 s, with the inputs at the limits; signoff sim, build/int/lead/inverse_sf and walking_sf, both with no wrong bit). Each of EN, WE, A and D takes the value that an edge samples 1.0 ns before that rising edge, holds it until 0.2 ns after the edge, and is then inverted until 1.0 ns before the next edge, which is the worst case for D. The clock stays a plain 50% clock.

| input | edge - 1.0 ns to edge + 0.2 ns | edge + 0.2 ns to next edge - 1.0 ns | clock stopped |
|---|---|---|---|
| EN, WE | sampled value | inverted | low |
| A, D | sampled value | inverted | inverted value held |
| CLK | rises at the edge | falls 5 ns after the edge | low |
| TRIM | static from time 0 | static | static |

EN and WE go low 0.2 ns after the last edge before a stopped clock, so the checkerboard's retention standby and the end of each deck are entered with the access disabled. scripts/pattern_check.py prints the shortest time from a change of EN, WE, A or D to the next rising edge (input_setup_ns) and from an edge to the next change (input_hold_ns), so that a row judged on these decks can check that the deck kept the limits. The leakage and energy decks still change their inputs half a period before each edge, because toggled inputs would add the input registers' own switching to the read and write energy, and would change the register states that the standby leakage is measured in.

## Hold time of the data registers

The first deck with these inputs (ramp, three writes of the checkerboard, three reads, 50 us standby, three reads, tt_1p20V_25C, hand-run probe deck ret_pwl_500, extracted column) read every bit of all six reads inverted: words written with AAAA, 5555 and AAAA read 5555, AAAA and 5555, before and after the standby. Every access raised the word line of its own word, so EN, WE and A were sampled right, and D was sampled after it had been inverted 0.2 ns after the edge. The first 75 ns of the inverse deck did the same (t_inv_pwl): the read right after a write of the inverse returned the old word. The data registers are clocked by DCK, which the data clock gate makes from CK and the enable and write-enable masters through a three-input gate and two inverters, so the data masters close two gate delays after the address and control masters, and the macro's hold time on D is above 0.2 ns at tt. The data masters must close with the other masters: for example, clock the data masters from CK and CKB and gate only the transfer into their slaves, with the gate's enable latched while CK is low. Until then the three pattern decks count these bits as errors.

## Plain sources in place of XSPICE

The XSPICE path (`d_source` and `dac_bridge`) about doubles the time points of a whole-macro deck and adds most of its rejected ones, so piecewise-linear sources typed out by the generator were tried in its place. Each attempt below was run by hand on the first 65 ns of the checkerboard deck (ramp, idle and the writes of words 0 to 4) at tt_1p20V_25C, with the extracted column and the configuration's reltol 1e-3, Gear and KLU (probe decks in build/int/patterns/probe, named in the first column). The last column is the largest shift of a word-line edge (nine edges) against the same inputs at reltol 1e-4.

| deck | inputs | accepted | rejected | iterations | processor time | word-line edges |
|---|---|---|---|---|---|---|
| t_base | XSPICE, changed at the falling clock edge (the former decks) | 1287 | 465 | 6961 | 181.7 s | |
| t_pwl | plain sources, changed at the falling clock edge | 675 | 139 | 4342 | 117.1 s | |
| t_ds_sh | XSPICE, at the setup and hold limits | 1519 | 550 | 8175 | 230.1 s | 15.1 ps |
| t_pwl_sh | plain sources, at the setup and hold limits | 827 | 169 | 4912 | 127.6 s | 78.7 ps |
| t_pwl_sh_02 | the same, step at most 0.2 ns | 883 | 156 | 4775 | 128.3 s | 58.1 ps |
| t_pwl_sh_01 | the same, step at most 0.1 ns | 1051 | 116 | 4837 | 135.2 s | 62.4 ps |
| t_rel5 | the same, reltol 5e-4 | 1045 | 280 | 6085 | 160.0 s | 48.1 ps |
| t_ord1 | the same, Gear of order 1 only | 1933 | 995 | 11850 | 308.3 s | 164.7 ps |
| t_tr5b | the same, trtol 5 | 923 | 218 | 5408 | 150.5 s | 43.5 ps |
| t_tr3 | the same, trtol 3 | 1092 | 309 | 6218 | 162.8 s | 38.4 ps |
| t_ref | plain sources, reltol 1e-4 | 1747 | 630 | 9571 | 289.1 s | reference |

The XSPICE deck came within 15 ps of the reference only because it took nearly as many time points as the reference. With plain sources at the default trtol of 7, a write's word line rose 40 to 55 ps late and fell up to 80 ps late, whatever the maximum step, so the error builds up in the decode and the write timer, not in the quiet part of the cycle. The decks therefore set trtol to 3, which holds the word-line edges within 38 ps (trtol 5 saves another 8% and lets them drift to 44 ps) at 71% of the XSPICE deck's processor time on the same inputs. The inverse deck gains less, 84% of the XSPICE deck's time. On the first 75 ns of the inverse deck (six accesses, three of them reads), against reltol 1e-4:

| deck | accepted | rejected | processor time | Q edges (24) | word-line edges (11) |
|---|---|---|---|---|---|
| t_inv_ds, XSPICE | 1646 | 695 | 255.1 s | 6.4 ps | 9.0 ps |
| t_inv_pwl, plain sources, trtol 7 | 824 | 222 | 170.2 s | 26.6 ps | 71.9 ps |
| t_inv_tr5b, plain sources, trtol 5 | 930 | 271 | 183.2 s | 24.1 ps | 46.4 ps |
| t_inv_tr3, plain sources, trtol 3 | 1132 | 398 | 213.1 s | 22.9 ps | 28.7 ps |
| t_inv_ref, plain sources, reltol 1e-4 | 1919 | 746 | 302.6 s | reference | reference |

Each read returned the same word in all five runs. trtol 5 would save another 10 to 14% here, at up to 46 ps on a word line, and is left for when the write loop has more slack than the deck's error (see Crossing runs). The pattern decks then took plain sources and trtol 3 for a while. With the control block of this cut, two whole decks stopped on 'timestep too small' at node CLK: the walking deck at sf_1p08V_m40C at 16.00 ns, 1 ns after the first falling clock edge, with its 0.5 ns maximum step, and the checkerboard at ss_1p08V_m40C at 27.45 ns, near the end of the first write pulse, with its 500 ns step and no breakpoints ahead of the input changes (signoff sim, build/int/lead/walking_sf and checkerboard_ss, extracted column). The cause was not found. The decks went back to XSPICE, which had run every short deck through at both crossings and every whole deck through at all five corners in earlier CI runs, and the checkerboard got its breakpoints ahead of every input change back. The plain sources are not used, so the pattern decks keep the cost of the XSPICE path, now with the inputs at the setup and hold limits. The decks have since gone back to plain sources, now through 1 kOhm and with a shorter step (see Plain sources through 1 kOhm).

## Rejected time points

The ngspice on this machine gives no reason for a step that it cuts (its step report is a build option), so the rejected points were placed in time instead: a copy of the checkerboard deck with plain sources stopped every 0.1 ns from 19 ns to 41 ns (`stop when time > t`, `rusage accept rejected`, `resume`; probe deck t_trace, tt_1p20V_25C). The stops themselves add time points, so this run gives where the rejected points fall, not how many there are. Of its 35 rejected points, 5 or 6 fell within 0.5 ns after each rising clock edge, where the clock buffer of the control block (XCKIN, XCKIP, XCKTN, XCKTP), its six registers, the edge pulse and the inputs inverted 0.2 ns after the edge all switch; 3 or 4 fell at each falling clock edge; 1 or 2 at each input change 1 ns ahead of an edge; and 2 each at 0.6 to 0.8 ns and at 6.3 to 6.5 ns after the edge of a write, in the write loop.

With XSPICE, 550 of the 2069 points that the first 65 ns of the deck tried were rejected (27%), against 169 of 996 (17%) with plain sources. At the trtol of 3 that the decks now take, 309 of 1401 are rejected (22%), so the tighter tolerance adds back 140 of them. A weaker kit buffer (sg13g2_buf_1) on every pin, for slower pin edges, saved only 5% (1004 accepted and 268 rejected points, 154.8 s, t_tr3_buf1), and is not used.

## Time step at the input pins

The third review reports that a random sequence whose inputs were valid from 1 ns before to 1 ns after each edge stopped on 'timestep too small' at the WE and CLK pins at ss, 1.08 V, 85 C and at ff, 1.32 V, -40 C, under reltol 1e-3. A pin carries the output of its kit buffer (sg13g2_buf_4, four fingers) and, inside the control block, the clock inverter's gates (CLK) or one register's transmission gate (WE). Short decks on the current cells (the control block as it stood at the start of these runs, extracted column, hand-run probe decks) were run at both corners to find the stop. None of them stopped:

| deck | inputs | ss, 1.08 V, 85 C | ff, 1.32 V, -40 C |
|---|---|---|---|
| first 75 ns of the inverse deck, inverted 0.2 ns after each edge | XSPICE | ran through, 248 s | ran through, 278 s |
| six accesses of random words, inverted 1 ns after each edge | XSPICE | ran through, 285 s | |
| six accesses, valid from 1 ns before to 1 ns after each edge and changed at random twice between | XSPICE | ran through, 345 s | ran through, 385 s |
| the same, with a 500 ns step and breakpoints ahead of every change, as the checkerboard had | XSPICE | ran through, 329 s | ran through, 358 s |
| the same random decks | plain sources | ran through, 224 s | ran through, 228 s |

The stop was therefore not reproduced by these decks. It came back on the leakage deck with plain sources at ff_1p32V_85C (signoff sim, build/int/patterns/leakage_ff, with the control block of that moment): 'timestep too small' at 94.36 ns, trouble with node TRIM1, a static pin that carries only its kit buffer's output and the gates of the trim delay's first inverter (XTB1N, XTB1P). The first 100 ns of that deck were then run by hand on the same cells:

| deck | maximum step | trtol | result |
|---|---|---|---|
| lk_old, XSPICE inputs (the former deck) | 200 ns | 7 | ran through, 1808 accepted, 686 rejected, 280 s |
| lk_new, plain sources | 200 ns | 3 | stopped at 94.36 ns, node TRIM1 |
| lk_new7, plain sources | 200 ns | 7 | stopped at 84.51 ns, node xbufclk.net1, inside the clock's kit buffer |
| lk_new05, plain sources | 0.5 ns | 3 | ran through, 1288 accepted, 370 rejected, 224 s |
| cbff_new, the checkerboard's first 100 ns, plain sources, inputs at the setup and hold limits | 500 ns | 3 | ran through, 1651 accepted, 438 rejected, 278 s |

Both stops fell 0.5 to 0.65 ns before the falling clock edge at which the leakage deck changes its inputs, after the quiet end of a write, and both named a node of the kit buffers on the pins. The stops therefore sit in the input buffers (sg13g2_buf_4) once the step has grown long ahead of an input edge, but why Newton fails there even at a step of 2.5e-19 s was not found. The leakage deck is back on the XSPICE inputs, which ran through, until the cause is known. The cause was found later, and every deck is now on plain sources (see Plain sources through 1 kOhm). The short decks of each pattern with the new inputs ran to the end at both corners (see the next section).

## Short decks at the corners

Each pattern deck, cut short and with the inputs at the setup and hold limits, plain sources and trtol 3, ran to its end at both crossings that stopped the random sequence (hand-run probe decks, the control block as it stood at the start of these runs, extracted column). The checkerboard's short deck keeps the 50 us standby: three writes, three reads, the standby and three reads again.

| deck | ss, 1.08 V, 85 C | ff, 1.32 V, -40 C | ff, 1.32 V, 85 C |
|---|---|---|---|
| checkerboard, short, with the standby | ran through, 249 s (sshot_cb_ret) | ran through, 307 s (ffcold_cb_ret) | ran through, 273 s (ffhot_cb_ret) |
| inverse, first 75 ns (six accesses) | ran through, 226 s (sshot_inv) | ran through, 225 s (ffcold_inv) | |
| walking, first 65 ns (ramp and five writes) | ran through, 128 s (sshot_walk) | ran through, 175 s (ffcold_walk) | |

These control cells still had the hold failure above, so every read of the checkerboard deck was wrong. At ss, 1.08 V, 85 C the second of the back-to-back writes raised no word line, as in the crossing run of the checkerboard.

The whole checkerboard deck then ran at tt_1p20V_25C with the control block of that moment, whose data registers had been changed since (signoff sim, build/int/patterns/checkerboard_tt, extracted column): no wrong bit, VSSA 3.63 mV as the word line rose, 99.78 mV at the end of the standby and 3.43 mV above its level 5 us into it, unselected word lines at most 16.9 mV, inputs kept 1.000 ns ahead of and 0.200 ns after each edge, in 1465.8 s of processor time (30.5 s for each of the 48 active cycles, the ramp and the standby included). In the CI run of e7ccf4c the former deck took 1838 s a run on average over the five corners. At ff_1p32V_85C the whole checkerboard deck also ran through (build/int/patterns/checkerboard_ff): no wrong bit, VSSA 9.26 mV as a word line rose, in 1517.6 s. Its VSSA read 548.67 mV at the end of the standby and had still risen 94.24 mV since 5 us into it, so the standby does not yet let VSSA settle at that corner. The whole inverse deck ran in the same way (build/int/patterns/inverse_tt): no wrong bit, VSSA 3.59 mV as a word line rose, in 1080.5 s (32.7 s for each of its 33 cycles), about what the former deck took (1060 s at tt on commit 5c8bc63), because the inverted inputs add as many time points as the plain sources save.

The energy deck with plain sources and trtol 3, on the same cells as its former run, gave 2.8419 pJ for the read and 1.7799 pJ for the write against 2.8397 and 1.7781 pJ with XSPICE, in 178.7 s of processor time against 222.2 s (tt_1p20V_25C, signoff sim runs build/int/patterns/energy_base and energy_pwl, the latter rerun by hand on the former's cells). With the control block of a later moment the same deck gave 2.9421 and 1.8351 pJ, so that change comes from the cells, not from the deck.

## Cost of the access march

The access march keeps its supply ramp and primes Q with a write and a read of the complement of word 15 at code 7. The test-condition march stops at its first passing code, because the fused code is that code plus one and no figure uses a read of the next code there. Each march stops its transient where the last read of a code is judged, 0.3 ns before the next edge.

A first cut also dropped the priming write, because every cell of a hand-run probe deck powered up holding 0 (all 256 cells at tt_1p20V_25C, sample 1, 14 ns into the ramp, build/int/access/probe_ramp), with a check that ran the march again with the write wherever the priming read returned anything else. In the clean-clone CI run of commit 1a34b71 that check fired in several marches at other corners and samples, each of which then ran twice, and at ss_1p08V_m40C sample 3 it fired again in the march that ngspice had stopped on its time step and that ran again at reltol 1e-4. The cut cost more than the cycle it saved, so the priming write is back.

Everything else is as before. Every read follows its own write of the same word, the word and its complement are read at each code, and a code passes only if both reads are right and every Q toggled. The corner march goes on until it has read the code after its own first pass and the fused code, and a march that ngspice stops on its time step runs again at reltol 1e-4.

One sample of each corner, before (the march of commit cd89596) and after, was run by hand through scripts/access_march.py on the same extracted cells, those of sample 1 of the signoff sim runs build/int/access/ref_tt and build/int/access/ref_ss:

| corner | march | cycles | processor time | access_ns | access_code0_ns | split_code0_mv | split_code1_mv | run |
|---|---|---|---|---|---|---|---|---|
| tt_1p20V_25C | before | ramp and 10 | 368.6 s | 2.8153 | 2.7848 | 33.05 | 44.04 | ref_tt |
| tt_1p20V_25C | after | ramp and 9 | 325.7 s | 2.8147 | 2.7846 | 33.07 | 43.69 | new2_tt_s1 |
| ss_1p08V_m40C | before | two ramps and 20 | 761.4 s | 4.1123 | 4.0821 | 24.91 | 32.52 | ref_ss |
| ss_1p08V_m40C | after | two ramps and 14 | 531.6 s | 4.1115 | 4.0820 | 25.24 | 32.60 | new2_ss_s1 |
| tt_1p20V_25C, reltol 1e-4 | before | ramp and 10 | 789.3 s | 2.7976 | 2.7675 | 32.02 | 42.97 | ref_tt_s1_1e-4 |
| tt_1p20V_25C, reltol 1e-4 | after | ramp and 9 | 702.0 s | 2.7977 | 2.7677 | 32.07 | 42.99 | new2_tt_s1_1e-4 |

Every march here picked and fused code 1. At reltol 1e-4 the two agree within 0.2 ps and 0.05 mV, so the differences of up to 0.35 mV at reltol 1e-3 come from the time steps, not from the cut. A cycle costs 38 to 43 s here. Those runs had no priming write (see above). With it back, the cut saves the reads of one code in the test-condition march where every part fuses code 1, four cycles at each corner but tt.

With the control block of a later moment, the march as it now is took 326.0 and 326.3 s for samples 1 and 2 at tt_1p20V_25C (access_ns 2.8362 and 2.8423) and 551.9 and 560.9 s at ss_1p08V_m40C (4.1438 and 4.1521), every sample fused at code 1 (signoff sim, build/int/access/live_tt and live_ss, extracted column).

## Initial conditions in place of the supply ramp

A first cut started the march from initial conditions, as the inverse bench does: the supply up from time 0, every word stored (word 15 as 0000, the others as the 0 they power up to), every Q latch (SENSEQ and the sense amplifier's QB) at 0, and no ramp or priming cycle. At tt_1p20V_25C, sample 1, it took 372.2 s against 368.6 s for the march it was to replace, and read the splits 0.6 and 0.9 mV lower (signoff sim, build/int/access/new_tt). The operating point of the powered macro cost about 80 s of processor time, because ngspice needed dynamic gmin stepping to find it, while the ramp and the idle time up to 14 ns cost 24 s. The operating point also starts VSSA and the replica from their settled levels, not from where a ramp leaves them. Other starts were no cheaper (hand-run probe decks in build/int/access/probe_op, tt_1p20V_25C, extracted column):

| start | operating point | analysis time |
|---|---|---|
| initial conditions, the march's own deck run to 19 ns | dynamic gmin stepping | 91 s, 8 s of it after the operating point (probe) |
| the same with a node set on VSSA, to 0.2 ns | dynamic gmin stepping | 78 s (t2) |
| the same with the first Newton run to 1000 iterations | dynamic gmin stepping after the 1000 | 275 s (t3) |
| node sets in place of the initial conditions | gmin stepping failed, source stepping | 80 s (t4) |
| no initial condition (`op`) | gmin stepping failed, source stepping | 52 s (op_full) |

The ramp is therefore kept, and the cut takes only the priming write away.

## The CI run of this cut

`.ci/run` on a clean clone of commit 1a34b71 with an empty HOME took 98 minutes on 8 cores and
659 core-minutes of ngspice processor time without write_margin (README, CPU time). It failed on
write_margin alone (Write loop, A bench with its own copy of the loop). Three things set its
length:

- The pattern benches now cost 366 core-minutes. The checkerboard's inputs at the setup and hold
  limits cost about a quarter more a cycle, and the 16 cycles that it no longer reads went to the
  sixth run at ss, 1.08 V, 85 C.
- The access bench took 209 core-minutes, more than before, because the priming read without a
  write fired its re-run in several marches. At ss_1p08V_m40C sample 3 both marches also stopped
  on 'timestep too small' at node EN, at 13.5 and 14.2 ns, just after the supply ramp and before
  any input moves, and ran again at reltol 1e-4 (4.08 ns there against 4.14 and 4.15 ns for the
  other two samples at reltol 1e-3). The cause is not found. EN now drives the input delay of the
  enable register in place of a transmission gate.
- signoff starts the runs in the order of the rows, so the single leakage run and the checkerboard
  at ss, 1.08 V, 85 C started after 70 minutes and made the last 25 minutes of the run, with most
  cores idle.

## Plain sources through 1 kOhm

The XSPICE inputs and their kit buffers cost half the processor time of a pattern cycle, so the
stops on 'timestep too small' with plain sources were traced once more. All figures below are
hand runs of the session that made the change, on the extracted column, at reltol 1e-3 with Gear
and KLU; their folders were not kept, so they are cited by what was run.

**What stops ngspice.** At each stop, KLU reported the matrix singular: a Newton step had left a
node voltage at NaN or infinity, and the time step was cut until it fell below its floor. The node
that ngspice names is the first free node of the matrix, not the one that failed, which is why the
earlier stops named CLK, EN, TRIM1 or a node of a kit buffer. A larger gmin changed nothing. Every
stop was met with a maximum step of 0.5 ns or more, and none with 0.2 ns or less.

**Attempts**, each on the first 65 ns of the walking deck (ramp and five writes), processor time:

| inputs | maximum step | sf_1p08V_m40C | ss_1p08V_m40C |
|---|---|---|---|
| XSPICE and kit buffers (sg13g2_buf_4), the former decks | 0.5 ns | 227.4 s | 235.7 s |
| XSPICE through 1 kOhm, no buffer | 0.5 ns | 207.2 s | 206.8 s |
| plain sources through 1 kOhm | 0.5 ns | 148.4 s | stopped at 15.76 ns, node CLK |
| the same with 0.3 ns edges | 0.5 ns | | 136.7 s |
| plain sources through 1 kOhm | 0.2 ns | 128.0 s | 125.7 s |
| plain sources through 1 kOhm (chosen) | 0.1 ns | 132.3 s | 128.7 s |

The last row costs 3 % more than 0.2 ns and was chosen because it keeps a factor of two below the
shortest step that was seen to stop. Against reltol 1e-4 on the same deck, the word-line edges lie
within 84 to 120 ps and the rises 58 to 94 ps late: more than the 38 ps of trtol 3 on the
checkerboard probe, and inside the write loop's slack (write_cycle_slack is at least 1.58 ns at ss,
1.08 V, 85 C on write_timing, whose own step is fixed below).

**The standby.** ngspice takes one maximum step for a whole transient, and the 50 us standby needs
a long one. The decks with a standby (checkerboard and leakage) therefore carry a pacing source
apart from the macro: a 1 pF capacitor driven by a sine that a piecewise-linear gate turns on
100 ns ahead of each active span and off 20 ns after it. Its truncation error holds the step near
0.1 ns while the clock runs and lets it grow through the standby. At 0.5 GHz the leakage deck at
ff_1p32V_85C stopped at 44.53 ns; at 1 GHz the same 46 ns probe ran through, so the decks take
1 GHz. This replaces the breakpoint source Vpace of the retention standby below.

**Whole decks** with plain sources (signoff sim, one corner each, step 0.2 ns, pacer at 0.5 GHz),
against the same deck with XSPICE in the clean-clone CI run of commit 1a34b71:

| deck | corner | plain sources | XSPICE in CI | result |
|---|---|---|---|---|
| checkerboard | ss_1p08V_m40C | 784.8 s | 1611 s | no wrong bit, VSSA 2.17 mV as a word line rose |
| checkerboard | ss_1p08V_m40C at 85 C | 719.3 s | 1449 s | no wrong bit, VSSA 2.68 mV |
| inverse | ss_1p08V_m40C | 725.3 s | 1347 s | no wrong bit |
| walking | sf_1p08V_m40C | 628 s | 1243.5 s | no wrong bit |
| energy | tt_1p20V_25C | 129.4 s | | read 2.9548 pJ, write 1.8406 pJ |

The decks as committed (step 0.1 ns, pacer at 1 GHz) ran once more at one corner each (signoff sim
in build/int/ci/, extracted column):

| bench | corner | processor time | result |
|---|---|---|---|
| checkerboard | ff_1p32V_85C | 710.0 s | no wrong bit, VSSA 9.16 mV as a word line rose, 548.68 mV at the end of the standby |
| inverse | sf_1p08V_m40C | 562.3 s | no wrong bit, VSSA 2.77 mV |
| walking | ss_1p08V_m40C | 486.0 s | no wrong bit, VSSA 1.87 mV |
| access, samples 1 and 2 | tt_1p20V_25C | 232.2 and 234.3 s | 2.8455 to 2.8519 ns, code 1 fused |
| access, samples 1 and 2 | ss_1p08V_m40C | 371.6 and 389.7 s | 4.1586 to 4.1618 ns, code 1 fused |
| write_timing | fs_1p08V_85C | | write_cycle_slack 3.305 ns |
| leakage, with the gate fixed as below | ff_1p32V_85C | 584.1 s | 1.4692 nA a bit, settled (drift 0.17 % and 0.02 %), VSSA 520.08 and 584.34 mV |

**Pacing through the last standby.** The first leakage run of the committed deck at ff_1p32V_85C
had used 24 minutes of processor time when it was stopped, more than the XSPICE deck's 21.7. The
pacing gate turned the sine off only between two active spans, and the leakage deck ends in its
second standby, so the step stayed near 0.1 ns through the last 50 us. The gate now also turns
off after the last span when the deck ends stopped, and a test of the generated decks checks that
the leakage deck's gate is off through both standbys.

**A retry in the deck.** Each pattern, leakage and energy deck checks the last time point of its
transient, and if ngspice stopped short it says so, doubles the pacing frequency, resets and runs
the transient again at half the step. signoff's own rule is that any ngspice error voids a run;
whether a run whose first transient stopped and whose second ran through is then accepted was not
tried here, since no deck at 0.1 ns has stopped.

**The access march** takes the same plain sources and the 0.1 ns step. Its access figure moves with
trtol (ss_1p08V_m40C, sample 1, hand runs of scripts/access_march.py on the cells of one signoff sim
run):

| setting | access_ns | processor time |
|---|---|---|
| trtol 7 | 4.2578 | 384 s |
| trtol 3 | 4.1911 | 430 s |
| trtol 2 (chosen) | 4.1622 | 480 s |
| trtol 1 | 4.1445 | 576 s |
| reltol 1e-4 | 4.1332 | 682 s |

trtol 2 reads the access 29 ps (0.7 %) later than reltol 1e-4, on the slow side, for 70 % of its
time. The march no longer needs the kit buffer, so sg13g2_buf_4 has left the access bench's cells.

**write_timing** took `tran 5p`, which capped its step at 5 ps. At `tran 20p` at ss_1p08V_m40C
with 85 C it took 111.6 s against 364 s and gave write_cycle_slack 1.5816 ns against 1.5885,
the read's slack 4.329 ns against 4.356 and the write pulse 5.3775 ns against 5.3757, every row
still met.

**Devices without a function.** The kit buffers and the XSPICE bridges were the only devices of
the decks that carried no function of the macro, and they are gone. The dummies inside the macro
each load a node whose timing the design depends on (the write-driver dummy on BL balances BL
against BLB, the replica's write-driver and sense-amplifier dummies give RBL the load of a real
bitline, and the dummy decode gives the replica word line the delay of a real row), so they stay.

## Power-up of the address registers

During the supply ramp every word line rises to about 0.35 V near 7.25 ns, while the decode's
inputs are still undefined, and word line 15 then makes a full pulse (about 12.9 to 17.2 ns at
sf_1p08V_m40C in the walking probe above), because the address registers power up holding 1111
and the access latch fires once as the supply arrives. It is harmless to the data: no word is
stored before the first edge, and every bench writes each word before it reads it. A user's first
access after power-up therefore sees nothing of it, but a macro that must keep its words through
a supply ramp would need the access latch held in reset until the supply is up.

## The CI run of plain sources

`.ci/run` on a clean clone of commit ae08158 with an empty HOME ended with exit 0 in 53.5 minutes
on 8 cores and 321.3 core-minutes of ngspice processor time, against 98 minutes and 659
core-minutes for commit 1a34b71 (README, CPU time). The pattern benches went from 366.4 to 170.9
core-minutes and the access bench from 208.7 to 94.6. No deck stopped on its time step, so the
retry in the decks and the access march's rerun at reltol 1e-4 never ran. Short single-thread
simulations and one OpenROAD run shared the machine for part of the run.

The leakage bench and the checkerboard at ss, 1.08 V, 85 C again started last, about 40 minutes
in, and ran alone for the last 13 minutes with six cores idle. Started first, they would have
shared the cores with the other runs and ended the run sooner, but signoff takes the runs in
the order of the rows.

## Cell and sense-amplifier benches

The cell and sense-amplifier benches are short, but they run once for every mismatch sample. In
the last CI run that measured them, write_margin took about 30 core-minutes (500 runs), sa_offset
11.7 (100 runs) and rsnm 9.4 (500 runs). All figures below come from the schematic. The runs were
made in build/int/cellbench/, which is not committed, and runs named `d_` or `w_` are hand runs of a copy of the deck with
the header that `signoff sim` wrote for the same corner and seed. Processor time on the shared
machine varies by about 20 % from run to run, so the number of transients is the firmer measure.

### Offset search of sa_offset

A trial of the old deck was one transient to 2.5 ns with SAE rising at 1 ns. The print step of
2 ps also capped the time step, so a trial took about 1,260 time points and 0.3 s, and the reset
that applies the new difference took 0.05 s. Twelve trials bisected from 128 mV to the 0.25 mV grid,
and a thirteenth timed one decision.

Two changes were made:

- SAE now rises at 0.1 ns and the run stops at 1.6 ns, so every trial still ends 1.45 ns after
  the edge. The bitlines are DC sources, so the first nanosecond only repeated the operating point.
- The search starts at 0 mV, steps out to 8, 16, 32, 64 and 128 mV on the side that the first
  trial shows, and then halves. Each bracket is a cell of the grid of a halving from 128 mV, so a
  sample with monotonic decisions gets exactly the old figure. Most samples take 7 or 8 trials.

The step was kept at 2 ps. Near the flip point both latch outputs fall within a picosecond of
each other and Q settles only 0.8 to 0.9 ns after SAE, so the decision depends on the step. With
the old deck, a 5 ps step moved sample 2 from 4.875 to 5.125 mV (p_5p), and a 10 ps step moved
samples 2, 4 and 5 by 0.25 mV (p_10p). A 1 ps step gave the same flip points as 2 ps on samples
1 to 5 (p_1p).

| runs | deck | samples | flip points | processor time a run |
|---|---|---|---|---|
| sa_base (`signoff sim`, tt_1p20V_25C) | old | 1, 2 | 7.375, 4.875 mV | 6.48, 6.65 s |
| sa_final (`signoff sim`, tt_1p20V_25C) | new | 1, 2 | 7.375, 4.875 mV | 3.06, 3.16 s |
| d_base (1, 2, 7 to 12), p_base (3 to 6) | old | 1 to 12 | 7.375, 4.875, -3.875, 8.625, -1.875, -3.625, -7.875, -6.875, -8.875, 4.625, 11.375, -0.375 mV | 6.2 to 7.3 s (p_base ran more than one thread, and is left out) |
| d_new3 | new | 1 to 12 | the same twelve values | 2.9 to 3.6 s |
| d_base | old | 13 to 20 | -3.125, -11.375, 10.125, -14.375, -1.625, -2.875, -18.125, 0.625 mV | 6.6 to 7.3 s |
| d_final | new | 13 to 20 | the same eight values | 3.0 to 4.2 s |
| d_bs30, d_bs50 | old, BL raised by 30 and 50 mV | 1, 2 | -22.625, -24.625, -42.625, -44.375 mV | 7.3 to 8.4 s |
| d_n3s30, d_n3s50 | new, BL raised by 30 and 50 mV | 1, 2 | the same four values | 4.0 to 5.0 s |

The raised BL runs push the flip point past 16 and 32 mV, so they test the steps out. The timing
figure decision_ps is unchanged (197.26 and 202.61 ps), and sae_up and outt_down are 0.9 ns
earlier because the edge moved. The 100 runs of the row should take about 5.3 core-minutes in
place of 11.7.

### Level search of write_margin

A run of the old deck cost 0.42 s to load, 0.41 s for the first transient to 11 ns (161 time
points, 621 iterations) and about 0.32 s for each later transient, which stops 0.8 ns after FB
returns (119 points, 530 iterations at tt_1p20V_25C, sample 1). The 100 ps print step caps the
step only through the flat middle of the write pulse. With the cap at 200 and 400 ps the first
transient took 132 and 119 points but 657 and 683 iterations, so a larger step saved nothing
(p_wm). The length of a transient is set by the write timer, and the 0.8 ns after FB returns is
the time that a cell written close to its threshold needs to settle, so the length was kept.

A narrower first bracket does not pay. The lowest level that wrote lies between step 13 (ff) and
step 131 (ss) of the 256 steps of the span in the baseline runs, so no aligned bracket of half the
span holds every corner, and a fall-back costs more trials at tt or ss than the bracket saves.

The old deck halved the level on the write of 0 for eight transients and then went on with the
write of 1 if that had failed at the lowest level that wrote a 0. At ff and fs the write of 1 sets
the margin, so those runs took 9 to 14 transients. The level is now halved on whether both values
were written. Both writes are monotonic in the level, so the bracket closes on the higher of the
two thresholds on the same grid, and every run takes eight transients. The margin is exactly the
old one. The value that does not set the margin is now left as a bound, so margin0_mv at ff and
fs reads lower than before (860.31 mV in place of 870.24 mV at ff, sample 1). The write_margin
script already reports such a value as a bound and takes the settled one.

| corner | samples | margin_mv, old and new deck | transients, old | transients, new | processor time, old | processor time, new |
|---|---|---|---|---|---|---|
| tt_1p20V_25C | 1, 2 | 627.15, 622.19 mV | 8, 8 | 8, 8 | 3.98, 4.80 s | 3.14, 3.03 s |
| ss_1p08V_m40C | 1, 2 | 245.16, 265.00 mV | 8, 8 | 8, 8 | 3.45, 3.60 s | 3.25, 3.19 s |
| sf_1p08V_m40C | 1, 2 | 359.26, 369.18 mV | 8, 8 | 8, 8 | 3.21, 4.01 s | 2.92, 2.82 s |
| ff_1p32V_85C | 1, 2 | 835.51, 820.62 mV | 11, 11 | 8, 8 | 3.98, 4.10 s | 4.44, 3.02 s |
| fs_1p08V_85C | 1, 2 | 567.62, 552.73 mV | 14, 10 | 8, 8 | 5.26, 5.05 s | 3.91, 3.08 s |
| sf_1p08V_m40C | 3 to 6 | 374.14, 384.06, 359.26, 344.38 mV | 8 each | 8 each | 3.0 to 3.4 s | 3.1 to 3.3 s |
| ss_1p08V_m40C | 3, 4 | 265.00, 265.00 mV | 8, 8 | 8, 8 | 2.87, 2.97 s | 3.14, 3.13 s |
| ff_1p32V_85C | 3, 4 | 830.55, 835.51 mV | 11, 11 | 8, 8 | 4.07, 4.05 s | 3.19, 3.04 s |
| fs_1p08V_85C | 3 to 5 | 557.70, 562.66, 567.62 mV | 10, 14, 9 | 8 each | 3.4 to 5.1 s | 2.9 to 3.2 s |

Samples 1 and 2 ran under `signoff sim` (wm_base_CORNER for the old deck, wm_joint_CORNER for
the new one) and the others by hand (w_base_CORNER, w_joint_CORNER). From the cost of each
transient, a run of eight transients takes about 3.1 s, so the 500 runs should take about
26 core-minutes in place of about 30.

### Read SNM

A run of rsnm at tt_1p20V_25C took 1.2 to 1.8 s (rsnm_base). Loading and the first operating point
took 0.28 s, the write transient 0.30 s (428 points), the read operating point 0.07 s, and the two
DC sweeps at 2 mV took 0.41 and 0.28 s (p_rsnm). A coarser sweep moves the butterfly, and a
shorter write transient moves the Q2 level at which the curve is clipped, for less than 0.3 s a
run, so the bench was left as it was.

## Input times past 100 us lost their edge

The leakage deck's second parked state moves A and D at 120335 ns. The generator printed source
times with six significant digits, so the edge's end point, 120335.1 ns, came out as 120335 ns,
and ngspice warned of non-increasing PWL points and took the pins to their new level in no time.
The generator now prints nine digits, which leaves every deck whose times stay below 100 us as it
was (scripts/stimulus.py, pwl).


## The CI run over 60 minutes

`.ci/run` on a clean clone of 210cbcf took 74 minutes on 8 cores, over the bound of 60, with
408.5 core-minutes (README, CPU time). Its rows took 60 minutes and the planted faults 13.5.

Cause, from the start and end times of the run folders of that run:

- The runs ahead of standby_leakage in the order of the rows (the three patterns, the access
  marches and the sampled cell benches, about 343 core-minutes) kept all eight cores busy until
  about 44 minutes.
- signoff starts the runs in that order, so the leakage run (15.9 core-minutes) started at 43.9
  minutes and the checkerboard at ss, 1.08 V, 85 C (12.3) at 45.5. They ended the rows at 59.8
  and 57.8 minutes, with most cores idle.
- The faults stage runs each planted fault's rows, with two runs at a time. The model's fault
  runs model_split at five corners, which took three rounds of about 4.5 minutes.
- A run's processor time on this machine moves by 13 to 69 % between CI runs of unchanged cell
  benches (README), so the same circuit has taken 74 and 93 minutes.

Fix so far: the model bench runs its offset search, which needs nothing from the other runs,
beside its path runs. signoff sim model at ss_1p08V_m40C gave the same figures in 3 min 52 s of
wall time, against about 4 min 40 s. In the CI run of b960555 that took the faults from 812 to
761 s only, because the model runs of the fault took about 4.2 minutes each, and the whole run
took 71 minutes (rows 58, faults 12.7).

What is left: the leakage run starts only once the runs ahead of it have started, and then takes
16 minutes. With the faults at about 12 minutes, the whole run ends under 60 minutes only if the
runs ahead of standby_leakage cost less than about 250 core-minutes, against 343. That is the
cut that the architecture's section on CI time already asks for, since a whole-macro cycle costs
about 20 s of processor time. The pending row ci_core_minutes holds the run's figures.
