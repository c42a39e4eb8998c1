* replica
.include cell7t.sp

.subckt replica RWLR PCHB RDONE VDD VSSA VSS

* hold a just-written 0 in every cell and read it through N4 and N2
* WL and BLB at VDD with FB low force the state: N3 holds Q2 at VDD minus Vtn, N2 pulls Q low.
* A cell cannot hold a 1 here, because N4 loses to N2 with Q2 high.
XACTIVE0 RBL VDD VDD RWLR VSS VDD VDD VSSA VSS cell7t
XACTIVE1 RBL VDD VDD RWLR VSS VDD VDD VSSA VSS cell7t
XACTIVE2 RBL VDD VDD RWLR VSS VDD VDD VSSA VSS cell7t
XACTIVE3 RBL VDD VDD RWLR VSS VDD VDD VSSA VSS cell7t
XACTIVE4 RBL VDD VDD RWLR VSS VDD VDD VSSA VSS cell7t
XACTIVE5 RBL VDD VDD RWLR VSS VDD VDD VSSA VSS cell7t
XACTIVE6 RBL VDD VDD RWLR VSS VDD VDD VSSA VSS cell7t
XACTIVE7 RBL VDD VDD RWLR VSS VDD VDD VSSA VSS cell7t
XACTIVE8 RBL VDD VDD RWLR VSS VDD VDD VSSA VSS cell7t
XACTIVE9 RBL VDD VDD RWLR VSS VDD VDD VSSA VSS cell7t
XACTIVE10 RBL VDD VDD RWLR VSS VDD VDD VSSA VSS cell7t
XACTIVE11 RBL VDD VDD RWLR VSS VDD VDD VSSA VSS cell7t
XACTIVE12 RBL VDD VDD RWLR VSS VDD VDD VSSA VSS cell7t
XACTIVE13 RBL VDD VDD RWLR VSS VDD VDD VSSA VSS cell7t
XACTIVE14 RBL VDD VDD RWLR VSS VDD VDD VSSA VSS cell7t
XACTIVE15 RBL VDD VDD RWLR VSS VDD VDD VSSA VSS cell7t

* load RBL like a drawn bitline
* In a column a third of the bitline's 18.9 fF couples to BLB. RBL has no partner, so all of it
* goes to VSS here.
CwRBL RBL VSS 18.9f $ extracted wire of a drawn bitline

* load RWLR like the word line of a drawn replica column
* Each cell carries its own RWL segment, and a Metal4 strap joins the 16 segments along the column.
CwRWLR RWLR VSS 41.4f $ 16 cells at the drawn column's 2.59 fF of RWL wire a cell
CwRWLRS RWLR VSS 8f $ 35 um strap over the Metal3 rows and its route from control, kit area and fringe values

* copy the periphery load of a column BL
XWRITEDUMMY1 RBL VSS wd_mid VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.204p pd=3.08u ps=1.54u $ drain of the write driver
XWRITEDUMMY2 wd_mid VSS VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.204p as=0.408p pd=1.54u ps=3.08u $ its second device
XSENSEDUMMY VDD RBL VDD VSS sg13_lv_nmos w=4u l=0.15u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ gate of one sense amplifier input

* precharge while both PCHB and RWLR are low
* RWLR turns the precharge off by itself, so the replica word line need not wait for PCHB.
XPRE1 rpre PCHB VDD VDD sg13_lv_pmos w=1.2u l=0.18u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ restores RBL from 0 V within the precharge window at ss cold
XPRE2 RBL RWLR rpre VDD sg13_lv_pmos w=1.2u l=0.18u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ series, sized with XPRE1

* detect the fall of RBL
XDETP RDONE RBL VDD VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ ten times the NMOS, so the trip sits high and RDONE follows RBL early
XDETN RDONE RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ on in standby, holds RDONE low
.ends
