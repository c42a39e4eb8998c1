Design review
=============

The plan was reviewed before design work by readers who had no part in it. Each finding below was
worked through a concrete case, and the plan was changed before any block was designed. The last
column names the test or run that now covers the case, or the pending row where its part is not built
yet. Findings R1 to R12 come from the first review, S1 to S5 from a second reading of the plan, R13 to
R17 from the review of the assisted, source-biased cell that replaced the first landing's cell, R18
to R24 from the review of the drawn column, and R25 from a check of the drawn macro's standby states
and replica loads. R19 to R22 are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - Word 5 is read right after word 4 while the static decoder still selects row 4, so row 4
       discharges the wrong bitlines, and on a write it is written with 0s.
     - Every row pulse waits for a decode-done enable from a dummy decode path, and no select is live
       between accesses.
     - checkerboard and inverse benches read neighbouring rows with opposite data and print
       ``unselected_wl_max_v``; write_timing prints the same for a write after a read
   * - R2
     - medium
     - NAND2 row gates give an active-low select, but the wordline driver was written for an active-high
       one, so 15 rows fire together.
     - The decoder output is ROWSEL_B and wl_driver decodes it as active low.
     - function_tt
   * - R3
     - medium
     - If SAE fires in a write, Q changes on a write. If it is suppressed, nothing ends the write, and a
       write ended by SAE would shrink with TRIM.
     - SAE reaches the sense amplifiers only on a registered read, and a write timer independent of TRIM
       ends every write.
     - pattern benches count a Q that changes during a write cycle as an error
   * - R4
     - high
     - With the replica started after decode, the slow bitline splits by 500 mV even at code 0, so every
       part passes at code 0 and codes 2 to 7 are never reached.
     - The replica wordline starts from the access enable in parallel with decode, and the sense timing is
       set in millivolts at SAE (about 25 mV at code 0, about 12 mV a step).
     - access bench prints the split at SAE and the pass result of every code; the model bench prints
       the first passing and chosen code of a nominal part at each corner (row model_split)
   * - R5
     - high
     - A write of 0 at sf, 1.08 V, -40 C needs about 270 mV of mean headroom, and Q2 then reaches only
       about 0.31 V.
     - The cell is sized first on its own write margin, read SNM and leakage benches, at the corners where
       each binds.
     - cell sizing record in doc/notes/cell-sizing.md; write_margin, read_snm and standby_leakage rows
   * - R6
     - high
     - After a write of 0, Q2 sits near FB minus Vtn, so a read in the next cycle meets a weak N2 and a DC
       butterfly measures a cell that does not exist in use.
     - N2 and N4 are sized for that gate level, the replica copies the slower read path at cold, and the
       read butterfly takes Q2's high level from a transient write of 0.
     - inverse bench reads each word in the cycle after its write; rsnm bench and its unit tests
   * - R7
     - high
     - A part is fused once at test and then runs over the whole range, so a code picked at 25 C may
       read wrongly at sf, -40 C.
     - The project adds a row for the code picked at the part's test condition (its process, 1.20 V,
       25 C) held at every corner. The pattern benches run at TRIM = 1.
     - access bench prints ``access_fused_ns``; row access_time_fused. To keep CI in its time, each
       march covers codes 0 to 3 and goes on to code 7 only when no code up to 2 passes or the fused code
       lies higher
   * - R8
     - medium
     - The corner set has no slow-hot or fast-cold corner, so some races are never run.
     - A one-chain probe shows that temperature moves speed by under 2 % at ss, 1.08 V. Crossing runs at
       ss 1.08 V 85 C, ff 1.32 V -40 C and ff 1.08 V 85 C come before the corners are closed.
     - crossing runs (make crossing), recorded in doc/notes/crossing.md; the checkerboard at ss, 1.08 V,
       85 C dropped two writes and is the pending project row checkerboard_ss_hot
   * - R9
     - medium
     - A butterfly square and a bisection capped at VDD cannot go below 0, so one broken cell among 99
       good ones still passes the 3-sigma row.
     - Both benches report signed margins, and project rows require every sample above 0.
     - unit tests of the SNM and bisection code; rows read_snm_every_sample and
       write_margin_every_sample
   * - R10
     - high
     - The benches as first planned need about 390 core-minutes against 240 for CI.
     - Each access sample is one transient, with 3 samples a corner, and faults aim at rows with one
       corner. The README keeps a table of measured core-minutes.
     - core-minute table in the README, from the CI log
   * - R11
     - high
     - 22 kit flip-flops leak about 590 nA at ff, 85 C, 1.5 times the macro's whole budget.
     - The macro uses its own low-leakage registers, and a table of off widths keeps the periphery below
       128 nA.
     - leakage bench; leakage table in the datasheet
   * - R12
     - low
     - Kit flip-flop clock to Q alone nearly fills the 0.30 ns register budget.
     - Own registers with a light load, budgeted at 0.35 ns, and the access chain re-budgeted to 1.6 ns
       at ss.
     - access_time row
   * - S1
     - high
     - The binding rows on the extracted column are judged only on the schematic, so a layout that adds
       5 fF to BLB alone costs a whole trim step unseen.
     - The analog configuration of the drawn column gets rows for the three patterns, the access march
       and the model split, with the extracted column and the schematic periphery at every corner.
     - every whole-macro bench of signoff/sram16x16.toml, the three patterns and the access march
       included, simulates the extracted column in all 16 places; row column_read_write of
       signoff/column.toml (the drawn column alone, every corner); row model_split on the whole macro
       with the extracted column, every corner
   * - S2
     - high
     - The march read one stored word at every code, so half the offsets were never tried, and a Q that
       already held the word made no edge to time.
     - At each code the march writes and reads a word and then its complement, so every Q toggles both
       ways. A code passes only if both reads are right and every Q moved, and the slower read is
       reported.
     - access bench and the unit tests of its march code; the model and the trim engine take the same
       rule (model tests, row trim_bench)
   * - S3
     - high
     - Trim and replica see settled 0s, but a 0 read right after its write has Q2 near FB minus Vtn and
       reads more slowly.
     - The march writes the word just before each read. A hand-run read-current deck (not kept in the
       project, nominal devices) showed that a fresh 0 read on BL
       is the slower path at cold (32 uA against 62 uA on BLB at ss, 1.08 V, -40 C), so the replica cells
       hold a just-written 0 and read through N4 and N2 with Q2 at VDD minus Vtn.
     - access bench (every read follows its own write); row replica_slow_side (column bench at ss and
       sf cold: the read of 1 splits 44 and 38 mV more than the read of a fresh 0, schematic)
   * - S4
     - medium
     - Every pattern wrote each cell in one direction only, so a write of 1 over 0 with the macro's own
       pulse was never run.
     - The inverse bench first writes the checkerboard to every word and then the inverse over it.
     - inverse bench, every corner
   * - S5
     - medium
     - Standby leakage depends on the stored data, and a buffer of 0s draws more than one of 1s.
     - The leakage bench measures settled current with all 256 bits at 0 and at 1, and reports the
       larger.
     - leakage bench
   * - R13
     - high
     - A write of 0 at ss and sf cold clears 150 mV only with a 4 ns pulse, and a timer set by PMOS
       pull-ups shrinks to about 2 ns at sf while the write of 0 does not get faster.
     - The write pulse lasts at least 4 ns at ss and sf cold, from a timer limited by NMOS devices, and
       the selected row's VDDW drops by at least 0.4 V at the cold corners during the pulse alone.
     - write_margin at every corner with the real VDDW driver and the design's own pulse;
       write_timing prints the pulse width and the VDDW drop at every corner
   * - R14
     - high
     - A read of a stored 0 at fs, 1.08 V, 85 C with N2 0.15/0.35 and N4 0.2/0.13 has a read ratio near
       0.3, and Q rises past inv1's trip, so the cell flips with no mismatch.
     - The Q lobe at fs hot and ss cold is sized first, with N2's gate at the level that a write of 0
       leaves, at a read ratio of about 1 or more (a weaker N4 and a wider N2).
     - rsnm at every corner with Q2 from a transient write of 0; the inverse bench reads each word
       right after its write
   * - R15
     - high
     - At ff, 85 C the replica's 16 cells on plain VSS draw 88 to 154 nA, and the periphery of the first
       landing about 130 nA more, so the macro lands above its 384 nA.
     - The replica cells sit on VSSA, DATA returns low after a write, and the budget is 0.75 nA a cell
       and 120 nA for the periphery with the replica, kept in a table by block.
     - leakage bench at ff hot; leakage table by block in doc/notes/leakage.md
   * - R16
     - medium
     - A typical ss part fused at 1.20 V, 25 C and read at 1.08 V, -40 C loses about 5 mV a step,
       because the read current falls about three times while an inverter slows only 1.7 times.
     - Each trim unit discharges a small load through a copy of the cell's read stack, so a step is a
       near-constant number of millivolts at every corner.
     - trim_steps prints the millivolts of each step at every corner (on the drawn loads 9.3 to
       12.2 mV at ss, 12.5 to 14.9 at tt, 15.8 to 18.8 at ff); row access_time_fused
   * - R17
     - high
     - CI on a 2-core machine: 412 to 437 core-minutes, and more with retention runs and the extracted
       column, against 200 for 120 minutes on 2 cores.
     - Retention is folded into the checkerboard bench, the access march stops after the code past the
       first pass, the write-margin bisection takes only the steps its resolution needs, the pattern
       decks read short vector files, the inverse bench starts from stored words, and the pattern
       decks without a standby integrate by the trapezoidal rule.
     - core-minute table in the README, from the processor time that each run of the CI run reports;
       pending row ci_core_minutes while it is above 200
   * - R18
     - high
     - Back-to-back writes at ss, 1.08 V, 85 C. The access latch's reset returned 11.43 ns after its own
       edge, after the write pulse, the FB trail, the fall of ACC and WRW, the timer's reset and the fall
       of WEND, so the next edge's set pulse ended first and two writes raised no word line.
     - The end of the write pulse (TEND) resets the latch, and the request ends once WD has fallen, one
       gate after the latch flips. The latch resets every slow node of the timer at once, and the FB
       trail runs from the latch reset in parallel with it.
     - row write_cycle_slack (write_timing, every corner and ss, 1.08 V, 85 C, at least 1 ns);
       row checkerboard_ss_hot
   * - R19
     - high
     - A clock stopped low with EN high, or stopped high after an edge with EN high, holds ACT through
       the enable register's master, so the footer stays on and the standby current fails its limit
       at ff, 1.32 V, 85 C.
     - ACT falls after every access whatever EN does, and its hold for a following access comes from a
       clocked signal. Not built yet.
     - leakage bench with the clock stopped low with EN high and stopped high after an edge with EN
       high (not built yet; it measures the clock stopped low with EN low only)
   * - R20
     - high
     - The replica cells' written-0 level settles by leakage alone, so at ss cold RWLR to RDONE is 233 ps
       just after the supply ramp and 209 ps in service, about 5 mV less split than every bench sees.
     - No node of the sense timing settles by leakage alone. Not built yet.
     - row replica_settle_ps (not built yet)
   * - R21
     - high
     - A part fused at the test condition keeps no guard band at ss cold from a first pass at code 2,
       because codes 0 and 1 give 28.2 and 37.2 mV at 1.20 V, 25 C and 22.6 to 31.0 mV at ss cold.
     - The split of each code at any corner is at least the split of the code below it at the test
       condition, by tracking replica and trim units or a test condition at the low supply. Not built
       yet.
     - row fused_guard_mv and the model's fraction of failing parts (not built yet)
   * - R22
     - high
     - The clamp of the array bias charges its gate over milliseconds at ss cold, so retention is
       checked at a VSSA that a part does not keep, and no bench checks hold under mismatch at a raised
       VSSA.
     - The bias settles within about 10 us of the supply ramp at every corner, and the hold margin is
       taken with mismatch at the settled VSSA. Not built yet.
     - rows array_bias_startup and hold_snm (not built yet)
   * - R23
     - high
     - CI on a clean clone took 6754 s of its 7200 s and 802 core-minutes, so the model, the trim engine
       and its flow cannot land on top of it.
     - The column's configuration keeps one short row on the drawn column alone, the checkerboard
       writes, holds and reads back in 32 active cycles instead of 48, and the access march drops its
       priming write and stops the test-condition march at its first pass. Plain input sources cut a
       third of the time points but stopped ngspice at two corners and are not used.
     - core-minute table in the README from the clean-clone CI run; pending row ci_core_minutes while
       the whole run is above the 30-minute aim
   * - R24
     - high
     - Inputs that change 1 ns after the clock edge. At ss, 1.08 V, 85 C a D input that fell then still
       reached the data register, and under reltol 1e-3 ngspice stopped on its time step at the input
       pins. The decks changed their inputs only at the falling clock edge, so they showed neither.
     - Every register takes D through two slow inverters, and the data registers' masters close on a
       clock taken from the clock pin instead of the late, gated data clock. The pattern decks drive
       their inputs at the setup and hold limits and invert them between. With XSPICE inputs the
       time-step stop at the pins was not reproduced; with plain sources it came back at node CLK, and
       its cause is not found.
     - rows setup_hold and setup_hold_ss_hot (checkerboard with its inputs at the setup and hold
       limits); rows register_capture and register_capture_ss_hot (write_timing under the same input
       timing)
   * - R25
     - medium
     - Pins parked off the registered values leak 1.505 nA a bit at ff hot. RWLR carries no wire.
     - Stacked slave gates. RWLR carries a wire estimate and starts from its own enable.
     - rows standby_leakage (parked states), model_split and access_time
