* replica
.include ../cells/replica.sp
.include ../cells/trim_delay.sp
.include ../cells/column.sp

* supply
VSUPPLY vdd 0 {vdd}

* write 0 into word 15 of a column, then start its read and the replica from one edge
VPCHB pchb_in 0 pwl(0n 0 1.0n 0 1.05n {vdd} 6.0n {vdd} 6.05n 0 10.0n 0 10.05n {vdd} 14n {vdd} 14.05n 0)
XBPCHB pchb pchb_in vdd 0 sg13g2_buf_4
VFB fb_in 0 pwl(0n {vdd} 1.1n {vdd} 1.15n 0 5.7n 0 5.75n {vdd})
XBFB fb15 fb_in vdd 0 sg13g2_buf_4
VWL wl_in 0 pwl(0n 0 1.3n 0 1.35n {vdd} 5.3n {vdd} 5.35n 0)
XBWL wl15 wl_in vdd 0 sg13g2_buf_4
VROW row_in 0 pwl(0n 0 10.5n 0 10.55n {vdd} 13n {vdd} 13.05n 0)
XBRWL rwl15 row_in vdd 0 sg13g2_buf_4
XBRWLR rwlr row_in vdd 0 sg13g2_buf_4

* replica and the trim delay at code 0 and code 7
XREPLICA rwlr pchb rdone vdd 0 0 replica
XTRIM0 rdone 0 0 0 saet0 vdd 0 trim_delay
XTRIM7 rdone vdd vdd vdd saet7 vdd 0 trim_delay
XSAEGATE0 sae_gate0 saet0 vdd 0 sg13g2_inv_1
XSAEGATE7 sae_gate7 saet7 vdd 0 sg13g2_inv_1

XCOLUMN 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd fb15
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ pchb 0 0 0 q vdd 0 0 column
CQ q 0 10f $ macro output pin load
.ic v(xcolumn.xcell15.q)={vdd} v(xcolumn.xcell15.qb)=0 v(xcolumn.xcell15.q2)=0

.control
save v(vdd) v(rwlr) v(rwl15) v(rdone) v(saet0) v(saet7) v(xcolumn.bl) v(xcolumn.blb) v(xreplica.rbl) v(xcolumn.xcell15.q)
tran 2p 16n
let half = v(vdd)[0] / 2

* check the write of 0
meas tran q_written find v(xcolumn.xcell15.q) at=10n
let written_zero = q_written lt half
print written_zero

* time the replica path from RWLR
meas tran rwlr_up when v(rwlr)=$&half rise=1 td=10n
meas tran rdone_up when v(rdone)=$&half rise=1 td=10n
meas tran saet0_up when v(saet0)=$&half rise=1 td=10n
meas tran saet7_up when v(saet7)=$&half rise=1 td=10n
let rdone_ps = (rdone_up - rwlr_up) * 1e12
let trim0_ps = (saet0_up - rdone_up) * 1e12
let trim7_ps = (saet7_up - rdone_up) * 1e12
print rdone_ps trim0_ps trim7_ps

* take the column split on the slow side at each event
meas tran bl_start find v(xcolumn.bl) at=10.5n
meas tran bl_rdone find v(xcolumn.bl) at=$&rdone_up
meas tran bl_saet0 find v(xcolumn.bl) at=$&saet0_up
meas tran bl_saet7 find v(xcolumn.bl) at=$&saet7_up
let split_rdone_mv = (bl_start - bl_rdone) * 1000
let split_code0_mv = (bl_start - bl_saet0) * 1000
let split_code7_mv = (bl_start - bl_saet7) * 1000
print split_rdone_mv split_code0_mv split_code7_mv

* take the bitline slope from 20 mV to 80 mV of fall
let upper = bl_start - 0.02
let lower = bl_start - 0.08
meas tran bl_upper when v(xcolumn.bl)=$&upper fall=1 td=10.5n
meas tran bl_lower when v(xcolumn.bl)=$&lower fall=1 td=10.5n
let slope_mv_per_ps = 60 / ((bl_lower - bl_upper) * 1e12)
print slope_mv_per_ps

* check that the replica bitline is restored for the next access
meas tran rbl_restored find v(xreplica.rbl) at=16n
let rbl_restored_mv = (v(vdd)[0] - rbl_restored) * 1000
print rbl_restored_mv
.endc
.end
