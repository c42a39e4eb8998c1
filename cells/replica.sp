* replica
.include cell7t.sp
.include precharge.sp
.include write_driver.sp

.subckt replica RWLR PCHB RDONE VDD VSS
* read 0 in 6 cells through N4 and N2, with Q2 held at VDD minus Vtn by N3 and N5 off, as after a write of 0
* N4 cannot hold Q at 1 from BL, because N2 is the stronger device
XACTIVE0 RBL VDD VDD RWLR VSS VDD VSS cell7t
XACTIVE1 RBL VDD VDD RWLR VSS VDD VSS cell7t
XACTIVE2 RBL VDD VDD RWLR VSS VDD VSS cell7t
XACTIVE3 RBL VDD VDD RWLR VSS VDD VSS cell7t
XACTIVE4 RBL VDD VDD RWLR VSS VDD VSS cell7t
XACTIVE5 RBL VDD VDD RWLR VSS VDD VSS cell7t

* load the replica bitline with idle cells like the rest of a column
XIDLE0 RBL VDD VSS VSS VDD VDD VSS cell7t
XIDLE1 RBL VDD VSS VSS VDD VDD VSS cell7t
XIDLE2 RBL VDD VSS VSS VDD VDD VSS cell7t
XIDLE3 RBL VDD VSS VSS VDD VDD VSS cell7t
XIDLE4 RBL VDD VSS VSS VDD VDD VSS cell7t
XIDLE5 RBL VDD VSS VSS VDD VDD VSS cell7t
XIDLE6 RBL VDD VSS VSS VDD VDD VSS cell7t
XIDLE7 RBL VDD VSS VSS VDD VDD VSS cell7t
XIDLE8 RBL VDD VSS VSS VDD VDD VSS cell7t
XIDLE9 RBL VDD VSS VSS VDD VDD VSS cell7t

* load the replica bitline with 40 um of Metal2 at 0.2 fF/um, a capacitor a quarter
CRBL0 RBL VSS 2f
CRBL1 RBL VSS 2f
CRBL2 RBL VSS 2f
CRBL3 RBL VSS 2f

* copy the periphery load of a column BL
XPRECHARGE RBL VDD PCHB VDD precharge
XWRITEDUMMY RBL VSS VSS VSS write_driver
XSENSEDUMMY VDD RBL VDD VSS sg13_lv_nmos w=4u l=0.15u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ gate load of one sense amplifier input

* detect the fall with a low trip point, then buffer it
XDETP DETECT RBL VDD VDD sg13_lv_pmos w=0.5u l=0.18u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weaker than XDETN for a low trip, long for standby leakage
XDETN DETECT RBL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stronger than XDETP, so the trip sits below half VDD
XBUFP DETECTB DETECT VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ on in standby
XBUFN DETECTB DETECT VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ off in standby, small for leakage
XOUTP RDONE DETECTB VDD VDD sg13_lv_pmos w=0.8u l=0.18u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ drives the trim delay input, long for standby leakage
XOUTN RDONE DETECTB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ on in standby
.ends
