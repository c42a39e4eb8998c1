* column
.include cell7t.sp
.include precharge.sp
.include write_driver.sp
.include sense_amp.sp

.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2
+ RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 FB0 FB1 FB2 FB3 FB4 FB5 FB6
+ FB7 FB8 FB9 FB10 FB11 FB12 FB13 FB14 FB15 VDDW0 VDDW1 VDDW2 VDDW3 VDDW4 VDDW5 VDDW6 VDDW7 VDDW8 VDDW9
+ VDDW10 VDDW11 VDDW12 VDDW13 VDDW14 VDDW15 PCHB WEN DATA SAE Q VDD VSSA VSS
* place word 0 next to the sense amplifier
XCELL0 BL BLB WL0 RWL0 FB0 VDDW0 VDD VSSA VSS cell7t
XCELL1 BL BLB WL1 RWL1 FB1 VDDW1 VDD VSSA VSS cell7t
XCELL2 BL BLB WL2 RWL2 FB2 VDDW2 VDD VSSA VSS cell7t
XCELL3 BL BLB WL3 RWL3 FB3 VDDW3 VDD VSSA VSS cell7t
XCELL4 BL BLB WL4 RWL4 FB4 VDDW4 VDD VSSA VSS cell7t
XCELL5 BL BLB WL5 RWL5 FB5 VDDW5 VDD VSSA VSS cell7t
XCELL6 BL BLB WL6 RWL6 FB6 VDDW6 VDD VSSA VSS cell7t
XCELL7 BL BLB WL7 RWL7 FB7 VDDW7 VDD VSSA VSS cell7t
XCELL8 BL BLB WL8 RWL8 FB8 VDDW8 VDD VSSA VSS cell7t
XCELL9 BL BLB WL9 RWL9 FB9 VDDW9 VDD VSSA VSS cell7t
XCELL10 BL BLB WL10 RWL10 FB10 VDDW10 VDD VSSA VSS cell7t
XCELL11 BL BLB WL11 RWL11 FB11 VDDW11 VDD VSSA VSS cell7t
XCELL12 BL BLB WL12 RWL12 FB12 VDDW12 VDD VSSA VSS cell7t
XCELL13 BL BLB WL13 RWL13 FB13 VDDW13 VDD VSSA VSS cell7t
XCELL14 BL BLB WL14 RWL14 FB14 VDDW14 VDD VSSA VSS cell7t
XCELL15 BL BLB WL15 RWL15 FB15 VDDW15 VDD VSSA VSS cell7t

* load each bitline with 40 um of Metal2 at 0.2 fF/um, a capacitor a quarter
* The drawn column has 18.9 fF, and LVS is run on this file without these lines.
CBL0 BL VSS 2f
CBL1 BL VSS 2f
CBL2 BL VSS 2f
CBL3 BL VSS 2f
CBLB0 BLB VSS 2f
CBLB1 BLB VSS 2f
CBLB2 BLB VSS 2f
CBLB3 BLB VSS 2f

* precharge, write and sense
XPRECHARGE BL BLB PCHB VDD precharge
XWRITE BLB WEN DATA VSS write_driver
XWRITEDUMMY BL VSS VSS VSS write_driver
XSENSE BL BLB SAE SENSEQ VDD VSS sense_amp

* drive Q
XQIP QI SENSEQ VDD VDD sg13_lv_pmos w=0.3u l=0.18u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ light load on the latch, long for standby leakage
XQIN QI SENSEQ VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ light load on the latch
XQP Q QI VDD VDD sg13_lv_pmos w=0.8u l=0.18u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ 10 fF plus pin at ss cold, long for standby leakage, wider gains little behind the slow latch edge
XQN Q QI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 10 fF plus pin at ss cold, off in standby after a read of 1
.ends
