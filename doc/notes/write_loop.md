# Write loop

A write is timed by a self-timed loop inside control. The write timer ends the pulse, the end of
the pulse resets the access latch, and the latch reset puts the timer back to rest. Every access
must have returned its latch reset (RSTB) and its timer (TENDB) at least 1 ns before the next clock
edge, at every corner and at ss, 1.08 V, 85 C, so that the next edge's set pulse finds the latch
free.

## Normal operation

| step | signal | what happens |
|---|---|---|
| 1 | ACC, WRWB, WRW | the edge sets the access latch, and the decode-done enable opens the write window |
| 2 | FB | the selected row's FB falls with WRW |
| 3 | WD, WRP | WD follows WRW after its lead delay, and WRP raises WL and lowers VDDW |
| 4 | timer_1 to timer_5, TEND | three slow falls through stacks of minimum NMOS set the pulse width |
| 5 | TENDB, WRP | TEND rises, TENDB falls and WRP ends the pulse |
| 6 | RSTB, ACCB | RSTB falls while both TEND and WD are high, so the latch resets |
| 7 | WD, timer | ACCB pulls WD low, and WD pulls every slow timer node high at once |
| 8 | RSTB | RSTB returns as soon as WD has fallen, so the reset request cannot outlast the write |
| 9 | TRL, WRW, FB | the trail (two rises through long PMOS) runs from ACCB, then WRW and FB return |

The FB trail starts with the latch reset that closes the write window and runs in parallel with the
timer reset, so it no longer delays the latch. WRW is a NAND of WRWB and the trail output TRL, so
it opens with WRWB and closes only once TRL has risen as well. FB therefore still rises after VDDW
has returned. A read is reset by SAE through the same RSTB gate as before.

The write timer is reset from WD, which falls one gate after ACCB rises. Each slow timer node
(timer_1, timer_3, timer_5) has its own reset PMOS on WD, so the timer comes back in about three
gate delays instead of a cascade of seven.

## Lost writes at ss, 1.08 V, 85 C

The checkerboard at ss, 1.08 V, 85 C lost the writes of words 1 and 12 (Crossing runs, Results).
The latch reset of a write was released only after the whole loop had run in series: write pulse
5.17 ns, FB trail 0.70 ns, ACC and WRW falling 1.19 ns, timer reset 1.73 ns, and WEND falling
0.33 ns. RSTB came back 11.43 ns after its own edge (10.77 ns at ss_1p08V_m40C), later than the
end of the next edge's set pulse, about 1.31 ns after that edge. ACC then fell with the set pulse, and the
next write raised no word line. A late reset also delays the next one, so the slack shrinks from
cycle to cycle.

The reset is now asserted from TEND and released by WD, the timer resets in parallel with the
trail, and each timer node resets directly. The figures below come from the write_timing bench at
ss, 1.08 V, 85 C (schematic), before the change on the extended deck with the old control and after it through
`signoff sim`.

| figure | before | after |
|---|---|---|
| write_cycle_slack_ns, RSTB back before the next edge | -1.57 ns | 1.59 ns |
| timer_slack_ns, TENDB back before the next edge | -1.26 ns | 1.33 ns |
| wrp_ns, write pulse | 5.15 ns | 5.38 ns |
| second_wrp_ns, pulse of the second of two writes | 4.97 ns | 5.20 ns |
| fb_lead_ns, FB falls before WL rises | 1.05 ns | 1.31 ns |
| fb_after_vddw_ns, FB rises after VDDW has returned | 0.94 ns | 0.67 ns |
| register_errors | 32 | 0 |

The before column is a hand run of the extended deck with the control of the previous cut
(build/int/control/probe/base_ssh), the after column the run build/int/control/wt_sshot_2. The old
control still raised the second word line in this deck: its set pulse ended 1.64 ns after the edge
at 30 ns and RSTB returned 36 ps later, so ACC held by that margin alone. The checkerboard at the
same condition lost two such writes. The pulse now starts later, because WD is a NOR of lead_1
and ACCB and drives the two new reset devices of the timer. That costs about 0.3 ns of the cycle
and leaves the FB lead larger than before. The write pulse at the cold corners went from 4.95 to
5.15 ns (ss) and from 4.17 to 4.35 ns (sf) against the CI run of the previous cut.

## Time step

A self-timed loop that runs close to the next edge passes or fails by a few tens of ps that the
time step can decide. The slack was therefore taken at the deck's step of 5 ps and at 0.5 ps.

| figure | ss, 85 C, 5 ps | ss, 85 C, 0.5 ps | ss, -40 C, 5 ps | ss, -40 C, 0.5 ps |
|---|---|---|---|---|
| write_slack_ns, first of two writes | 1.5885 | 1.5895 | 2.0688 | 2.0688 |
| second_write_slack_ns | 1.6872 | 1.6878 | 2.2014 | 2.2010 |
| timer_slack_ns | 1.3288 | 1.3297 | 1.8133 | 1.8130 |
| read_slack_ns | 4.3560 | 4.3583 | 4.6230 | 4.6252 |

The 5 ps columns are the `signoff sim` runs wt_sshot_2 and wt_ss_2. The 0.5 ps columns are hand
runs of the same deck and netlist with the step changed and the transient stopped at 41 ns
(build/int/control/probe/fine_ssh and fine_ss, about 2040 s of processor time each), so they have
no figure for the read after the second write, and their register_errors of 2 comes from the two
samples at 42 ns, after the end of the run. The step moves a slack by 2.3 ps at most, far less than
the margin of the row.

## Setup and hold of the input registers

Every input (EN, WE, A, D) must have a setup time of at most 1.0 ns and a hold time of at most
0.2 ns. At ss, 1.08 V, 85 C a D input that fell 1 ns after the edge of its write still reached the data
register. The data registers were clocked by DCK, which is gated from CK by the enable and write
enable master nodes and drives 16 registers through long devices. In the hand run base_ssh, DCK
rose 0.86 ns after the clock pin and DCKB fell 1.32 ns after it, so the masters stayed open for
more than 1 ns. With every input changing 0.2 ns after the edge, all 16 data registers took the
following value in both writes (register_errors = 32). The enable, write enable and address
registers close on CKB and CK, 0.08 and 0.22 ns after the pin, so their PMOS pass device was still
on for about 40 ps after the inputs moved, which they survived in this deck.

Two changes close the masters in time and keep D out of them:

- The data masters close on their own clock MCK, which is high while CLK or DCK is high. It is
  taken from the clock pin, so CK keeps its load. It falls only once DCK is low too, so a master
  never opens while its slave is still open. The slaves stay on DCK.
- Every register takes D through two slow inverters (long PMOS, stacked NMOS). The enable and
  write enable registers (subcircuit enable_register) have a stronger second inverter, because
  their master nodes drive the set pulse, the data clock and the footer latch. With the weak
  inverter ENM settled only 0.13 ns before the edge at ss, 1.08 V, 85 C, and the set pulse and
  the read came 0.19 ns late.

The read is not quite as fast as before. At ss, 1.08 V, 85 C the read word line rose 2.246 ns after
the clock pin against 2.238 ns (hand runs w8_ssh and base_ssh, which differ from the final control
only in the register input delays and the master clock sizes). About 3 ps come from the master
clock gate on the clock pin (hand run w2_ssh, which has it without the register delays), and the
rest came with the register input delays, after which ENM settles 0.5 ns before the edge instead of
0.9 ns.

At ss, 1.08 V, -40 C and 85 C the registers close and the inputs arrive as follows, in ns from the
clock pin at the write edge at 20 ns (hand runs fine_ss and fine_ssh, 0.5 ps step):

| event | ss, -40 C | ss, 85 C |
|---|---|---|
| CKB falls, CK rises (enable, write enable and address masters close) | 0.08, 0.22 | 0.08, 0.23 |
| MCKB falls, MCK rises (data masters close) | 0.16, 0.39 | 0.16, 0.39 |
| DCKB falls (old data master clock) | 0.95 | 1.02 |
| D1 at the pin, valid before the edge, then falling after it | -1.00, 0.19 | -1.00, 0.19 |
| D1 at the master, valid, then falling | -0.71, 0.42 | -0.59, 0.48 |
| A0 at the pin and at the master, rising after the edge | 0.20, 0.35 | 0.20, 0.38 |
| EN at the master, valid before the edge | -0.73 | -0.67 |

A D that rises after the edge is the narrow case of the data registers, because it passes the PMOS
side, which closes on MCK: with a rise delay of 0.29 ns at ss, -40 C it reaches the master at about
0.48 ns, 0.09 ns after MCK. The setup side has 0.7 ns or more to spare.

The write_timing deck drives every input at those limits: each input takes its new value 1.0 ns
before an edge, holds it until 0.2 ns after, and is the complement in between. At the pins the deck
measures 1.00 ns of setup and 0.18 to 0.19 ns of hold (input_setup_ns, input_hold_ns), so the hold
it applies is a little shorter than the limit. It prints register_errors, the number of register
outputs that differ from the value due: the enable, write enable and address registers 2 ns after
each edge, and the 16 data registers as each write pulse starts. 0 means that every register took
the right value.

## Results

write_timing through `signoff sim`, schematic, runs in build/int/control/:

| figure | tt_1p20V_25C | ss_1p08V_m40C | ff_1p32V_85C | sf_1p08V_m40C | fs_1p08V_85C | ss, 1.08 V, 85 C |
|---|---|---|---|---|---|---|
| wrp_ns | 3.36 | 5.15 | 3.02 | 4.35 | 4.12 | 5.38 |
| second_wrp_ns | 3.26 | 4.98 | 2.95 | 4.22 | 3.99 | 5.20 |
| vddw_drop_v | 0.650 | 0.594 | 0.712 | 0.540 | 0.628 | 0.570 |
| fb_lead_ns | 0.88 | 1.19 | 0.70 | 1.01 | 1.13 | 1.31 |
| vddw_lag_ns | 0.10 | 0.14 | 0.09 | 0.12 | 0.12 | 0.16 |
| fb_after_vddw_ns | 0.41 | 0.46 | 0.36 | 0.38 | 0.63 | 0.67 |
| write_cycle_slack_ns | 4.64 | 2.07 | 5.40 | 3.25 | 3.32 | 1.59 |
| timer_slack_ns | 4.47 | 1.81 | 5.29 | 3.06 | 3.09 | 1.33 |
| read_slack_ns | 6.39 | 4.62 | 7.26 | 5.58 | 5.37 | 4.36 |
| read_decode_margin_ns | 0.26 | 0.37 | 0.20 | 0.34 | no figure | 0.36 |
| register_errors | 0 | 0 | 0 | 0 | 0 | 0 |

Units are ns, V and registers. read_decode_margin_ns has no figure at fs, because row 5 came up
selected at power-up there and its select made no rise to time, as the deck allows. Each run named
wt_CORNER_2 was made with `--at` at the corner's own temperature, so that the crossing row did not
add a second run.

## Standby leakage

Every device added here that is off in standby is a stack of minimum-length NMOS or a long PMOS.

| devices | where | off in standby | replaces |
|---|---|---|---|
| XDL1N1/N2 or XDL2N1/N2, and XDL1P or XDL2P | input delay of 16 data and 4 address registers | one NMOS stack of 2 x 0.15/0.13 and one PMOS 0.15/0.5 each, by the value of D | new |
| XDL1N1/N2 or XDL2N1/N2, and XDL1P or XDL2P | input delay of the enable and write enable registers | a stack of 2 x 0.15/0.13 and a PMOS 0.6/0.5, or a stack of 2 x 0.4/0.13 and a PMOS 0.15/0.5 | new |
| XMCKN1/N2, XMCKN3/N4 | master clock | stacks of 2 x 0.4/0.13 and 2 x 0.3/0.13 | new |
| XMCKIP1/IP2 | master clock | PMOS stack of 2 x 1.0/0.18 | new |
| XRSTGN2/N3 | latch reset | stack of 2 x 0.4/0.13 | XRSTGN2, one 0.2/0.13 |
| XACCRN1/N2 | access latch | stack of 2 x 0.5/0.13 | the same stack at 0.3 |
| XWRWDH | write window | PMOS 0.15/0.5 | new |
| XLEAD2P/3P | write lead | PMOS stack of 2 x 0.6/0.25 | XLEAD2P, one 0.3/0.25 |
| XTRL1P, XTRL2N1/N2, XTRL3P, XTRL4N1/N2 | FB trail | two PMOS 0.15/0.5 and two stacks of 2 x 0.15/0.13 | two PMOS 0.15/0.5, two single NMOS 0.15/0.13 and a PMOS 0.3/0.25 |

In all, about 5.4 um of stacked NMOS, 4.4 um of long PMOS and two PMOS stacks are off in standby,
and 0.5 um of single NMOS and two PMOS of 0.3/0.25 went. The block_leakage bench at ff_1p32V_85C
(schematic) gives 84.9 nA for control and 1.480 nA a bit for all blocks (`signoff sim`, run
build/int/control/blk_ff). A hand run of the same deck with the control of the previous cut gave
76.1 nA and 1.445 nA a bit (build/int/control/probe/blk_base). Both are within the limit of 1.5.
The 22 input delays account for most of the 8.8 nA, because the on device of each inverter leaks
through its gate and the off one below its threshold.

## Open items

- The gate WD is a NOR of lead_1 and ACCB, so a write window still held open by its trail
  when the next edge sets the latch would start a write pulse at once, on a read as well. The
  trail must therefore end before the next set. At ss, 1.08 V, 85 C WRW falls 1.18 ns before the
  next edge's ACCB does (hand run fine_ssh). Adding WRWB as a third input of that NOR would leave
  only the write window itself able to start a pulse. It was not made, for lack of time to run
  the corners again.
- FB now rises 0.46 ns after VDDW has returned at ss_1p08V_m40C and 0.38 ns at sf_1p08V_m40C,
  against 0.94 ns at ss, 1.08 V, 85 C before the change. The write of 1 at ss_1p08V_m40C brings Q
  to VDD about 0.5 ns after VDDW returns (Row driver, Write assist), so the trail should grow by
  about 0.2 ns. That moves FB and WRW closer to the next edge at ss, 1.08 V, 85 C, which the item
  above limits.
- The 22 register input delays add about 8.8 nA of standby leakage, most of the change. The
  leakage bench at ff_1p32V_85C now reads 1.469 nA a bit with every bit 1 and 1.437 with every
  bit 0, settled (`signoff sim`, run build/int/control/leak_ff, against 1.42 and 1.40 in the CI
  run of the previous cut, whose leakage deck has since been changed). That leaves about 8 nA
  for the whole macro below the limit of 1.5.

## A bench with its own copy of the loop

The write_margin bench copies the access latch, the window gate and the window driver of control
and instantiates its write timer, so that the FB trail of each bisection run is the design's own.
The write timer's ports changed with the loop above, and the bench still named the former ones,
so every write_margin run in the clean-clone CI run of 1a34b71 stopped on 'Too few parameters for
subcircuit type write_timer'. The bench now copies the new latch reset (TEND with WD), the window
driver with the trail (WRW held by TRL) and the new timer ports. Runs of two samples at each
corner then gave 614 mV (tt), 213 mV (ss), 796 mV (ff), 343 mV (sf) and 529 mV (fs), mean - 3
sigma of the two (signoff sim, build/int/lead/wm_CORNER). The 100-sample rows wait for the next
CI run.
