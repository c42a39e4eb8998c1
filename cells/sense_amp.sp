* sense_amp
.subckt sense_amp BL BLB SAE Q VDD VSS
* compare BL with BLB
XTAIL TAIL SAE tail_1 VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.136p pd=2.28u ps=1.14u $ weak tail lowers the input overdrive, which cuts the latch share of the offset
XTAILS tail_1 SAE VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.136p as=0.272p pd=1.14u ps=2.28u $ stacked, the tail leaks 0.3 nA at ff hot where one device leaked 1 nA
XINT MIDT BL TAIL VSS sg13_lv_nmos w=4u l=0.15u ad=1.36p as=0.68p pd=8.68u ps=4.34u $ 0.6 um2 for a 5 mV threshold sigma, wide for gain ahead of the latch
XINC MIDC BLB TAIL VSS sg13_lv_nmos w=4u l=0.15u ad=1.36p as=0.68p pd=8.68u ps=4.34u $ matches XINT

* regenerate
XLNT OUTT OUTC MIDT VSS sg13_lv_nmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ large area, its threshold counts about one to one at the input
XLNC OUTC OUTT MIDC VSS sg13_lv_nmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches XLNT
XLPT OUTT OUTC VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ restores the winning side, sees no Vds in standby
XLPC OUTC OUTT VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ matches XLPT

* reset while SAE is low
XRST OUTT SAE VDD VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ resets OUTT between reads
XRSC OUTC SAE VDD VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ matches XRST
XRMT MIDT SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ MIDT floated between reads, and writes on the bitlines pumped the pair apart
XRMC MIDC SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ matches XRMT

* buffer both outputs alike, so the latch state loads neither
XBTP SET OUTT VDD VDD sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off in standby, long for leakage, weak for a low trip
XBTN SET OUTT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ low trip, so the common-mode dip of both outputs sets nothing
XBCP RESET OUTC VDD VDD sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ matches XBTP
XBCN RESET OUTC VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ matches XBTN
XSBP SETB SET VDD VDD sg13_lv_pmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ on in standby, weak, so the stacked pull-down trips early on SET
XSBN SETB SET sbn_1 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.034p pd=1.08u ps=0.54u $ off in standby, stacked for leakage
XSBNS sbn_1 SET VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.034p as=0.068p pd=0.54u ps=1.08u $ series, sized with the stack
XRBP RESETB RESET VDD VDD sg13_lv_pmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ matches XSBP
XRBN RESETB RESET rbn_1 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.034p pd=1.08u ps=0.54u $ matches XSBN
XRBNS rbn_1 RESET VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.034p as=0.068p pd=0.54u ps=1.08u $ matches XSBNS

* hold Q in a NAND2 set-reset latch
XSPA Q SETB VDD VDD sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long, both pull-ups of the low side are off in standby
XSPB Q QB VDD VDD sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same as XSPA
XSNA Q SETB SETN VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.068p pd=1.48u ps=0.74u $ stacked pull-down, one of the pair is off in standby
XSNB SETN QB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.068p as=0.136p pd=0.74u ps=1.48u $ same as XSNA
XRPA QB RESETB VDD VDD sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ mirrors XSPA
XRPB QB Q VDD VDD sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ mirrors XSPB
XRNA QB RESETB RESETN VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.068p pd=1.48u ps=0.74u $ mirrors XSNA
XRNB RESETN Q VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.068p as=0.136p pd=0.74u ps=1.48u $ mirrors XSNB
.ends
