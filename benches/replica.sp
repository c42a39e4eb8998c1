* replica
.include ../cells/replica.sp
.include ../cells/column.sp

.param vdd=1.2

* supply both columns
VSUPPLY vdd 0 {vdd}

* drive RWLR and the column wordlines from one row pulse through separate kit buffers
VPCHB pchb_in 0 pwl(0 0 1n 0 1.05n {vdd} 3.4n {vdd} 3.45n 0)
XBPCHB pchb pchb_in vdd 0 sg13g2_buf_4
VROW row_in 0 pwl(0 0 1.2n 0 1.25n {vdd} 3.2n {vdd} 3.25n 0)
XBRWLR rwlr row_in vdd 0 sg13g2_buf_4
XBWL wl15 row_in vdd 0 sg13g2_buf_4

XREPLICA rwlr pchb rdone vdd 0 replica
CRDONE rdone 0 3f $ trim delay input and wire

* read the 1 stored in word 15 of a column
XCOLUMN 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ pchb 0 0 0 q vdd 0 column
CQ q 0 10f $ macro output pin load
.ic v(xcolumn.xcell15.q)={vdd} v(xcolumn.xcell15.qb)=0 v(xcolumn.xcell15.q2)=0

.control
save v(vdd) v(rwlr) v(rdone) v(xcolumn.bl) v(xcolumn.blb)
tran 1p 4n
meas tran supply find v(vdd) at=0.5n
let half = supply / 2

* time RDONE and take the column split when it rises
meas tran rwlr_up when v(rwlr)=$&half rise=1
meas tran rdone_up when v(rdone)=$&half rise=1
let rdone_ns = (rdone_up - rwlr_up) * 1e9
let later = rdone_up + 0.1e-9
meas tran bl_done find v(xcolumn.bl) at=$&rdone_up
meas tran blb_done find v(xcolumn.blb) at=$&rdone_up
meas tran bl_later find v(xcolumn.bl) at=$&later
meas tran blb_later find v(xcolumn.blb) at=$&later
let split_mv = (bl_done - blb_done) * 1000
let slope_mv_per_ps = ((bl_later - blb_later) * 1000 - split_mv) / 100
print rdone_ns split_mv slope_mv_per_ps
.endc
.end
