# Sense amplifier

## Offset that followed the stored Q

The first cut drove the NAND set-reset latch straight from the StrongARM outputs OUTT and OUTC. The nominal offset was then +41 mV when Q started at 0 and -40 mV when Q started at 1 (hand run of the sa_offset deck, tt, 1.20 V, 25 C, no mismatch, schematic). The gate load that a NAND input puts on its StrongARM output depends on the state of the other NAND, so the latch favoured the value it already held, and in use the amplifier would have favoured the previous read.

Each output now drives its own inverter, and a second inverter restores the polarity for the NAND latch. Both outputs see the same load in every state. The nominal offset is now within 0.25 mV for either starting state. The first inverter has a low trip point, so the common-mode dip of both outputs early in the decision sets nothing.

## Latch threshold counted at the input

With minimum-area latch devices the offset sigma was 28 mV (sa_offset, tt_1p20V_25C, 100 samples, schematic) against a limit of 12 mV. A gate offset source on one device at a time showed why: 10 mV on a cross-coupled NMOS moved the input offset by 13 to 17 mV, while the input pair counts one to one and the cross-coupled PMOS about 0.2 to one. The bitlines sit near VDD, so the input pair runs at a large overdrive and gives little gain before the latch takes over.

The fix has four parts. The cross-coupled NMOS are 2 um by 0.3 um. The input pair is 4 um by 0.15 um. The tail is 0.6 um, which lowers the input overdrive. The reset devices on the input pair drains were removed, because their clean reset to VDD shortened the integration phase (sensitivity of the cross-coupled NMOS fell from 1.3 to 0.9 per mV). The drains are still reset to VDD minus Vtn through the cross-coupled NMOS. The result is a sigma of 11.4 mV (same run).

## Standby leakage

The first sizes leaked 10.8 nA for one amplifier at ff, 1.32 V, 85 C (hand run, 2 us transient, schematic), which is more than the periphery can spend on 16 of them. Every PMOS that is off in standby is now long (0.3 um in the buffers and the latch), the NMOS that are off are narrow, and the tail is 0.6 um wide. The same run gives 4.2 nA. About 1 nA is the tail, 1 nA the second inverters and 1.1 nA the NAND latch.

## Comparison operators in the bench

In the control section of ngspice, `>` and `<` redirect output and input, even inside `let` and `if`. A `let decision = v(q) > ...` line wrote a file instead of comparing. The bench uses `gt`, `lt` and `eq`.
