* cell7t
.subckt cell7t BL BLB WL RWL FB VDDW VDD VSSA VSS
XP1 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, light gate load on Q in a write of 0
XP2 Q Q2 VDDW VDD sg13_lv_pmos w=0.15u l=1.0u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ very long, Q2 sits below VDD while storing 0 and P2 leaks into Q
XN1 QB Q VSSA VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ with N5, holds Q2 low against N3 in a read of 1
XN2 Q Q2 VSSA VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds a fresh 0 against N4 with Q2 at FB minus Vtn; L 0.25 for leakage storing 1
XN3 BLB WL Q2 VSS sg13_lv_nmos w=0.15u l=0.7u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long for a low Vt, lifts Q2 in a write of 0, weak in a read of 1
XN4 BL RWL Q VSS sg13_lv_nmos w=0.15u l=0.7u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak read access, keeps the read ratio with N2 above 1 and the fresh 0 the slower read at cold
XN5 QB FB Q2 VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ with N1, holds Q2 low against N3 in a read of 1
.ends
