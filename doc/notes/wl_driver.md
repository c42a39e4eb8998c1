# Row driver

Each row has one wl_driver. It decodes the row's active-low select SEL_B with the read pulse RDP,
the write window WRW and the write pulse WRP from control, and drives the four lines of the row.

| output | active when | load |
|---|---|---|
| WL | SEL and (RDP or WRP), high | 16 N3 gates (0.15/0.7) and wire, about 35 fF |
| RWL | SEL and RDP, high | 16 N4 gates (0.15/0.35) and wire, about 24 fF |
| FB | SEL and WRW, low | 16 N5 gates (0.4/0.13) and wire, about 24 fF |
| VDDW | SEL and WRP, lowered | 16 P2 sources and wire, about 13 fF |

RWL is driven to the full VDD. The read ratio of the cell is held by a weak N4 instead of an
underdriven RWL (doc/notes/cell-sizing.md), so the read path needs no reference level.

The WL output stage is a 1.6/0.35 PMOS and a 0.8/0.13 NMOS. The first landing needed 2.4/0.18 for a
word line of about 110 fF, which leaked about 3 nA a row at ff_1p32V_85C. The smaller cell brings
the word line to about 35 fF, so the stage was shrunk and the PMOS lengthened, first to 1.2/0.25,
which leaked 0.78 nA off, and now to 1.6/0.35, which has about the same drive and leaks about 0.65 nA.

## Write assist

A write of 0 charges Q2 through N3 to about WL minus the NMOS threshold, and N2 must then pull Q
down against P2. During the write pulse the driver therefore lowers VDDW, the source of every P2
of the row, which weakens P2 and gives it a reverse body bias. Every cell of a selected row is
written, so no cell holds data on a lowered VDDW.

The assist has four devices and the gate that drives them:

| device | size | function |
|---|---|---|
| XVWH | PMOS 1.0/0.13 | header from VDD, off while SEL and WRP |
| XVWD | NMOS 0.3/0.13, diode | pulls VDDW down toward its threshold |
| XVWS, XVWSS | two NMOS 0.5/0.13 in series | switch below the diode, on while SEL and WRP |
| XVWC | PMOS 0.15/0.13, diode from VDD | holds VDDW near VDD less its threshold |
| XWAN1 to XWAN3 | three NMOS 0.15/0.13 in series | slow fall of the assist enable, so VDDW returns after WL |

No source sets the VDDW level. At cold the NMOS diode carries almost no current near its
threshold, so VDDW falls to about 0.5 V and the drop is 0.5 to 0.6 V. At hot and fast corners
the PMOS diode takes over and holds VDDW about 0.7 V below VDD, with about 12 uA through the two
diodes at ff_1p32V_85C for the length of the pulse only. In standby the PMOS diode has no voltage
across it and the switch is off under the diode, so the assist adds no standby path of its own
beyond off devices. Unselected rows and reads keep the header on and VDDW at VDD.

The order of a write is FB low, then WL up and VDDW down, then WL down, VDDW up, and FB up. WL and
VDDW both follow WRP. The enable of the header falls through a stack of three NMOS, so VDDW comes
back 0.09 to 0.15 ns after WL has passed half VDD. FB rises from WRW, which control closes only after
its FB trail.

At cold a write of 1 is finished after VDDW returns. With VDDW near one threshold, P2 cannot lift
Q far during the pulse. Q2 is held low by BLB through N3 and then floats low, since N3 and N5 are both
off, so Q rises once VDDW is back, and QB falls before FB reconnects Q2 to it. The FB trail must
therefore leave P2 time to lift Q. At ss_1p08V_m40C, Q reaches VDD about 0.5 ns after VDDW returns
(write_margin bench, nominal, schematic).

## Write pulse

The write pulse comes from the write timer in control (subcircuit write_timer in
cells/control.sp), which benches can instantiate alone. Its ports are WRW in, WRPB (low during the
pulse) and WEND out. Two inverters lead WD after WRW, the pulse gate opens on WD, and three slow
stages end it. Each slow stage falls through four minimum NMOS in series into a 2.4/1.5 PMOS load,
so the pulse is set by NMOS current, like the write of 0 that it times, and it does not shrink at
sf. Each slow node resets through a 0.6 um PMOS, so the timer is ready again before the next
write. Two inverters square the last slow node, so the pulse gate and the trail switch together.
The FB trail after the pulse rises through two long PMOS, so it grows at fs, where P2 is slow to
finish a write of 1.

Note that sf gives a pulse about 16 % shorter than ss with the same NMOS stacks. The load is
sized so that sf keeps 4 ns with some margin, and ss then has about 4.9 ns.

## Timing at the corners

From the write_timing bench, schematic, nominal devices, with the write of row 4 after the read of
row 5. The pulse width is WL at half VDD, the FB lead is FB falling to WL rising, and the trail is WL
falling to FB rising.

| corner | WL pulse (ns) | FB lead (ns) | FB trail (ns) | VDDW drop (V) | VDDW back after WL (ns) | FB after VDDW (ns) | precharge on after the clock (ns) | timer ready after the clock (ns) |
|---|---|---|---|---|---|---|---|---|
| ss_1p08V_m40C | 4.93 | 0.90 | 1.02 | 0.59 | 0.15 | 0.87 | 8.72 | 10.67 |
| sf_1p08V_m40C | 4.16 | 0.76 | 0.81 | 0.54 | 0.12 | 0.69 | 7.40 | 8.89 |
| fs_1p08V_85C | 3.96 | 0.85 | 0.97 | 0.63 | 0.13 | 0.84 | 7.39 | 9.09 |
| tt_1p20V_25C | 3.23 | 0.66 | 0.71 | 0.65 | 0.10 | 0.61 | 5.91 | 7.22 |
| ff_1p32V_85C | 2.93 | 0.52 | 0.56 | 0.71 | 0.09 | 0.47 | 5.05 | 5.92 |

At ss_1p08V_m40C the timer is ready 0.67 ns into the next cycle, and it must be ready before the
next write's WD rises. Two writes in a row were not simulated at that corner.

In the same runs VDDW of every unselected row stays within 3.4 mV of VDD during the write, and
VDDW of the read row within 9.1 mV of VDD during the read. The read_decode_margin_ns print of
the bench finds no event at fs_1p08V_85C.

## Standby leakage

One row driver in standby at ff_1p32V_85C draws 3.6 nA, of which 0.96 nA is the write assist
(hand-run deck of one driver with and without the assist devices, nominal devices, current taken
from a 20 us transient, not part of the project). That figure predates the stacked switch below.

In the block_leakage bench (run build/leak2/bl4_ff, ff_1p32V_85C, schematic) the 16 drivers draw
54.5 nA of their own, about 3.0 nA for an unselected row and 10 nA for the row whose select is
still high from the last access. The output stages that the read path fixes (XWLP, XRWLP and the
gate current of XWLN and XRWLN) take 1.3 nA of every row. The row's VDDW also carries 68 nA into
the cells through P2. VDDW stays at VDD in standby, because a lower VDDW turns on P1 of every
stored 1 (Standby leakage by block, "Lowering VDDW in standby raised the leakage").

In standby the NMOS diode XVWD has its gate and drain on VDDW, so it holds the node below it near
VDD, and the switch under it sees the whole supply. A single 0.3/0.13 switch leaked 0.48 nA a
row there. The switch is now two 0.5/0.13 devices in series, which leak 0.19 nA a row (device dump of a
hand run of the block_leakage bench, build/leak2/p1). The stack pulls as hard as the single
device did: the write_timing bench gives a VDDW drop of 0.594 V at ss_1p08V_m40C and 0.540 V at
sf_1p08V_m40C, and a write pulse of 4.95 and 4.17 ns, as in the table above (runs
build/leak2/wt3/spec/write_timing/CORNER, schematic).

## Design failures and fixes

- The first assist put the switch above the diode. At ss_1p08V_m40C the switch then saw its
  source near one threshold and turned off, so VDDW did not fall at all. The switch now sits
  below the diode.
- With VDDW near one threshold at ss_1p08V_m40C, no write of 1 passed at any WL level. FB rose
  before WL had fallen, because the last node of the write timer fell slowly and the trail
  inverter switched ahead of the pulse gate, so Q2 was reconnected to a high QB before P2 had
  lifted Q. The timer now squares its last node with two inverters, and the trail rises through
  long PMOS devices, so FB returns 0.65 to 0.83 ns after VDDW.
- With a single 0.15/0.5 NMOS pulling the assist enable down, VDDW returned only 0.07 ns after WL
  passed half VDD at ss_1p08V_m40C. A 0.15/1.0 device fixed the order but drew 0.7 nA of gate
  current in standby at ff_1p32V_85C, because it is on with 0.15 um2 of gate, and the assist drew
  2.3 nA in all. A stack of three minimum NMOS and a 0.5 um long XWAP bring the assist to 0.96 nA.
- With the NMOS diode alone, VDDW fell to about 0.3 V at ff_1p32V_85C, and the write of 1 there
  was left entirely to the short time between VDDW returning and FB rising, which is shortest at
  the fast corner. The write_margin bench with 100 samples gave a write-1 margin of 304 mV mean,
  70 mV sigma and 92.8 mV mean minus 3 sigma, with single samples failing at some WL levels and
  passing at others. The PMOS diode from VDD now holds VDDW about 0.7 V below VDD at fast
  corners, so P2 lifts Q during the pulse.
