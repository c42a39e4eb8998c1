# Sense amplifier

## Offset that followed the stored Q

The first cut drove the NAND set-reset latch straight from the StrongARM outputs OUTT and OUTC. The nominal offset was then +41 mV when Q started at 0 and -40 mV when Q started at 1 (hand run of the sa_offset deck, tt, 1.20 V, 25 C, no mismatch, schematic). The gate load that a NAND input puts on its StrongARM output depends on the state of the other NAND, so the latch favoured the value it already held, and in use the amplifier would have favoured the previous read.

Each output now drives its own inverter, and a second inverter restores the polarity for the NAND latch. Both outputs see the same load in every state. The nominal offset is now within 0.25 mV for either starting state. The first inverter has a low trip point, so the common-mode dip of both outputs early in the decision sets nothing.

## Latch threshold counted at the input

With minimum-area latch devices the offset sigma was 28 mV (sa_offset, tt_1p20V_25C, 100 samples, schematic) against a limit of 12 mV. A gate offset source on one device at a time showed why: 10 mV on a cross-coupled NMOS moved the input offset by 13 to 17 mV, while the input pair counts one to one and the cross-coupled PMOS about 0.2 to one. The bitlines sit near VDD, so the input pair runs at a large overdrive and gives little gain before the latch takes over.

The fix has four parts. The cross-coupled NMOS are 2 um by 0.3 um. The input pair is 4 um by 0.15 um. The tail is 0.6 um, which lowers the input overdrive. The reset devices on the input pair drains were removed, because their clean reset to VDD shortened the integration phase (sensitivity of the cross-coupled NMOS fell from 1.3 to 0.9 per mV). The drains are still reset to VDD minus Vtn through the cross-coupled NMOS. The result is a sigma of 11.4 mV (same run).

## Standby leakage

The first sizes leaked 10.8 nA for one amplifier at ff, 1.32 V, 85 C (hand run, 2 us transient, schematic), which is more than the periphery can spend on 16 of them. Every PMOS that is off in standby is now long (0.3 um in the buffers and the latch), the NMOS that are off are narrow, and the tail is 0.6 um wide. The same run gives 4.2 nA. About 1 nA is the tail, 1 nA the second inverters and 1.1 nA the NAND latch.

The tail and the second inverters' pull-downs are now stacks of two, which cut the 16 amplifiers and Q drivers from 93.1 to 68.5 nA (block_leakage bench, ff_1p32V_85C, schematic, runs build/leakage/bl0_ff and bl4_ff). Each costs speed at ss cold, from sense enable to half-swing Q into 10 fF with 100 mV of split (hand runs in build/leakage/sa_timing, one amplifier and Q driver, SAE from a kit buffer, nominal, schematic). The first four rows are the amplifier before the MIDT and MIDC resets were added, the last two the one in the work tree. Together the stacks add about 0.11 ns at ss cold. In the inverse bench at ss_1p08V_m40C (run build/leakage/inv3_ss, nominal, code 1, schematic) the clock to half-swing Q of every read was 3.58 to 3.63 ns, against the limit of 4.0 ns and the 3.38 to 3.41 ns that the CI access bench gave before the stacks and the MIDT and MIDC resets.

| sense amplifier | SAE to Q rising (ns) | SAE to Q falling (ns) |
|---|---|---|
| single tail 0.6/0.13, single pull-downs 0.15/0.13 | 0.804 | 0.873 |
| tail as two 0.8/0.13 in series | 0.857 | 0.927 |
| pull-downs as two 0.2/0.13 in series | 0.901 | 0.956 |
| pull-downs as two 0.2/0.13 in series, pull-ups 0.2 um | 0.845 | 0.906 |
| this cut's amplifier, with the MIDT and MIDC resets, without the stacks | 0.872 | 0.944 |
| this cut's amplifier with both stacks and 0.2 um pull-ups | 0.987 | 1.048 |

| device | size | reason |
|---|---|---|
| XTAIL, XTAILS | two 0.8/0.13 in series | leaks 0.3 nA at ff hot, where one 0.6/0.13 leaked 1 nA, and carries a little less current, which lowers the input overdrive |
| XSBN, XSBNS and XRBN, XRBNS | two 0.2/0.13 in series | leak 0.12 nA each, where one 0.15/0.13 leaked 0.53 nA |
| XSBP, XRBP | 0.2/0.13 | a stacked pull-down against the 0.6 um pull-up moved the trip point up, and SET, which rises through a weak PMOS, took 90 ps longer to reach it |

The sa_offset bench with these stacks gave an offset sigma of 10.4 mV against the limit of 12 mV (tt_1p20V_25C, 100 samples, schematic, run build/leakage/sa2_tt), where the single tail gave 11.4 mV in the CI run, and a decision time of 188 to 212 ps. The tail stack also adds about 2 um2 of gate to SAE over the 16 columns. Longer PMOS in the SET buffers and the latch (0.4 um) and in the Q driver (0.25 um) saved 8.6 nA more but added 0.13 to 0.17 ns at ss cold, so they were not kept.

The Q driver's pull-down as two 0.8/0.13 devices in series saved 1.7 nA over the 16 columns
(sense supply of the block_leakage bench, ff_1p32V_85C, schematic, build/leak2/bl2_ff against
bl1_ff). It was left out, because the drawn column has a single device there and the saving is
small.

## Comparison operators in the bench

In the control section of ngspice, `>` and `<` redirect output and input, even inside `let` and `if`. A `let decision = v(q) > ...` line wrote a file instead of comparing. The bench uses `gt`, `lt` and `eq`.
