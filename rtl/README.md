# Trim engine

The trim engine (`trim_engine`, in trim_engine.sv) finds the sense delay code of one sram16x16 part in production. After reset it steps TRIM from code 0, the fastest, and at each code writes and reads a word and then its complement through the macro's own ports. The first code at which both reads are right is the first pass, and the engine presents the next code up for fuse programming. A part whose first pass is code 7, or that never passes, has no code left and is flagged. This is the same rule as the access bench's march, so a code picked on silicon matches the one that the sign-off simulations pick.

The engine runs on the macro's clock and drives the macro's inputs directly. It holds 9 bits of state, which synthesis recodes into 12 flip-flops, and takes 105 cells of the kit's standard-cell library after the flow, hold buffers included.

## Ports

Reset is asynchronous and active low. You must release `reset_n` synchronously to `clk` (through the chip's own reset synchroniser), because the flow times its release against the clock edge.

| port | dir | width | meaning |
|---|---|---|---|
| clk | in | 1 | the macro's CLK, 100 MHz |
| reset_n | in | 1 | asynchronous reset, active low; a low level restarts the march |
| sram_en | out | 1 | to the macro's EN |
| sram_we | out | 1 | to the macro's WE |
| sram_addr | out | 4 | to the macro's A; the word under test, 15 by default |
| sram_d | out | 16 | to the macro's D; the test word, FFFF by default, or its complement |
| sram_q | in | 16 | from the macro's Q |
| trim | out | 3 | to the macro's TRIM; the code under test, and the code to fuse once `done` is asserted |
| done | out | 1 | the march has ended; held until the next reset |
| no_code | out | 1 | valid with `done`; the part has no code left, and `trim` stays at 7 |

Two parameters set the test: `ADDRESS` (the word, default 15) and `PATTERN` (the word written first, default FFFF). Every column reads a 1 and a 0 only if `PATTERN` is all ones or all zeros.

## Sequence

Each output is decoded from the state register, so an access that the engine drives in one cycle is sampled by the macro at the edge that ends it, and its Q is taken at the edge after that.

| state | EN | WE | D | what happens at the edge that ends it |
|---|---|---|---|---|
| START | 0 | 0 | PATTERN | first state after reset, with TRIM at 0 |
| WRITE_WORD | 1 | 1 | PATTERN | the macro writes the word |
| READ_WORD | 1 | 0 | PATTERN | the macro reads it |
| WRITE_COMPLEMENT | 1 | 1 | ~PATTERN | Q of the word's read is compared with PATTERN while the complement is written |
| READ_COMPLEMENT | 1 | 0 | ~PATTERN | the macro reads the complement |
| CHECK | 0 | 0 | PATTERN | Q is compared with ~PATTERN, then TRIM steps up or the march ends |
| FINISHED | 0 | 0 | PATTERN | idle, with `done` high |

A code takes five cycles, so `done` is asserted at the sixth rising edge after reset is released for a part that passes at code 0, and at the 41st at the latest (410 ns at 100 MHz). TRIM changes only at the end of CHECK, one cycle ahead of the next write, and stays still from each write through its read. The engine samples Q 10 ns after the edge of its read. The flow times Q as arriving 4.0 ns after that edge, the specification's access limit, and still has about 5 ns of setup slack, so a slower part is still judged correctly.

| result | `trim` | `no_code` |
|---|---|---|
| first pass at code 0 to 6 | first pass plus one | 0 |
| first pass at code 7 | 7 | 1 |
| no pass | 7 | 1 |

## Verification

Three command benches in the macro's sign-off configuration cover the engine. Each runs once, at the typical corner only, because no process, supply or temperature bears on RTL simulation, and the flow times its own slow and fast corners.

| bench | what it runs | figure |
|---|---|---|
| trim_bench | the engine around a behavioural read model of the macro, on hand-typed edge parts and on 200 draws of the split model at each of the five corners (seed 1) | `failures` |
| trim_reset | a reset test in Icarus: reset before the first clock edge, in the middle of a march and after it, with Q unknown until the first read | `unknown_outputs` |
| trim_flow | the stock OpenROAD flow for ihp-sg13g2 at 100 MHz, then routed timing at the slow and fast corners, one corner a session, with 5% early and late derates | `route_violations`, `setup_slack_ns`, `hold_slack_ns` |

The read model returns the written word with the failing columns' bits inverted, where a part's pass table gives the failing columns for each code and for the word and its complement. It also counts every read that does not follow a write of the same word at the same code, and every change of TRIM during a read. The bench fails a part on a wrong code or flag, on a missing `done` within 60 cycles, on an access in reset or after `done`, and on any such count. Where the split model or its parameters at a corner are missing, the draws of that corner count as one failure.

To run one bench while you work on the engine:

```
signoff sim signoff/sram16x16.toml trim_bench --corner tt_1p20V_25C
```

The flow takes about one minute on one thread and works under build/, never in the sources.
