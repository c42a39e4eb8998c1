Design review
=============

The plan was reviewed before design work by readers who had no part in it. Each finding below was
worked through a concrete case, and the plan was changed before any block was designed. The last
column names the test or run that now covers the case, or the pending row where its part is not built
yet. Findings R1 to R12 come from the first review, S1 to S5 from a second reading of the plan, and R13 to
R17 from the review of the assisted, source-biased cell that replaced the first landing's cell.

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
     - access bench prints the split at SAE and the pass result of every code; the model is pending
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
     - every whole-macro bench of signoff/sram16x16.toml simulates the extracted column; row
       column_patterns of signoff/column.toml (three patterns on the extracted column with the
       macro's own periphery, every corner); the column's own access march and model split rows
       are pending
   * - S2
     - high
     - The march read one stored word at every code, so half the offsets were never tried, and a Q that
       already held the word made no edge to time.
     - At each code the march writes and reads a word and then its complement, so every Q toggles both
       ways. A code passes only if both reads are right and every Q moved, and the slower read is
       reported.
     - access bench and the unit tests of its march code; the model and trim engine take the same rule
       when they are built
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
