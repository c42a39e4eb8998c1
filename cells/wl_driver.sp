* wl_driver
.subckt wl_driver SEL_B RDP WRP WRW WL RWL FB VDDW VDD VSS

* select, active high
XSELN SEL SEL_B VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ pulls SEL low on deselect
XSELP SEL SEL_B VDD VDD sg13_lv_pmos w=0.4u l=0.5u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ long, off on 15 rows in standby

* word line: SEL and (RDP or WRP)
XWLGN1 WLB SEL wlg_1 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series with the pulse pair, drives the WL inverter
XWLGN2 wlg_1 RDP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ sized with the stack
XWLGN3 wlg_1 WRP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ sized with the stack
XWLGP1 WLB SEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds WLB high on unselected rows
XWLGP2 WLB RDP wlg_2 VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ ends the word line pulse, turns the WL inverter over quickly
XWLGP3 wlg_2 WRP VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ series with RDP
XWLN WL WLB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ ends the pulse on about 40 fF of N3 gates and wire before precharge returns
XWLP WL WLB VDD VDD sg13_lv_pmos w=1.6u l=0.35u ad=0.544p as=0.544p pd=3.88u ps=3.88u $ about 40 fF in 0.2 ns at ss, L 0.35 for standby leakage

* read word line: SEL and RDP
XRWLGN1 RWLB SEL rwlg_1 VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ stacked, off in standby
XRWLGN2 rwlg_1 RDP VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ series, sized with the stack
XRWLGP1 RWLB SEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ on in standby
XRWLGP2 RWLB RDP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XRWLN RWL RWLB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ holds RWL low in standby, ends the read before precharge returns
XRWLP RWL RWLB VDD VDD sg13_lv_pmos w=1.2u l=0.25u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ 16 N4 gates plus 41 fF of drawn wire at ss, long for standby

* feedback cut: not (SEL and WRW)
XFBGN1 FB SEL fbg_1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stacked, 16 N5 gates plus wire
XFBGN2 fbg_1 WRW VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ series, sized with the stack
XFBGP1 FB SEL VDD VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ restores FB, on in standby
XFBGP2 FB WRW VDD VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ parallel, sized with its pair

* write assist: SEL and WRP
XWAGN1 WAB SEL wag_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked, off in standby
XWAGN2 wag_1 WRP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series, sized with the stack
XWAGP1 WAB SEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ on in standby
XWAGP2 WAB WRP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ parallel, sized with its pair
XWAN1 WA WAB wan_1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak stack, so VDDW returns after WL has fallen
XWAN2 wan_1 WAB wan_2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ series, a long device here leaks through its gate in standby
XWAN3 wan_2 WAB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ series, sized with the stack
XWAP WA WAB VDD VDD sg13_lv_pmos w=0.4u l=0.5u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ turns the header off with WL rising, long for standby leakage

* VDDW: a header from VDD, and during the write pulse a pull-down that stops between an NMOS
* threshold above VSS and a PMOS threshold below VDD
* At fast corners the diode alone would take VDDW down to 0.3 V, where P2 cannot finish a write
* of 1 before FB returns. The PMOS diode from VDD holds VDDW near VDD less its threshold instead.
XVWH VDDW WA VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ restores 16 P2 sources and wire within the FB trail
XVWD VDDW VDDW vwd_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ diode, pulls VDDW at least 0.4 V below VDD at cold within 1 ns
XVWS vwd_1 WA vws_1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.085p pd=1.68u ps=0.84u $ switch below the diode, stacked because the diode holds vwd_1 high in standby
XVWSS vws_1 WA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.085p as=0.17p pd=0.84u ps=1.68u $ series, sized with the stack
XVWC VDDW VDDW VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ diode from VDD, sets VDDW at fast corners, about 12 uA at ff for the pulse only
.ends wl_driver
