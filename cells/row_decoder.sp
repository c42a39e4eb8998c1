* row_decoder
.subckt row_decoder A0 A1 A2 A3 ROWSEL_B0 ROWSEL_B1 ROWSEL_B2 ROWSEL_B3 ROWSEL_B4 ROWSEL_B5 ROWSEL_B6 ROWSEL_B7 ROWSEL_B8 ROWSEL_B9 ROWSEL_B10 ROWSEL_B11 ROWSEL_B12 ROWSEL_B13 ROWSEL_B14 ROWSEL_B15 VDD VSS

* complement the address
XAI0N AB0 A0 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ drives two predecode gates
XAI0P AB0 A0 VDD VDD sg13_lv_pmos w=0.4u l=0.25u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ off for a 0 address bit
XAI1N AB1 A1 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ drives two predecode gates
XAI1P AB1 A1 VDD VDD sg13_lv_pmos w=0.4u l=0.25u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ off for a 0 address bit
XAI2N AB2 A2 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ drives two predecode gates
XAI2P AB2 A2 VDD VDD sg13_lv_pmos w=0.4u l=0.25u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ off for a 0 address bit
XAI3N AB3 A3 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ drives two predecode gates
XAI3P AB3 A3 VDD VDD sg13_lv_pmos w=0.4u l=0.25u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ off for a 0 address bit

* predecode A1:A0
XP00GN1 P00B AB1 p00g_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked
XP00GN2 p00g_1 AB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XP00GP1 P00B AB1 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected code
XP00GP2 P00B AB0 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XP00N P00 P00B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected code
XP00P P00 P00B VDD VDD sg13_lv_pmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives four row gates, off on the other codes
CP00 P00 VSS 2f $ wire across four row gates
XP01GN1 P01B AB1 p01g_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked
XP01GN2 p01g_1 A0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XP01GP1 P01B AB1 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected code
XP01GP2 P01B A0 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XP01N P01 P01B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected code
XP01P P01 P01B VDD VDD sg13_lv_pmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives four row gates, off on the other codes
CP01 P01 VSS 2f $ wire across four row gates
XP02GN1 P02B A1 p02g_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked
XP02GN2 p02g_1 AB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XP02GP1 P02B A1 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected code
XP02GP2 P02B AB0 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XP02N P02 P02B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected code
XP02P P02 P02B VDD VDD sg13_lv_pmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives four row gates, off on the other codes
CP02 P02 VSS 2f $ wire across four row gates
XP03GN1 P03B A1 p03g_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked
XP03GN2 p03g_1 A0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XP03GP1 P03B A1 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected code
XP03GP2 P03B A0 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XP03N P03 P03B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected code
XP03P P03 P03B VDD VDD sg13_lv_pmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives four row gates, off on the other codes
CP03 P03 VSS 2f $ wire across four row gates

* predecode A3:A2
XP10GN1 P10B AB3 p10g_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked
XP10GN2 p10g_1 AB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XP10GP1 P10B AB3 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected code
XP10GP2 P10B AB2 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XP10N P10 P10B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected code
XP10P P10 P10B VDD VDD sg13_lv_pmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives four row gates, off on the other codes
CP10 P10 VSS 2f $ wire across four row gates
XP11GN1 P11B AB3 p11g_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked
XP11GN2 p11g_1 A2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XP11GP1 P11B AB3 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected code
XP11GP2 P11B A2 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XP11N P11 P11B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected code
XP11P P11 P11B VDD VDD sg13_lv_pmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives four row gates, off on the other codes
CP11 P11 VSS 2f $ wire across four row gates
XP12GN1 P12B A3 p12g_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked
XP12GN2 p12g_1 AB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XP12GP1 P12B A3 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected code
XP12GP2 P12B AB2 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XP12N P12 P12B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected code
XP12P P12 P12B VDD VDD sg13_lv_pmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives four row gates, off on the other codes
CP12 P12 VSS 2f $ wire across four row gates
XP13GN1 P13B A3 p13g_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked
XP13GN2 p13g_1 A2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XP13GP1 P13B A3 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected code
XP13GP2 P13B A2 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XP13N P13 P13B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected code
XP13P P13 P13B VDD VDD sg13_lv_pmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives four row gates, off on the other codes
CP13 P13 VSS 2f $ wire across four row gates

* row gates, active low
XR0GN1 ROWSEL_B0 P10 r0g_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked, one row in standby
XR0GN2 r0g_1 P00 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XR0GP1 ROWSEL_B0 P10 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected row
XR0GP2 ROWSEL_B0 P00 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XR1GN1 ROWSEL_B1 P10 r1g_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked, one row in standby
XR1GN2 r1g_1 P01 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XR1GP1 ROWSEL_B1 P10 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected row
XR1GP2 ROWSEL_B1 P01 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XR2GN1 ROWSEL_B2 P10 r2g_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked, one row in standby
XR2GN2 r2g_1 P02 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XR2GP1 ROWSEL_B2 P10 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected row
XR2GP2 ROWSEL_B2 P02 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XR3GN1 ROWSEL_B3 P10 r3g_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked, one row in standby
XR3GN2 r3g_1 P03 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XR3GP1 ROWSEL_B3 P10 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected row
XR3GP2 ROWSEL_B3 P03 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XR4GN1 ROWSEL_B4 P11 r4g_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked, one row in standby
XR4GN2 r4g_1 P00 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XR4GP1 ROWSEL_B4 P11 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected row
XR4GP2 ROWSEL_B4 P00 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XR5GN1 ROWSEL_B5 P11 r5g_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked, one row in standby
XR5GN2 r5g_1 P01 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XR5GP1 ROWSEL_B5 P11 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected row
XR5GP2 ROWSEL_B5 P01 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XR6GN1 ROWSEL_B6 P11 r6g_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked, one row in standby
XR6GN2 r6g_1 P02 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XR6GP1 ROWSEL_B6 P11 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected row
XR6GP2 ROWSEL_B6 P02 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XR7GN1 ROWSEL_B7 P11 r7g_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked, one row in standby
XR7GN2 r7g_1 P03 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XR7GP1 ROWSEL_B7 P11 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected row
XR7GP2 ROWSEL_B7 P03 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XR8GN1 ROWSEL_B8 P12 r8g_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked, one row in standby
XR8GN2 r8g_1 P00 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XR8GP1 ROWSEL_B8 P12 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected row
XR8GP2 ROWSEL_B8 P00 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XR9GN1 ROWSEL_B9 P12 r9g_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked, one row in standby
XR9GN2 r9g_1 P01 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XR9GP1 ROWSEL_B9 P12 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected row
XR9GP2 ROWSEL_B9 P01 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XR10GN1 ROWSEL_B10 P12 r10g_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked, one row in standby
XR10GN2 r10g_1 P02 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XR10GP1 ROWSEL_B10 P12 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected row
XR10GP2 ROWSEL_B10 P02 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XR11GN1 ROWSEL_B11 P12 r11g_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked, one row in standby
XR11GN2 r11g_1 P03 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XR11GP1 ROWSEL_B11 P12 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected row
XR11GP2 ROWSEL_B11 P03 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XR12GN1 ROWSEL_B12 P13 r12g_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked, one row in standby
XR12GN2 r12g_1 P00 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XR12GP1 ROWSEL_B12 P13 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected row
XR12GP2 ROWSEL_B12 P00 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XR13GN1 ROWSEL_B13 P13 r13g_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked, one row in standby
XR13GN2 r13g_1 P01 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XR13GP1 ROWSEL_B13 P13 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected row
XR13GP2 ROWSEL_B13 P01 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XR14GN1 ROWSEL_B14 P13 r14g_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked, one row in standby
XR14GN2 r14g_1 P02 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XR14GP1 ROWSEL_B14 P13 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected row
XR14GP2 ROWSEL_B14 P02 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XR15GN1 ROWSEL_B15 P13 r15g_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked, one row in standby
XR15GN2 r15g_1 P03 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XR15GP1 ROWSEL_B15 P13 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off on the selected row
XR15GP2 ROWSEL_B15 P03 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
.ends row_decoder
