* cell7t
.subckt cell7t BL BLB WL RWL FB VDD VSS
XP1 QB Q VDD VDD sg13_lv_pmos w=0.3u l=0.18u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ L 0.18 for leakage; a wider P1 loads Q and lost write margin at ss
XN1 QB Q VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ with N5, holds Q2 low against N3 in a read of 1
XP2 Q Q2 VDD VDD sg13_lv_pmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak so N2 wins at a low gate; a longer gate loads Q2 and slows the write
XN2 Q Q2 VSS VSS sg13_lv_nmos w=1.0u l=0.35u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ long for a low Vt, pulls Q down with Q2 at WL or FB minus Vtn
XN3 BLB WL Q2 VSS sg13_lv_nmos w=0.6u l=0.7u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ long for a low Vt, lifts Q2 higher in the 1 ns write of 0
XN4 BL RWL Q VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ read access, narrow to spare the Q lobe
XN5 QB FB Q2 VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ with N1, holds Q2 low against N3 in a read of 1
.ends
