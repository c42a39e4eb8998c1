# Trim engine

The trim engine marches TRIM from code 0 up on one part. At each code it writes the test word (FFFF at word 15), reads it, writes the complement and reads that, so every column reads a freshly written 1 and a freshly written 0. The first code at which both reads are right is the first pass. The engine then presents the first pass plus one for fuse programming, or flags the part when the first pass is code 7 or no code passes. The user guide of the trim engine has the timing of each state and the parameters.

| state | EN | WE | D | at the edge that ends it |
|---|---|---|---|---|
| START | 0 | 0 | FFFF | TRIM is 0 |
| WRITE_WORD | 1 | 1 | FFFF | the word is written |
| READ_WORD | 1 | 0 | FFFF | the word is read |
| WRITE_COMPLEMENT | 1 | 1 | 0000 | Q of the word's read is compared, the complement is written |
| READ_COMPLEMENT | 1 | 0 | 0000 | the complement is read |
| CHECK | 0 | 0 | FFFF | Q is compared, then TRIM steps up or the march ends |
| FINISHED | 0 | 0 | FFFF | `done` is high |

| port | dir | width | meaning |
|---|---|---|---|
| clk | in | 1 | the macro's CLK |
| reset_n | in | 1 | asynchronous reset, active low, released synchronously |
| sram_en, sram_we | out | 1 each | to EN and WE |
| sram_addr | out | 4 | to A |
| sram_d | out | 16 | to D |
| sram_q | in | 16 | from Q |
| trim | out | 3 | to TRIM, and the code to fuse once `done` is high |
| done | out | 1 | the march has ended |
| no_code | out | 1 | the part has no code left; `trim` stays at 7 |

## Results

All figures below come from RTL simulation in Icarus 13 and from the kit's stock OpenROAD flow, run with `signoff sim signoff/sram16x16.toml NAME --corner tt_1p20V_25C`: trim_reset and trim_flow on the working tree over commit ae08158, and trim_bench on the model parameters of this cut.

| bench | figure | value | row |
|---|---|---|---|
| trim_reset | unknown_outputs | 0, over 141 samples of every output | met |
| trim_bench | failures | 0, over the 9 edge parts and 200 model draws at each of the five corners (signoff sim, on the parameters recorded from the model runs build/int/model5/CORNER, with the replica word line loaded by its wire) | met |
| trim_flow | route_violations | 0 | met |
| trim_flow | setup_slack_ns | 5.0532 | met |
| trim_flow | hold_slack_ns | 0.0860 | met |

The bench takes 200 draws (seed 1) at each corner from the model's `load_parameters`, `draw_parts` and `passes` with the word FFFF, and also counts every draw on which the model's own `pick` differs from the bench's expected code. Most draws fuse code 1, and the cold corners reach code 5 (model draws of 1000 parts at ss_1p08V_m40C: 606 at code 1, 282 at 2, 90 at 3, 20 at 4, 2 at 5), so the draws reach the codes above 1 that the edge parts cover by hand.

The flow took 1.0 minute of wall time on one thread. After clock tree synthesis the repair found 6 hold violations and inserted 6 delay cells. Each corner was then timed in its own OpenROAD session on the routed design with its extracted parasitics.

| corner | Liberty | setup slack | hold slack | worst hold path |
|---|---|---|---|---|
| slow | 1.08 V, 125 C | 5.0532 ns | 0.3194 ns | `state[6]` to `state[1]` |
| fast | 1.32 V, -40 C | 5.5011 ns | 0.0860 ns | `state[1]` to `sram_en`, against the macro's 0.2 ns hold |

At both corners the worst setup path runs from `sram_q` to `word_correct`, because Q is taken to arrive 4.0 ns after the clock edge. The recovery and removal checks of `reset_n` have slacks of 7.19 ns and 0.50 ns or more.

The engine takes 105 cells (12 flip-flops, 43 buffers and 6 hold delay cells among them) and 1442 um2 of cell area on an 80 um square core, which is sized for the power grid's TopMetal1 stripes, not for the logic.

## Design failures

| failure | cause | fix |
|---|---|---|
| EN and WE were high throughout reset, so the macro wrote word 15 at every edge of a reset | the first draft reset straight into WRITE_WORD | reset now enters START, which drives no access, and trim_bench fails any access in reset |
| the first reset test reported 6 unknown outputs 1 ns after time 0 | the test set `reset_n` low in its declaration, which gives the engine's asynchronous reset no falling edge to act on | the test drives `reset_n` low at time 0, which is a falling edge from unknown |
| `make test` failed after a clean-clone sign-off run that had met every trim row, on 'trim_bench ... reports no cpu_seconds' | scripts/core_minutes.py reads the processor time from every run's log, and the trim benches run no ngspice, so they printed none | each trim bench prints `cpu_seconds`, the processor time of its own process and its ended children (Icarus, Yosys, OpenROAD) |

The second failure was in the test, not in the engine. It does show that the engine's outputs are unknown until reset has been asserted, which is the normal behaviour of an asynchronous reset.

## Faults tried by hand

Each of these slips was run once on a copy of the engine under build/, against the edge parts and the reset test. The second is the planted logic fault of the sign-off configuration (tests/faults/trim_first_pass.patch, caught by the trim_bench row); on a copy with the model's parameters in place it gave 1007 failures over the edge parts and the 1000 model draws.

| slip | bench | result |
|---|---|---|
| `trim` left out of the reset | trim_reset | 1 unknown output |
| the first pass fused without the step | trim_bench | 7 of 9 edge parts fail |
| the word's read ignored | trim_bench | 3 of 9 edge parts fail |
| reset into WRITE_WORD | trim_bench | every edge part fails, 18 checks in all |
