* control

* rising-edge register, static, transmission-gate master and slave; M is the master node
* D reaches the master through two slow inverters, so a D that changes 0.2 ns after the edge
* stays out of a master that the clock buffer closes late.
.subckt control_register D CK CKB Q M VDD VSS

* input delay
XDL1N1 dl_1 D dl1_s VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stacked, off for D low
XDL1N2 dl1_s D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ series, sized with the stack
XDL1P dl_1 D VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, hold delay, off for D high
XDL2N1 d_late dl_1 dl2_s VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stacked, off for D high
XDL2N2 dl2_s dl_1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ series, sized with the stack
XDL2P d_late dl_1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, hold delay, off for D low

* master, open while CK is low
XT1N M CKB d_late VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
XT1P M CK d_late VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
XI1N1 MB M i1n VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked pull-down, leaks a fifth of one device
XI1N2 i1n M VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked pull-down
XI1P MB M VDD VDD sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives the slave node, off for D high
XK1N1 M MB k1n VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum keeper
XK1N2 k1n CK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ keeper clock
XK1P1 M MB k1p VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, off while M is low
XK1P2 k1p CKB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ keeper clock
* slave, open while CK is high
* In standby the master follows the pin, so the closed slave gate holds all of VDD whenever the
* pin differs from the held value. Its devices are stacked and long for that, and narrow, because
* their gates load the local clock that starts every access.
XT2N S CK t2n VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.026p pd=0.98u ps=0.49u $ stacked, minimum
XT2NS t2n CK MB VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.026p as=0.051p pd=0.49u ps=0.98u $ series, sized with the stack
XT2P S CKB MB VDD sg13_lv_pmos w=0.15u l=0.25u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, minimum width
XI2N1 SB S i2n VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stacked, keeper drive only
XI2N2 i2n S VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stacked, keeper drive only
XI2P SB S VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, keeper drive only
XK2N1 S SB k2n VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum keeper
XK2N2 k2n CKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ keeper clock
XK2P1 S SB k2p VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, off while S is low
XK2P2 k2p CK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ keeper clock
XI3N Q S VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ output, off for Q high
XI3P Q S VDD VDD sg13_lv_pmos w=0.4u l=0.3u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ output, off for Q low
.ends control_register

* enable and write enable register, control_register with a stronger input delay
* The master node drives the set pulse, the data clock and the footer latch, so it must settle
* well ahead of the edge through the transmission gate.
.subckt enable_register D CK CKB Q M VDD VSS

* input delay
XDL1N1 dl_1 D dl1_s VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stacked, off for D low
XDL1N2 dl1_s D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ series, sized with the stack
XDL1P dl_1 D VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, hold delay, off for D high
XDL2N1 d_late dl_1 dl2_s VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ stacked, off for D high, drives the logic on the master node
XDL2N2 dl2_s dl_1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ series, sized with the stack
XDL2P d_late dl_1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ long, off for D low, drives the logic on the master node

* master, open while CK is low
XT1N M CKB d_late VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
XT1P M CK d_late VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
XI1N1 MB M i1n VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked pull-down, leaks a fifth of one device
XI1N2 i1n M VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked pull-down
XI1P MB M VDD VDD sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives the slave node, off for D high
XK1N1 M MB k1n VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum keeper
XK1N2 k1n CK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ keeper clock
XK1P1 M MB k1p VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, off while M is low
XK1P2 k1p CKB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ keeper clock
* slave, open while CK is high
XT2N S CK MB VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ clock to output path
XT2P S CKB MB VDD sg13_lv_pmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ clock to output path
XI2N1 SB S i2n VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stacked, keeper drive only
XI2N2 i2n S VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stacked, keeper drive only
XI2P SB S VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, keeper drive only
XK2N1 S SB k2n VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum keeper
XK2N2 k2n CKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ keeper clock
XK2P1 S SB k2p VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, off while S is low
XK2P2 k2p CK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ keeper clock
XI3N Q S VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ output, off for Q high
XI3P Q S VDD VDD sg13_lv_pmos w=0.4u l=0.3u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ output, off for Q low
.ends enable_register

* data register, control_register with a slower, stacked slave, and its output forced low outside
* the write window
* Q is low unless WRWB is low, so both write-driver devices are off between accesses. The master
* closes on MCKB and MCK, which come from the clock pin and carry a light load, so the late data
* clock no longer sets the hold time.
.subckt data_register D MCK MCKB CK CKB WRWB Q M VDD VSS

* input delay
XDL1N1 dl_1 D dl1_s VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stacked, off for D low
XDL1N2 dl1_s D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ series, sized with the stack
XDL1P dl_1 D VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, hold delay, off for D high
XDL2N1 d_late dl_1 dl2_s VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stacked, off for D high
XDL2N2 dl2_s dl_1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ series, sized with the stack
XDL2P d_late dl_1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, hold delay, off for D low

* master, open while MCK is low
XT1N M MCKB d_late VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
XT1P M MCK d_late VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
XI1N1 MB M i1n VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked pull-down, leaks a fifth of one device
XI1N2 i1n M VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked pull-down
XI1P MB M VDD VDD sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives the slave node, off for D high, long because the write window opens late
XK1N1 M MB k1n VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum keeper
XK1N2 k1n MCK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ keeper clock
XK1P1 M MB k1p VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, off while M is low
XK1P2 k1p MCKB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ keeper clock

* slave, open while the data clock is high
XT2N S CK t2n VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.034p pd=1.08u ps=0.54u $ stacked, the slave holds the last word while D moves in standby
XT2NS t2n CK MB VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.034p as=0.068p pd=0.54u ps=1.08u $ series, sized with the stack
XT2P S CKB t2p VDD sg13_lv_pmos w=0.3u l=0.4u ad=0.102p as=0.051p pd=1.28u ps=0.64u $ stacked and long, because S has until the write window opens
XT2PS t2p CKB MB VDD sg13_lv_pmos w=0.3u l=0.4u ad=0.051p as=0.102p pd=0.64u ps=1.28u $ series, sized with the stack
XI2N1 SB S i2n VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stacked, keeper drive only
XI2N2 i2n S VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stacked, keeper drive only
XI2P SB S VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, keeper drive only
XK2N1 S SB k2s VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum keeper, stacked because its clock device is on in standby
XK2N3 k2s SB k2n VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ series, sized with the stack
XK2N2 k2n CKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ keeper clock
XK2P1 S SB k2p VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, off while S is low
XK2P2 k2p CK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ keeper clock
* output, NOR of S and WRWB
XO1N Q S VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ one DATA gate plus wire
XO2N Q WRWB VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ holds Q low between writes
XO1P Q S o1p VDD sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long for leakage, short enough to rise ahead of WEN at ff
XO2P o1p WRWB VDD VDD sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off between writes, sized with XO1P
.ends data_register

* write lead, pulse timer and FB trail, with WRPB low for the write pulse
* The pulse ends on falling edges through stacks of minimum NMOS, so it tracks the
* NMOS-limited write of 0 and does not shrink at sf. TEND rises at the end of the pulse and
* resets the access latch. The latch (ACCB) then resets every slow node at once, while the
* trail holds the write window open for the FB order.
.subckt write_timer WRW ACCB WD WRPB TEND TRL VDD VSS

* lead of the write pulse after the window, cut short by the latch reset
XLEAD1N lead_1 WRW VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, sets the FB lead
XLEAD1P lead_1 WRW VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ sets the FB lead
XLEAD2N WD lead_1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, sets the FB lead
XLEAD3N WD ACCB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ ends the pulse and resets the timer with the latch
XLEAD2P WD lead_1 lead_2 VDD sg13_lv_pmos w=0.6u l=0.25u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ sets the FB lead, off in standby
XLEAD3P lead_2 ACCB VDD VDD sg13_lv_pmos w=0.6u l=0.25u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series, sized with the stack

* timer, three slow falls
XTM1N1 timer_1 WD tm1_1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ slow fall, four in series set the pulse width
XTM1N2 tm1_1 WD tm1_2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ series, sized with the stack
XTM1N3 tm1_2 WD tm1_3 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ series, sized with the stack
XTM1N4 tm1_3 WD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ series, sized with the stack
XTM1P timer_1 WD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ fast reset of the timer load
XTM1C VDD timer_1 VDD VDD sg13_lv_pmos w=2.4u l=1.5u ad=0.816p as=0.816p pd=5.48u ps=5.48u $ timer load, off while the node idles high
XTM2N timer_2 timer_1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ fast reset
XTM2P timer_2 timer_1 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ fast rise into one stack, off in standby
XTM3N1 timer_3 timer_2 tm3_1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ slow fall, four in series set the pulse width
XTM3N2 tm3_1 timer_2 tm3_2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ series, sized with the stack
XTM3N3 tm3_2 timer_2 tm3_3 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ series, sized with the stack
XTM3N4 tm3_3 timer_2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ series, sized with the stack
XTM3P timer_3 timer_2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ fast reset of the timer load
XTM3R timer_3 WD VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ resets the timer load with the latch, not after timer_2
XTM3C VDD timer_3 VDD VDD sg13_lv_pmos w=2.4u l=1.5u ad=0.816p as=0.816p pd=5.48u ps=5.48u $ timer load, off while the node idles high
XTM4N timer_4 timer_3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ fast reset
XTM4P timer_4 timer_3 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ fast rise into one stack, off in standby
XTM5N1 timer_5 timer_4 tm5_1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ slow fall, four in series set the pulse width
XTM5N2 tm5_1 timer_4 tm5_2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ series, sized with the stack
XTM5N3 tm5_2 timer_4 tm5_3 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ series, sized with the stack
XTM5N4 tm5_3 timer_4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ series, sized with the stack
XTM5P timer_5 timer_4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ fast reset of the timer load
XTM5R timer_5 WD VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ resets the timer load with the latch, not after timer_4
XTM5C VDD timer_5 VDD VDD sg13_lv_pmos w=2.4u l=1.5u ad=0.816p as=0.816p pd=5.48u ps=5.48u $ timer load, off while the node idles high
XTM6N TEND timer_5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ fast reset
XTM6P TEND timer_5 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ squares the slow edge, off in standby
XTM7N TENDB TEND VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ sharp end of the pulse for the pulse gate
XTM7P TENDB TEND VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ sized with its pair, on in standby

* pulse gate
XWRPGN1 WRPB WD wrpg_1 VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ stacked, off in standby
XWRPGN2 wrpg_1 TENDB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ series, sized with the stack
XWRPGP1 WRPB WD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ on in standby
XWRPGP2 WRPB TENDB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ parallel, sized with its pair

* FB trail from the latch reset, which closes the write window
* The trail rises through long PMOS, so it grows where P2 is slow to finish a write of 1
* after VDDW returns.
XTRL1N trl_1 ACCB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ starts the trail with the latch reset
XTRL1P trl_1 ACCB VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, off in standby
XTRL2N1 trl_2 trl_1 trl2_s VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stacked, off in standby
XTRL2N2 trl2_s trl_1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ series, sized with the stack
XTRL2P1 trl_2 trl_1 trl2_p VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, slow rise sets the FB trail
XTRL2P2 trl2_p trl_1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ series, doubles the length
XTRL3N trl_3 trl_2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ squares the slow edge
XTRL3P trl_3 trl_2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, off in standby
XTRL4N1 TRL trl_3 trl4_s VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stacked, off in standby
XTRL4N2 trl4_s trl_3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ series, sized with the stack
XTRL4P TRL trl_3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, slow rise sets the FB trail
.ends write_timer

.subckt control CLK EN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SAET AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 RDP WRP WRW WEN PCHB RWLR SAE ACT VDD VSS

* local clock
XCKIN CKB CLK VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ six registers and the edge pulse
XCKIP CKB CLK VDD VDD sg13_lv_pmos w=0.6u l=0.18u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ off while CLK is low
XCKTN CK CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ six registers and the edge pulse
XCKTP CK CKB VDD VDD sg13_lv_pmos w=0.8u l=0.18u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ off while CLK is high

* enable, write enable and address registers
Xenable EN CK CKB ENR ENM VDD VSS enable_register
Xwrite WE CK CKB WER WEM VDD VSS enable_register
Xaddress0 A0 CK CKB AR0 address_master0 VDD VSS control_register
Xaddress1 A1 CK CKB AR1 address_master1 VDD VSS control_register
Xaddress2 A2 CK CKB AR2 address_master2 VDD VSS control_register
Xaddress3 A3 CK CKB AR3 address_master3 VDD VSS control_register

* data clock, only on an enabled write
* The enable and write enable master nodes hold the sampled inputs while CK is high, so the
* gated clock is free of glitches. Data is held until the next write.
XDCGN1 DCKX CK dcg_1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stacked, off in standby
XDCGN2 dcg_1 ENM dcg_2 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ series, sized with the stack
XDCGN3 dcg_2 WEM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ series, sized with the stack
XDCGP1 DCKX CK VDD VDD sg13_lv_pmos w=0.3u l=0.18u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off during a write edge
XDCGP2 DCKX ENM VDD VDD sg13_lv_pmos w=0.3u l=0.18u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XDCGP3 DCKX WEM VDD VDD sg13_lv_pmos w=0.3u l=0.18u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XDCTN DCK DCKX VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ 16 data registers
XDCTP DCK DCKX VDD VDD sg13_lv_pmos w=0.8u l=0.35u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ off in standby
XDCIN DCKB DCK VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ 16 data registers, off in standby
XDCIP DCKB DCK VDD VDD sg13_lv_pmos w=0.8u l=0.35u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ 16 data registers

* master clock of the data registers, from the pin so that CK keeps its load
* MCK is high with CLK and falls only once DCK is low too, so a master never opens while its
* slave is open.
XMCKN1 MCKB CLK mck_1 VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ stacked, closes 16 masters at the edge, off in standby
XMCKN2 mck_1 CLK VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ series, sized with the stack
XMCKN3 MCKB DCK mck_2 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked, holds the masters closed until DCK falls, off in standby
XMCKN4 mck_2 DCK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XMCKP1 MCKB CLK mck_3 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ opens the masters, on in standby
XMCKP2 mck_3 DCK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XMCKIN MCK MCKB VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ reopens 16 masters, not timed, on in standby
XMCKIP1 MCK MCKB mck_4 VDD sg13_lv_pmos w=1u l=0.18u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stacked, 16 master gates, off in standby
XMCKIP2 mck_4 MCKB VDD VDD sg13_lv_pmos w=1u l=0.18u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series, sized with the stack

* data registers
Xdata0 D0 MCK MCKB DCK DCKB WRWB DR0 data_master0 VDD VSS data_register
Xdata1 D1 MCK MCKB DCK DCKB WRWB DR1 data_master1 VDD VSS data_register
Xdata2 D2 MCK MCKB DCK DCKB WRWB DR2 data_master2 VDD VSS data_register
Xdata3 D3 MCK MCKB DCK DCKB WRWB DR3 data_master3 VDD VSS data_register
Xdata4 D4 MCK MCKB DCK DCKB WRWB DR4 data_master4 VDD VSS data_register
Xdata5 D5 MCK MCKB DCK DCKB WRWB DR5 data_master5 VDD VSS data_register
Xdata6 D6 MCK MCKB DCK DCKB WRWB DR6 data_master6 VDD VSS data_register
Xdata7 D7 MCK MCKB DCK DCKB WRWB DR7 data_master7 VDD VSS data_register
Xdata8 D8 MCK MCKB DCK DCKB WRWB DR8 data_master8 VDD VSS data_register
Xdata9 D9 MCK MCKB DCK DCKB WRWB DR9 data_master9 VDD VSS data_register
Xdata10 D10 MCK MCKB DCK DCKB WRWB DR10 data_master10 VDD VSS data_register
Xdata11 D11 MCK MCKB DCK DCKB WRWB DR11 data_master11 VDD VSS data_register
Xdata12 D12 MCK MCKB DCK DCKB WRWB DR12 data_master12 VDD VSS data_register
Xdata13 D13 MCK MCKB DCK DCKB WRWB DR13 data_master13 VDD VSS data_register
Xdata14 D14 MCK MCKB DCK DCKB WRWB DR14 data_master14 VDD VSS data_register
Xdata15 D15 MCK MCKB DCK DCKB WRWB DR15 data_master15 VDD VSS data_register

* read and write qualifiers
XWEIN WERB WER VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, one gate load
XWEIP WERB WER VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum, off for a write
XRDGN1 RDB ENR rdg_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked
XRDGN2 rdg_1 WERB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XRDGP1 RDB ENR VDD VDD sg13_lv_pmos w=0.3u l=0.18u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on a read
XRDGP2 RDB WERB VDD VDD sg13_lv_pmos w=0.3u l=0.18u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XRDIN RD RDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on a read
XRDIP RD RDB VDD VDD sg13_lv_pmos w=0.4u l=0.25u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ off in standby

* edge pulse, a few gates wide
XCKD1N ckd_1 CK ckd1_s VSS sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, so the set pulse outlasts the flip of the access latch
XCKD1S ckd1_s CK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stacked, the long device alone leaked 5.5 nA at ff hot
XCKD1P ckd_1 CK VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ sets the pulse width
XCKD2N ckd_2 ckd_1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, sets the pulse width
XCKD2P ckd_2 ckd_1 VDD VDD sg13_lv_pmos w=0.3u l=0.6u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long, so the set pulse outlasts the flip of the access latch
XCKD3N ckd_3 ckd_2 ckd3_s VSS sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, so the set pulse outlasts the flip of the access latch
XCKD3S ckd3_s ckd_2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stacked, the long device alone leaked 5.5 nA at ff hot
XCKD3P ckd_3 ckd_2 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ sets the pulse width
XCKD4N ckd_4 ckd_3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, sets the pulse width
XCKD4P ckd_4 ckd_3 VDD VDD sg13_lv_pmos w=0.3u l=0.6u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long, so the set pulse outlasts the flip of the access latch
XCKD5N CKDN ckd_4 ckd5_s VSS sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, so the set pulse outlasts the flip of the access latch
XCKD5S ckd5_s ckd_4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stacked, the long device alone leaked 5.5 nA at ff hot
XCKD5P CKDN ckd_4 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ sets the pulse width
XSETGN1 SETB CK setg_1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stacked, sets ACC
XSETGN2 setg_1 CKDN setg_2 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ series, sized with the stack
XSETGN3 setg_2 ENM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ series, sized with the stack
XSETGP1 SETB CK VDD VDD sg13_lv_pmos w=0.3u l=0.18u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off during the pulse
XSETGP2 SETB CKDN VDD VDD sg13_lv_pmos w=0.3u l=0.18u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XSETGP3 SETB ENM VDD VDD sg13_lv_pmos w=0.3u l=0.18u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair

* access latch
XACCGN1 ACC SETB accg_1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stacked
XACCGN2 accg_1 ACCB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ series, sized with the stack
XACCGP1 ACC SETB VDD VDD sg13_lv_pmos w=1.2u l=0.18u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ sets ACC and six gates within the edge pulse, L 0.18 for standby leakage
XACCGP2 ACC ACCB VDD VDD sg13_lv_pmos w=0.5u l=0.18u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, sized with its pair
XACCRN1 ACCB RSTB accr_1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stacked, with the write timer on ACCB
XACCRN2 accr_1 ACC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ series, sized with the stack
XACCRP1 ACCB RSTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ resets the latch and the write timer, on in standby
XACCRP2 ACCB ACC VDD VDD sg13_lv_pmos w=0.3u l=0.18u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
* Load ACC a little more than ACCB so that the latch powers up reset.
XACCC VSS ACC VSS VSS sg13_lv_nmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ power-up bias toward reset
XRSTGN1 RSTB SAE VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ minimum, off in standby
XRSTGN2 RSTB TEND rstg_2 VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ stacked, off in standby
XRSTGN3 rstg_2 WD VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ series, lets RSTB go as soon as the latch reset has ended the write
XRSTGP1 RSTB SAE rstg_1 VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ resets ACC
XRSTGP2 rstg_1 TEND VDD VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ series, sized with the stack
XRSTGP3 rstg_1 WD VDD VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ parallel, releases the reset once WD has fallen

* dummy decode: address inverter, predecode and row gate, started by ACC
* ACC comes a gate after the address registers, and the RDP and WRW drivers add two more
* before any row sees a pulse, which covers the select inverter and leaves a gate of margin.
XDD1N DD1 ACC VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ copies the address inverter
XDD1P DD1 ACC VDD VDD sg13_lv_pmos w=0.4u l=0.25u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ copies the address inverter
XDD1L1N VSS DD1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ predecode gate input load
XDD1L1P VDD DD1 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ predecode gate input load
XDD1L2N VSS DD1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ predecode gate input load
XDD1L2P VDD DD1 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ predecode gate input load
XDD2N1 DD2 DD1 dd2_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ copies the predecode gate
XDD2N2 dd2_1 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XDD2P1 DD2 DD1 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ copies the predecode gate
XDD2P2 DD2 VDD VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XDD3N DD3 DD2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ copies the predecode driver
XDD3P DD3 DD2 VDD VDD sg13_lv_pmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ copies the predecode driver
XDD3L1N VSS DD3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ row gate input load
XDD3L1P VDD DD3 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ row gate input load
XDD3L2N VSS DD3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ row gate input load
XDD3L2P VDD DD3 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ row gate input load
XDD3L3N VSS DD3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ row gate input load
XDD3L3P VDD DD3 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ row gate input load
CDD3 DD3 VSS 2f $ predecode wire
XDD4N1 DEC_DONE DD3 dd4_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ copies the row gate
XDD4N2 dd4_1 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XDD4P1 DEC_DONE DD3 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ copies the row gate
XDD4P2 DEC_DONE VDD VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XDD4LN VSS DEC_DONE VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ select inverter input load
XDD4LP VDD DEC_DONE VDD VDD sg13_lv_pmos w=0.4u l=0.5u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ select inverter input load
XDD4RN VSS DEC_DONE VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ stands in for the replica word line gate
XDD4RP VDD DEC_DONE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stands in for the replica word line gate

* replica start, a second copy of the row gate in place of the fourth row gate load on DD3
* The decode-done enable rises slowly under the pulse gates, and the replica word line, loaded
* like a drawn column, cannot wait for it.
XDDRN1 DEC_REPLICA DD3 ddr_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ copies the row gate
XDDRN2 ddr_1 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XDDRP1 DEC_REPLICA DD3 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ copies the row gate
XDDRP2 DEC_REPLICA VDD VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair

* read pulse to 16 row drivers
XRDPGN1 RDPB ACC rdpg_1 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stacked, off in standby
XRDPGN2 rdpg_1 DEC_DONE rdpg_2 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series, sized with the stack
XRDPGN3 rdpg_2 RD VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series, sized with the stack
XRDPGP1 RDPB ACC VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ on in standby
XRDPGP2 RDPB DEC_DONE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, sized with its pair
XRDPGP3 RDPB RD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, sized with its pair
XRDPDN RDP RDPB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ holds RDP low
XRDPDP RDP RDPB VDD VDD sg13_lv_pmos w=3u l=0.25u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 16 row drivers plus wire, off in standby

* write window to 16 row drivers
XWRWGN1 WRWB ACC wrwg_1 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stacked, off in standby
XWRWGN2 wrwg_1 DEC_DONE wrwg_2 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series, sized with the stack
XWRWGN3 wrwg_2 WER VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series, sized with the stack
XWRWGP1 WRWB ACC VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ on in standby
XWRWGP2 WRWB DEC_DONE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, sized with its pair
XWRWGP3 WRWB WER VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, sized with its pair
XWRWDN1 WRW WRWB wrwd_1 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stacked, holds WRW low
XWRWDN2 wrwd_1 TRL VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series, closes the window once the trail has run
XWRWDP WRW WRWB VDD VDD sg13_lv_pmos w=2.5u l=0.35u ad=0.85p as=0.85p pd=5.68u ps=5.68u $ 16 row drivers plus wire, off in standby
XWRWDH WRW TRL VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, holds WRW through the trail, off in standby

* lead, write timer and FB trail
Xwrite_timer WRW ACCB WD WRPB TEND TRL VDD VSS write_timer

* write pulse to 16 row drivers and 16 write drivers
XWRPDN WRP WRPB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ holds WRP low
XWRPDP WRP WRPB VDD VDD sg13_lv_pmos w=2.5u l=0.35u ad=0.85p as=0.85p pd=5.68u ps=5.68u $ 16 row drivers plus wire, off in standby
XWENDRN WEN WRPB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ holds WEN low
XWENDRP WEN WRPB VDD VDD sg13_lv_pmos w=2.5u l=0.35u ad=0.85p as=0.85p pd=5.68u ps=5.68u $ 16 write drivers plus wire, off in standby

* array footer enable
* A set-dominant latch raises ACT with the edge pulse, in parallel with the decode. It resets
* once ACC is low and precharge is back on, unless the enable master already holds EN high for
* the next edge, so back-to-back accesses keep the footer on.
XFSRN1 act_b act_q fsr_1 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ stacked, off in standby
XFSRN2 fsr_1 ACC VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ holds the latch through the access
XFSRN3 fsr_1 PCHB VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ holds it until precharge is back on
XFSRN4 fsr_1 ENM VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ holds it for a following access
XFSRP1 act_b act_q VDD VDD sg13_lv_pmos w=0.3u l=0.18u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ resets the latch
XFSRP2 act_b ACC fsr_2 VDD sg13_lv_pmos w=0.3u l=0.18u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, on in standby
XFSRP3 fsr_2 PCHB fsr_3 VDD sg13_lv_pmos w=0.3u l=0.18u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, on in standby
XFSRP4 fsr_3 ENM VDD VDD sg13_lv_pmos w=0.3u l=0.18u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, on in standby
XFSSN1 act_q SETB fss_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked, on in standby
XFSSN2 fss_1 act_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XFSSP1 act_q SETB VDD VDD sg13_lv_pmos w=0.5u l=0.18u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ sets the latch within the edge pulse, L 0.18 for standby leakage
XFSSP2 act_q act_b VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long keeper, off in standby
XFSIN act_x act_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ turns the ACT driver on, off in standby
XFSIP act_x act_q VDD VDD sg13_lv_pmos w=0.6u l=0.18u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ turns the ACT driver off
XFSDN ACT act_x VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds the footer off
XFSDP ACT act_x VDD VDD sg13_lv_pmos w=3u l=0.25u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ about 80 fF of footer gate, L 0.25 for standby leakage

* precharge off from ACC, back on once the word lines are low
XACTGN1 ACTB RDP VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ minimum, off in standby
XACTGN2 ACTB WRP VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ parallel, sized with its pair
XACTGP1 ACTB RDP actg_1 VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ on in standby
XACTGP2 actg_1 WRP VDD VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ series, sized with the stack
XPDL1N pdl_1 ACTB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, word line fall margin
XPDL1P pdl_1 ACTB VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ word line fall margin
XPDL2N pdl_2 pdl_1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, word line fall margin
XPDL2P pdl_2 pdl_1 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ word line fall margin
XPDL3N PDL pdl_2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, word line fall margin
XPDL3P PDL pdl_2 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ word line fall margin
XPCHGN1 PCH ACC VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ turns precharge off, off in standby
XPCHGN2 PCH PDL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XPCHGP1 PCH ACC pchg_1 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ turns precharge on
XPCHGP2 pchg_1 PDL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series, sized with the stack
XPCH1N PCHB1 PCH VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ taper
XPCH1P PCHB1 PCH VDD VDD sg13_lv_pmos w=1.2u l=0.25u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ taper, off in standby
XPCH2N PCH2 PCHB1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ taper, off in standby
XPCH2P PCH2 PCHB1 VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ taper
XPCHDN PCHB PCH2 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ turns precharge on, 16 columns and the replica
XPCHDP PCHB PCH2 VDD VDD sg13_lv_pmos w=6u l=0.35u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ about 200 fF of precharge gates, off in standby

* replica word line on a read, after precharge is off
* RWLR itself turns the replica's precharge off, so it need not wait for PCHB. It starts at the
* replica start enable, which rises with the decode-done enable: the read pulse and the row driver
* that follow the decode take longer than the replica bitline, the detector, the trim delay at
* code 0 and the SAE buffers, so those overlap the word line rise. It takes the read from RD, as
* RDP does. The write enable master node was used first, but it follows the next WE while CK is
* low, so a write whose decode-done enable outlasted the clock's fall could fire the replica, and
* the read after it then senses at once.
XRWLRGN1 RWLRB DEC_REPLICA rwlrg_1 VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ stacked, off in standby
XRWLRGN2 rwlrg_1 RD VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ series, sized with the stack
XRWLRGP1 RWLRB DEC_REPLICA VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ on in standby
XRWLRGP2 RWLRB RD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XRWLRDN RWLR RWLRB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ holds RWLR low
XRWLRDP RWLR RWLRB VDD VDD sg13_lv_pmos w=3u l=0.25u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 16 N4 gates, the replica precharge gate and about 50 fF of wire, off in standby

* sense enable on a read only
XSAEGN1 SAEB SAET saeg_1 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stacked, off in standby
XSAEGN2 saeg_1 RD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series, sized with the stack
XSAEGP1 SAEB SAET VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ on in standby
XSAEGP2 SAEB RD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ parallel, sized with its pair
XSAE1N SAE1 SAEB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ taper
XSAE1P SAE1 SAEB VDD VDD sg13_lv_pmos w=0.8u l=0.18u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ taper, off in standby
XSAE2N SAEB2 SAE1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ taper, off in standby
XSAE2P SAEB2 SAE1 VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ taper
XSAEDN SAE SAEB2 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u $ resets the sense amplifiers
XSAEDP SAE SAEB2 VDD VDD sg13_lv_pmos w=6u l=0.25u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ about 100 fF of sense amplifier gates, off in standby
.ends control
