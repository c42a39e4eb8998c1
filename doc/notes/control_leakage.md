# Standby leakage of control, row decoder, row drivers and trim delay

These figures come from a transient of the four blocks alone on the schematic at ff_1p32V_85C.
The blocks write one word, then idle with CLK low and EN low. Each block has its own supply, and
the current is averaged from 350 to 400 ns. The row drivers read 36.2 nA from 200 to 250 ns and
34.4 nA at the end, so they are within 5% of settled, and the other blocks within 1%.

| block | first cut (nA) | now (nA) |
|---|---|---|
| control | 101 | 74 |
| row_decoder | 21 | 15 |
| 16 wl_driver | 37 | 34 |
| trim_delay | 14 | 9 |
| total | 174 | 133 |

The total is still above the 128 nA that the architecture allows for the whole periphery, so
the leakage of these blocks is an open item.

## Gate tunnelling in MOS loads

At this corner an NMOS with its channel inverted leaks about 4.8 nA for each square micron of gate, and a
PMOS about 0.43 nA. The write timer's NMOS gate loads and the decoupling on the trim bits leaked
about 10 nA between them. Each timer load is now the device type that idles at zero gate bias
(PMOS on nodes that idle high, NMOS on nodes that idle low), and the trim bits lost their
decoupling once both pass-gate phases were buffered alike.

## Narrow NMOS leak more than their width suggests

A 0.15 um NMOS leaks about 0.5 nA here, not the 0.28 nA that 1.9 nA per um predicts. The register
master inverter and slave keeper inverter now use stacked pull-downs, which took the 22 registers
from 43 nA to 29 nA.

## What is left

Every static gate costs 0.5 to 1 nA at this corner, and the four blocks hold about 200 of them.
The largest items are the 22 registers (29 nA), the 16 row drivers (34 nA, about 1.9 nA for an
unselected row), the output drivers of control (16 nA) and the decoder (15 nA). Closing the
periphery budget will need a structural change, for example a switched header on the row drivers
and decoder while the macro is idle, rather than more sizing.

## Data outputs low between writes

The data registers used to hold the last written word on DR[15:0], so every column with a 1 kept
its write-driver DATA device on, and only the WEN device held BLB. Each data register now ends in
a NOR of its slave node and WRWB (subcircuit data_register), so DR is the stored bit only while
the write window is open and is low otherwise. Both write-driver devices are then off between
accesses.

The figures below come from control alone (own supply and input buffers, a write of all ones,
then the clock stopped low, ff_1p32V_85C, nominal, schematic, current averaged from 190 to 200
us).

| control | standby (nA) |
|---|---|
| without the footer enable and the data gating | 90.7 |
| with the footer enable, ACT driver L 0.25 um | 94.6 |
| and data gating, NOR pull-ups 0.4 um by 0.18 um | 99.3 (driver L 0.18 um) |
| and data gating, NOR pull-ups 0.3 um by 0.5 um | 89.7 |
| and data gating, NOR pull-ups 0.3 um by 0.3 um | 92.3 |

The 0.5 um pull-ups raised DR only 0.12 ns ahead of WEN at ff_1p32V_85C, so they are 0.3 um long.
DR then leads WEN by 0.30 ns at ff_1p32V_85C (see the array bias note for the timing run). The
saving that the gating makes sits in the precharge supply, where BLB leaks through the write
drivers; it was not measured apart.

## Data register slave and master

A data register is clocked only on a write, so between writes its master follows D while its
slave holds the last written bit. Whenever D differs from that bit, the slave's transmission gate
has the whole supply across it. Its speed is not critical, because DR stays low until the write
window opens, several gates after the clock. The data register (subcircuit data_register)
therefore differs from control_register in four devices:

| device | control_register | data_register | reason |
|---|---|---|---|
| XT2P | 0.2/0.13 | 0.3/0.4 | 0.2/0.13 leaked 0.5 nA across the slave |
| XT2N, XT2NS | one 0.2/0.13 | two 0.2/0.13 in series | the single NMOS leaked 0.42 nA across the slave |
| XK2N1, XK2N3 | one 0.15/0.13 | two 0.15/0.13 in series | the keeper's clock device is on in standby, so the stack had only one off device |
| XI1P | 0.3/0.3 | 0.3/0.5 | off while D is high |

The address, enable and write enable registers keep the faster slave, because the decode and the
read qualifier follow them within the cycle. With these changes and the other attempts of the
same cut, control draws 76.1 nA in the block_leakage bench (run build/leak2/bl4_ff,
ff_1p32V_85C, schematic), against 87.5 nA before (build/leak2/bl0_ff).

## Footer enable

ACT comes from a set-dominant latch in control, set by the edge pulse and reset once ACC is low,
PCHB is low and the enable master node is low. Its driver is a 3 um by 0.25 um PMOS, the largest
off device that the change adds, and the whole enable costs 3.9 nA at ff_1p32V_85C (table above).

## Edge pulse and access latch

The edge pulse is timed by three long NMOS (0.15 um by 0.5 um) that pull ckd_1, ckd_3 and CKDN
down slowly. They are off in standby with VDD across them, and because long NMOS have low
thresholds in this kit each leaked 5.5 nA at ff_1p32V_85C. Each now has a minimum-length NMOS in
series on the same gate (XCKD1S, XCKD3S, XCKD5S), which keeps the slow fall and cuts the three to
well under 1 nA in all. The pull-up that sets ACC (XACCGP1) was 1.0 um by 0.13 um and leaked 4.2
nA. It is now 1.2 um by 0.18 um, about 13 % weaker, and leaks about 1.4 nA.

Both changes are in subcircuit control only. With them and the sense amplifier stacks, control
draws 87.5 nA in the block_leakage bench (run build/leakage/bl4_ff, ff_1p32V_85C, schematic),
against 106.2 nA before (run build/leakage/bl0_ff). The write_timing bench at ss_1p08V_m40C and
sf_1p08V_m40C (runs build/leakage/wt2_CORNER) gave a write pulse of 4.95 ns and 4.17 ns, FB
leads of 0.94 ns and 0.80 ns, and the write order held at both.
