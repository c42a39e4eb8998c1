* column netlist with a few capacitors on the bitlines, typed in by hand
.subckt column WL0 PCHB VDD VSSA VSS
X0 bl WL0 q VSS sg13_lv_nmos w=0.15u l=0.7u
Cw0 PCHB bl 2.5e-16
Cw1 bl VSSA 8.8f
Cw2 BLB bl 6.2f
Cw3 blb VSS 4f
Cw4 blx VSS 1f
.ends column
