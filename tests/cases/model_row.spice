* column netlist with a few capacitors on row 15 and on SAE, typed in by hand
.subckt column WL14 WL15 RWL15 FB15 VDDW15 SAE DATA VDD VSS
Cw0 FB15 WL15 1.0f
Cw1 WL15 VSS 2.0f
Cw2 WL15 RWL15 0.04f
Cw3 VDDW15 RWL15 0.5f
Cw4 RWL15 WL14 0.25f
Cw5 FB15 VDD 0.1f
Cw6 VDDW15 bl 0.3f
Cw7 WL14 VSS 9f
Cw8 SAE xsense_midt 0.9f
Cw9 xsense_outc SAE 0.7f
Cw10 SAE VDD 0.6f
Cw11 DATA SAE 0.01f
.ends column
