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

* wire estimates, from the extraction of the drawn column
* The layout replaces every Cw line, and LVS is run on this file without them. Each bitline
* couples a third of its 18.9 fF to the other, which costs split on both sides.
CwBL BL VSSA 8.8f
CwBLB BLB VSSA 8.7f
CwBLX BL BLB 6.2f
CwBLS BL VSS 3.9f
CwBLBS BLB VSS 4f
CwPCHB PCHB VSS 1.99f
CwWEN WEN VSS 1.62f
CwSAE SAE VSS 4.43f
CwWL0 WL0 VSS 2.07f
CwRWL0 RWL0 VSS 2.59f
CwFB0 FB0 VSS 2.49f
CwVDDW0 VDDW0 VSS 1.52f
CwWL1 WL1 VSS 2.07f
CwRWL1 RWL1 VSS 2.59f
CwFB1 FB1 VSS 2.49f
CwVDDW1 VDDW1 VSS 1.52f
CwWL2 WL2 VSS 2.07f
CwRWL2 RWL2 VSS 2.59f
CwFB2 FB2 VSS 2.49f
CwVDDW2 VDDW2 VSS 1.52f
CwWL3 WL3 VSS 2.07f
CwRWL3 RWL3 VSS 2.59f
CwFB3 FB3 VSS 2.49f
CwVDDW3 VDDW3 VSS 1.52f
CwWL4 WL4 VSS 2.07f
CwRWL4 RWL4 VSS 2.59f
CwFB4 FB4 VSS 2.49f
CwVDDW4 VDDW4 VSS 1.52f
CwWL5 WL5 VSS 2.07f
CwRWL5 RWL5 VSS 2.59f
CwFB5 FB5 VSS 2.49f
CwVDDW5 VDDW5 VSS 1.52f
CwWL6 WL6 VSS 2.07f
CwRWL6 RWL6 VSS 2.59f
CwFB6 FB6 VSS 2.49f
CwVDDW6 VDDW6 VSS 1.52f
CwWL7 WL7 VSS 2.07f
CwRWL7 RWL7 VSS 2.59f
CwFB7 FB7 VSS 2.49f
CwVDDW7 VDDW7 VSS 1.52f
CwWL8 WL8 VSS 2.07f
CwRWL8 RWL8 VSS 2.59f
CwFB8 FB8 VSS 2.49f
CwVDDW8 VDDW8 VSS 1.52f
CwWL9 WL9 VSS 2.07f
CwRWL9 RWL9 VSS 2.59f
CwFB9 FB9 VSS 2.49f
CwVDDW9 VDDW9 VSS 1.52f
CwWL10 WL10 VSS 2.07f
CwRWL10 RWL10 VSS 2.59f
CwFB10 FB10 VSS 2.49f
CwVDDW10 VDDW10 VSS 1.52f
CwWL11 WL11 VSS 2.07f
CwRWL11 RWL11 VSS 2.59f
CwFB11 FB11 VSS 2.49f
CwVDDW11 VDDW11 VSS 1.52f
CwWL12 WL12 VSS 2.07f
CwRWL12 RWL12 VSS 2.59f
CwFB12 FB12 VSS 2.49f
CwVDDW12 VDDW12 VSS 1.52f
CwWL13 WL13 VSS 2.07f
CwRWL13 RWL13 VSS 2.59f
CwFB13 FB13 VSS 2.49f
CwVDDW13 VDDW13 VSS 1.52f
CwWL14 WL14 VSS 2.07f
CwRWL14 RWL14 VSS 2.59f
CwFB14 FB14 VSS 2.49f
CwVDDW14 VDDW14 VSS 1.52f
CwWL15 WL15 VSS 2.07f
CwRWL15 RWL15 VSS 2.59f
CwFB15 FB15 VSS 2.49f
CwVDDW15 VDDW15 VSS 1.52f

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
