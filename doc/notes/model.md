# Split model

The split model predicts the bitline split at sense enable for each trim code and mismatch draw, and whether each read of a word and its complement passes. The trim engine's bench draws its parts from it, and the product's trim code table comes from it. The `model` bench takes the model's parameters from block runs at the corner, then simulates the whole macro at the code that the model picks and prints the model's error against it. The use of the model package and the format of its parameter files are in `model/README.md`.

## Equations

A read of a 0 pulls BL through N4 and N2, and a read of a 1 pulls BLB through N3, N5 and N1. The cell's current rises over a ramp time t_r from the start t_0 of the fall, as the word line comes up, and then stays at its settled value I. The charge that it has drawn by SAE of code c, at t_c, is I W(t_c - t_0), with

W(x) = 0 for x < 0, x²/(2 t_r) for x < t_r, and x - t_r/2 beyond.

The other bitline floats, so a third of the charge's swing couples into it. The split is

s = I W(t_c - t_0) / C + d for a read of 1, and I W(t_c - t_0) / C - d for a read of 0,

where C is the bitline's effective capacitance with its partner floating and d is the imbalance (BL less BLB) that the pair has before any cell pulls. With a self capacitance C_s on each side and a coupling C_x between them, C = C_s + (C_s - C_x) C_x / (C_s' - C_x), where C_s' is the partner's self capacitance.

An amplifier with flip point o (BL less BLB at which its Q turns from 0 to 1) reads a 1 right when s > o and a 0 right when s > -o, so an exact tie fails. A part passes a code when all 16 columns read both the word and its complement right. Each read is of a freshly written value, as in the access bench, so every read at every code of a column uses the same cell current and the same offset. The part's fused code is its first passing code plus one, and a part whose first pass is code 7, or that never passes, is flagged. The chosen code that the bench compares is that of the median part of 1000 parts drawn with seed 1.

Each part draws, for every column, one cell current for each value from a normal distribution (I, sigma_I), clipped at 0, and one offset from (0, sigma_o). Both values use the slow side's I, t_0, t_r and C, so the fast side is modelled pessimistically.

## Parameters

Every parameter comes from the model bench's own block runs at the corner, with the column extracted (the configuration's column has its layout) and the other blocks as schematics. Times are taken from the row pulse start, RDP at half VDD. ACC comes from a plain source through 1 kOhm with 50 ps edges. Each path of the deck (the rows and the replica path of every code) has its own copy of the control's front end, taken from the control netlist itself: the dummy decode that makes the decode-done enable and the replica start enable, and every gate on those enables (read pulse gate and driver, replica word line gate and driver, write window gate). The SAE gate and buffers are copied in the same way. The rows' WRW comes from a copy of the control's write window driver and of the write timer's FB trail, with WRWB and ACCB from plain sources through 1 kOhm, and carries the 16 row drivers and 5 fF of wire. The whole macro is never used to set a parameter.

| parameter | from |
|---|---|
| SAE time of each code | one transient with eight replica paths (RWLR driver, replica on its own array ground, trim_delay at the code, SAE gate and buffers). SAE of code 0 carries 16 sense amplifiers, each with the extracted SAE wire of its column coupled to its own nodes, and the SAE of code c is SAET of code c plus the SAET to SAE delay of code 0 |
| t_0, t_r, I | the same transient: two rows on their own row drivers, each with 16 cell7t on an array ground of its own and the extracted wire of 16 columns with its couplings between the row's lines. Row A writes 0 and reads it, row B holds 1. The cell of each row that is measured has both bitlines held at VDD by ammeters. I is the settled current 1.6 to 1.8 ns after RDP, and t_0 and t_r are the least-squares fit of I W to the drawn charge (the falling side less the other side) between SAE of codes 0 and 7 |
| slow side | the value with the smaller split at the mean SAE time |
| sigma_I | relative sigma of 64 copies of each read stack (N4 and N2 with Q2 at the written level of the transient, or N3, N5 and N1), operating point with the kit's mismatch models, seed 11, times I |
| C | small-signal capacitances of the extracted column's BL and BLB at VDD less 50 mV with every word line low and SAE low, from a copy of the column netlist that brings BL and BLB out as ports |
| d | the extracted column in the same transient with its word lines low: BL less BLB at each code's SAE, averaged |
| sigma_o | 24 sense_amp with mismatch models, seed 12, bitlines 70 mV below VDD, bracket of -48 to 48 mV checked, then 7 halvings, SAE through 1 kOhm and 2 fF, 5 ps maximum step |

Each array ground is an array_bias with its footer on (ACT from a plain source through 1 kOhm) and a capacitor of 480 fF, which is the 20 fF wire estimate of the top level and the extracted VSSA wire of 16 columns. The replica cells of every path start from the state that a replica cell reaches in a short run of its own: the macro's supply ramp (10 ns in 40 steps), then the footer on until the moment of the macro's read of the complement (50 ns). The bench prints that state (replica_q2_mv), the row and SAE delays of the transient (rdp_to_rwlr_ps, rdp_to_wl_ps, rdp_to_rwl_ps, saet_to_sae_ps), WRW when WL of row A is at half VDD (wrw_at_wl_mv) and the highest FB of row A in the read (fb_peak_mv).

The 16 amplifiers on each of the eight SAE nets would cost more processor time than the rest of the bench, which is why only code 0 carries them. The trim delay's output stage is the same at every code, and SAET of every code drives its own copy of the SAE gate.

## Whole-macro reference

The reference is one transient of the whole macro, nominal at the corner, built from the access bench's deck (its stimulus, preamble and upper levels): supply ramp, then at the chosen code a write of 0xFFFF into word 15, its read, a write of 0x0000 and its read. Inputs come from plain sources through 1 kOhm with 0.1 ns edges, the maximum step is 0.1 ns and trtol is 2, as in the access bench. The split of each read is taken at SAE at half VDD on all 16 columns, and the bench compares the model's mean split at the chosen code with the mean over the 16 columns of the slow-side read. Both reads must return the right word, or the bench fails.

The model bench's cell list in the sign-off configuration holds row_decoder and array_bias, so the bench takes both from the sign-off netlist.

## Results

Runs of `signoff sim signoff/sram16x16.toml model --corner C -j 1 --out DIR/C`, with DIR build/int/model5, the bench of attempt 7 below at every corner, on the replica whose word line carries its wire estimate (replica note). The parameters come from the block runs (extracted column, other blocks schematic), the reference is the whole macro with the extracted column, nominal. The parameter files in `model/parameters/` were written from these runs. The main figure, `doc/model_split.png`, draws the model's split at every code and the macro's split at the chosen code, drawn from the same runs. The processor times were taken with all eight cores busy.

| corner | slow side | C | d | I | sigma_I | t_0, t_r | sigma_o | replica Q2 | RDP to WL, RWL | first pass, chosen | model | macro | error | processor time |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1p20V_25C | 0 | 33.1 fF | 5.5 mV | 21.2 uA | 2.6 % | 293, 559 ps | 12.4 mV | 970 mV | 381, 399 ps | 0, 1 | 37.7 mV | 35.6 mV | 5.6 % | 340 s |
| ss_1p08V_m40C | 0 | 33.2 fF | 5.0 mV | 12.9 uA | 5.9 % | 492, 608 ps | 11.3 mV | 726 mV | 530, 548 ps | 0, 1 | 28.8 mV | 31.3 mV | 8.2 % | 349 s |
| ff_1p32V_85C | 1 | 32.7 fF | 2.0 mV | 26.2 uA | 2.6 % | 199, 478 ps | 14.1 mV | 1208 mV | 297, 310 ps | 0, 1 | 60.8 mV | 55.1 mV | 10.4 % | 342 s |
| sf_1p08V_m40C | 0 | 33.2 fF | 5.1 mV | 15.6 uA | 3.6 % | 397, 521 ps | 11.5 mV | 762 mV | 449, 458 ps | 1, 2 | 34.4 mV | 35.5 mV | 3.1 % | 345 s |
| fs_1p08V_85C | 0 | 33.2 fF | 3.4 mV | 15.9 uA | 2.7 % | 355, 761 ps | 12.4 mV | 954 mV | 494, 527 ps | 0, 1 | 40.1 mV | 38.4 mV | 4.4 % | 321 s |

The median part first passes at code 0 and is fused at code 1 at every corner but sf_1p08V_m40C, where it first passes at code 1 and is fused at code 2. Both reads of the macro returned the right word at every corner. Without mismatch, the 16 columns of the macro split alike, to within 0.1 mV on the read of 0. The fitted charge of the slow side stays within 1.3 % of the charge drawn by code 7 over the whole trim span.

SAE of the chosen code in the block run came within 1 ps and 5 ps of the macro's at ss_1p08V_m40C and sf_1p08V_m40C, and 16, 19 and 14 ps later at tt_1p20V_25C, ff_1p32V_85C and fs_1p08V_85C. Every corner is within the 15 % limit. The model is still low at ss_1p08V_m40C, because the block run's word lines rise 8 to 10 ps later than the macro's there (see Open points).

## Attempts

Attempts 2 to 5 are in `build/int/model2/`, attempt 6 is in `build/int/model3/` and attempt 7 is in `build/int/model4/`.

| attempt | change | corners run | result |
|---|---|---|---|
| 1 | column-level reference (the note's earlier form): extracted column, copies of the control's gates from one PWL edge, SAE and rows loaded by wire and gates at 15 fF/um2, lumped to ground | all five, build/int/model | error 0.1 to 11.3 %, but chosen codes 2, 5, 1, 4, 2 against the macro's 1 everywhere |
| 2 | whole macro as the reference. Rows loaded by 15 real cells and the wire lumped to ground, SAE of code 0 by 15 real amplifiers and its wire lumped to ground | tt_1p20V_25C, run not kept | chosen code 1, model 33.7 mV against 46.2 mV, error 27 % |
| 3 | the extracted wire kept with its couplings: between the row's four lines, and from SAE to each amplifier's own nodes | all five, build/int/model2/attempt3 | errors 3.5, 31.6, 4.7, 21.2, 2.4 % (tt, ss, ff, sf, fs). ss and sf chose code 2 |
| 4 | replica, measured cells and row loads on array grounds of their own (array_bias, footer on) | ss_1p08V_m40C, build/int/model2/attempt4 | SAE 4 ps later, error 31.2 % |
| 5 | replica cells start from the state after the macro's supply ramp | all five, build/int/model2 | errors 2.4, 19.9, 4.2, 16.7, 1.8 % |
| 6 | every path driven from ACC through its own copy of the control's dummy decode and the gates on the decode-done enable, in place of a plain 50 ps enable | all five, build/int/model3 | errors 0.8, 16.0, 4.8, 11.5, 4.9 % |
| 7 | WRW of the rows from copies of the control's write window driver and FB trail, in place of a plain source held at 0 V in the read. Row B's WRW on the same net | all five, build/int/model4 (ss and sf first) | errors 2.4, 8.1, 6.2, 4.7, 7.5 %, the results above |

## Failures on the way

The first form of the bench met 15 % against its own column-level reference, but that reference shared the block runs' errors, so the bench picked codes 2 to 4 steps above the macro's. Probing RDP, DEC_DONE, RWLR, WL15, RWL15, RDONE, SAET and SAE in short runs of the whole macro (nominal, code 0, build/int/model2/explore) showed the row pulse start and RWLR within 5 ps of the block run at tt_1p20V_25C, and three differences behind it.

Gate capacitance at 15 fF/um2 in place of the other columns' cells and amplifiers overloaded the rows and SAE. Real cells and amplifiers moved WL by 98 ps, RWL by 72 ps and SAE by 32 ps (attempt 2), but the word lines still rose about 40 ps late (WL 418 ps against 376 ps from RDP at tt_1p20V_25C), and the model stayed 27 % low. WLB fell at the same moment in both, so the load was still at fault. The extracted wire of a row couples WL and RWL to FB and VDDW about as strongly as to ground (about 1 fF a column each), and FB and VDDW are held only by small devices, so they rise with the word lines. Lumping that wire to ground overloaded the row. A row of 16 extracted columns in the block deck gave 380 ps, the wire with its couplings 383 ps, and the rows now carry the couplings. The same holds for SAE, whose wire couples to MIDT, MIDC, OUTT and OUTC of each amplifier.

At ss_1p08V_m40C the replica then fired about 30 ps later in the macro than in the block run (RDONE 79 ps against 53 ps from RDP), although RWLR rose alike. The replica cells' Q2, the gate of N2, stood at 0.72 V in the macro and at 0.87 V in the block run. Q2 of a replica cell charges through the long N3 for microseconds after power-up, and the macro is read 50 ns after its supply ramp, whereas the block run started from the operating point. At the cold corners N2 runs near threshold, so the replica draws about a fifth less current in the macro. The block run now sets its replica cells to the state that a separate run of one replica reaches over the same ramp and time (726 mV at ss_1p08V_m40C). This moved SAE of code 0 at ss_1p08V_m40C from 776 ps to 800 ps, against 801 ps in the macro. The array grounds alone had moved it by 4 ps, although the replica lifts its own VSSA by about 10 mV, as it lifts the macro's by 8 mV.

In the macro the decode-done enable is made by the dummy decode, whose last gate pulls up through a 0.3 um PMOS of 0.25 um length, and it rises over 465 ps (10 to 90 %) at ss_1p08V_m40C. The block run had a 50 ps edge in its place. The enable's slope reaches the read pulse and the replica word line in different measure, because their gates stack it differently, so the block run fired its replica paths early against the row pulse start. With the copied front end (attempt 6), SAE of code 1 came within 2 ps of the macro's at ss_1p08V_m40C (839.0 ps against 840.6 ps, from 832.1 ps) and within 3 ps at sf_1p08V_m40C (686.7 ps against 684.0 ps, from 679.4 ps). The word lines did not move (WL 537 ps, RWL 556 ps at ss_1p08V_m40C), and the foot of RDP moved only from 127 ps to 131 ps before the row pulse start at 10 % of VDD, against 142 ps in the macro.

Two short runs at ss_1p08V_m40C (build/int/model3/probe_step_ss, build/int/model3/probe_macro_ss) show that the word line difference does not come from the solver. The block run with the macro's settings (trtol 2, maximum step 0.1 ns) gave WL 540 ps and RWL 560 ps. The whole macro with a 10 ps maximum step gave WL 517 ps and RWL 532 ps, RDP's foot at 134 ps, and a split of 34.5 mV on column 0 at code 1, against 36.7 mV (mean of 16 columns) at 0.1 ns. The word lines therefore rise 20 ps earlier in the macro when both are integrated finely, and the reference's 0.1 ns step adds about 2 mV to the macro's split at ss_1p08V_m40C. That run took 456 s of processor time and is not part of the bench.

In attempt 7, short runs at ss_1p08V_m40C probed row 15's driver (SEL, WLB, RWLB and the stack nodes), WL, RWL, FB, VDDW, WRW, WRP and the cell of column 0 in the whole macro (build/int/model4/probe_macro_ss, 0.1 ns step, as in the reference) and the same nodes of row A in the block run (build/int/model4/probe_block_ss at 10 ps and probe_block_step_ss at 0.1 ns). The figures are from the schematic with the extracted column. SEL, WRP and VDDW (1.14 V at most) matched to within 10 mV, and the cells of the row held the same 0 with Q2 at 0.71 V in the macro and 0.75 V in the block run. FB and WRW did not match, as the table shows.

| node in the read of 0 | macro, 0.1 ns step | block run, 10 ps step | block run, 0.1 ns step |
|---|---|---|---|
| WRW at the row pulse start | 41 mV | 0 mV | 0 mV |
| WRW 800 ps after the row pulse start | 251 mV | 0 mV | 0 mV |
| FB, highest | 1.36 V | 1.31 V | 1.30 V |
| WLB, RWLB at half VDD | 213, 185 ps | 216, 194 ps | 219, 196 ps |
| WL, RWL at half VDD | 522, 538 ps | 537, 556 ps | 549, 569 ps |

In the control, the FB trail takes TRL low in every access, reads included, which turns off the window driver's pull-down (the stack of XWRWDN1 and XWRWDN2) and turns on its long holder XWRWDH. WRW therefore floats and drifts up from 0 V through the read, and the block run's plain source held it at 0 V. With WRW above 0 V, the PMOS of the row driver that restores FB (gate on WRW) conducts less while FB is coupled above VDD, so FB rises higher with the word lines and draws less of their charge. With the control's own driver and trail in the block run (attempt 7), WRW stood at 225 mV when WL crossed half VDD, FB reached 1.37 V, and WL and RWL rose 7 and 8 ps earlier (530 and 548 ps). The model's split at ss_1p08V_m40C rose from 30.8 mV to 33.7 mV. The first stage did not move (WLB 216 ps, RWLB 193 ps at half VDD), so at the same 0.1 ns step the macro's WLB and RWLB still fall 6 and 11 ps earlier than those of probe_block_step_ss, and the cause of this has not been found.

## Open points

- The model is 8.2 % low at ss_1p08V_m40C and 3.1 % low at sf_1p08V_m40C (runs build/int/model5). The word lines of the block run still rise 8 to 10 ps later (WL 530 ps, RWL 548 ps) than the macro's (522, 538 ps) at ss_1p08V_m40C. A row of 16 extracted columns and one schematic cell, driven by the block run's row driver, gave 533, 551 ps before attempt 7, so the row's wire model accounts for about 4 ps of this. The rest is in the first stage of the row driver (see Failures on the way).
- WRW drifts up through every read of the macro, because TRL turns off the window driver's pull-down in each access. At ss_1p08V_m40C it reached 251 mV 800 ps after the row pulse start and was still rising by about 26 mV every 100 ps. The row driver's FB pull-down (XFBGN2, gate on WRW) is in series with SEL, so in a long read the selected row's FB can be pulled low once WRW passes the NMOS threshold, which would cut the feedback of every cell in the row. This belongs to the control's owners, and the margin has not been checked at any corner.
- The whole macro's replica state depends on the time since its supply ramp, and a part that has been powered for milliseconds holds Q2 at its operating point (870 mV at ss_1p08V_m40C). Its replica then fires about 25 ps earlier at ss_1p08V_m40C (SAE of code 0 at 776 ps in attempt 4), so a code picked in the access bench gives less split on silicon than in simulation. The access bench and the trim code table should be read against this.
- At ff_1p32V_85C and fs_1p08V_85C SAE comes 15 to 20 ps later in the block run than in the macro, in attempt 6, and the model reads 6.2 and 7.5 % high there in attempt 7.
- The 24 offset samples have a mean of 4.5 to 5.6 mV at every corner (the same seed draws the same devices). The model draws offsets about 0 and keeps only the sigma.
- sigma_I comes from the read stacks alone at the written Q2 level, and is applied to the settled current, so the ramp's own spread is scaled with it.
- The read of 1 in the block run holds a settled 1, not a freshly written one.
- The processor time is 240 to 281 s a corner (attempt 7), above the 4 minutes that a run should take. The runs of attempt 7 at ss_1p08V_m40C and sf_1p08V_m40C ran side by side and took 251 s and 254 s. The copied front end adds about 8 s to the read paths (94 s at ss_1p08V_m40C when run alone). The rest of the rise came with other simulations sharing the machine, which took the whole macro from 98 to 121 s up to 140 s at ss_1p08V_m40C, so the runs should be timed again on a quiet machine.
