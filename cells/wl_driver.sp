* wl_driver
.subckt wl_driver SEL_B RDP WRP WRW WL RWL FB VDD VSS

* select, active high
XSELN SEL SEL_B VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ pulls SEL low on deselect
XSELP SEL SEL_B VDD VDD sg13_lv_pmos w=0.4u l=0.5u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ long, off on 15 rows in standby

* word line: SEL and (RDP or WRP)
XWLGN1 WLB SEL wlg_1 VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series with the pulse pair, drives the large WL inverter
XWLGN2 wlg_1 RDP VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ sized with the stack
XWLGN3 wlg_1 WRP VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ sized with the stack
XWLGP1 WLB SEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds WLB high on unselected rows
XWLGP2 WLB RDP wlg_2 VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ ends the word line pulse, turns the large WL inverter over quickly
XWLGP3 wlg_2 WRP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ series with RDP
XWLN WL WLB VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ ends the pulse on about 110 fF of N3 gates before precharge returns
XWLP WL WLB VDD VDD sg13_lv_pmos w=2.4u l=0.18u ad=0.816p as=0.816p pd=5.48u ps=5.48u $ about 110 fF of N3 gates in 0.2 ns at ss, L 0.18 for standby leakage

* read word line: SEL and RDP
XRWLGN1 RWLB SEL rwlg_1 VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ stacked, off in standby
XRWLGN2 rwlg_1 RDP VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ series, sized with the stack
XRWLGP1 RWLB SEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ on in standby
XRWLGP2 RWLB RDP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XRWLN RWL RWLB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds RWL low in standby
XRWLP RWL RWLB VDD VDD sg13_lv_pmos w=0.8u l=0.35u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ long, off in standby, 16 cells plus wire

* feedback cut: not (SEL and WRW)
XFBGN1 FB SEL fbg_1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stacked, 16 N5 gates plus wire
XFBGN2 fbg_1 WRW VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ series, sized with the stack
XFBGP1 FB SEL VDD VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ restores FB, on in standby
XFBGP2 FB WRW VDD VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ parallel, sized with its pair
.ends wl_driver
