* replica
.include ../cells/replica.sp
.include ../cells/trim_delay.sp
.include ../cells/column.sp

* supply
VSUPPLY vdd 0 {vdd}

* write 0 into word 15 of a column, then start its read and the replica from one edge
* A row driver raises the word lines, loaded with the wire and access gates of the other 15
* columns. RWLR comes from a copy of the control's RWLR driver.
VPCHB pchb_in 0 pwl(0n 0 1.0n 0 1.05n {vdd} 6.0n {vdd} 6.05n 0 10.0n 0 10.05n {vdd} 14n {vdd} 14.05n 0)
XBPCHB pchb pchb_in vdd 0 sg13g2_buf_4
VWRW wrw_in 0 pwl(0n 0 1.0n 0 1.05n {vdd} 5.8n {vdd} 5.85n 0)
XBWRW wrw wrw_in vdd 0 sg13g2_buf_4
VWRP wrp_in 0 pwl(0n 0 1.3n 0 1.35n {vdd} 5.3n {vdd} 5.35n 0)
XBWRP wrp wrp_in vdd 0 sg13g2_buf_4
VROW row_in 0 pwl(0n 0 10.5n 0 10.55n {vdd} 13n {vdd} 13.05n 0)
XBRDP rdp row_in vdd 0 sg13g2_buf_4
XROW 0 rdp wrp wrw wl15 rwl15 fb15 vddw15 vdd 0 wl_driver
XBRWLR rwlrb row_in vdd 0 sg13g2_inv_1
XRWLRDN rwlr rwlrb 0 0 sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ copy of the control's RWLR driver
XRWLRDP rwlr rwlrb vdd vdd sg13_lv_pmos w=3u l=0.25u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ copy of the control's RWLR driver

* load the row with the other 15 columns
CwWLROW wl15 0 31.05f $ extracted WL wire of one column, 2.07 fF, times 15
CwRWLROW rwl15 0 38.85f $ extracted RWL wire of one column, 2.59 fF, times 15
CwFBROW fb15 0 37.35f $ extracted FB wire of one column, 2.49 fF, times 15
CwVDDWROW vddw15 0 22.8f $ extracted VDDW wire of one column, 1.52 fF, times 15
CgWLROW wl15 0 23.6f $ N3 gates, 0.15 x 0.7 um at 15 fF/um2, times 15
CgRWLROW rwl15 0 23.6f $ N4 gates, 0.15 x 0.7 um at 15 fF/um2, times 15
CgFBROW fb15 0 11.7f $ N5 gates, 0.4 x 0.13 um at 15 fF/um2, times 15

* replica and the trim delay at code 0 and code 7
XREPLICA rwlr pchb rdone vdd 0 0 replica
XTRIM0 rdone 0 0 0 saet0 vdd 0 trim_delay
XTRIM7 rdone vdd vdd vdd saet7 vdd 0 trim_delay
XSAEGATE0 sae_gate0 saet0 vdd 0 sg13g2_inv_1
XSAEGATE7 sae_gate7 saet7 vdd 0 sg13g2_inv_1

XCOLUMN 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd fb15
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vddw15
+ pchb 0 0 0 q vdd 0 0 column
CQ q 0 10f $ macro output pin load
.ic v(xcolumn.xcell15.q)={vdd} v(xcolumn.xcell15.qb)=0 v(xcolumn.xcell15.q2)=0

.control
save v(vdd) v(rwlr) v(rwl15) v(rdp) v(rdone) v(saet0) v(saet7) v(xcolumn.bl) v(xcolumn.blb) v(xreplica.rbl) v(xcolumn.xcell15.q)
tran 2p 16n
let half = v(vdd)[0] / 2
let split = v(xcolumn.blb) - v(xcolumn.bl)

* check the write of 0
meas tran q_written find v(xcolumn.xcell15.q) at=10n
let written_zero = q_written lt half
print written_zero

* time the replica path from RWLR
meas tran rwlr_up when v(rwlr)=$&half rise=1 td=10n
meas tran rwl_up when v(rwl15)=$&half rise=1 td=10n
meas tran rdone_up when v(rdone)=$&half rise=1 td=10n
meas tran saet0_up when v(saet0)=$&half rise=1 td=10n
meas tran saet7_up when v(saet7)=$&half rise=1 td=10n
let row_ps = (rwl_up - rwlr_up) * 1e12
let rdone_ps = (rdone_up - rwlr_up) * 1e12
let trim0_ps = (saet0_up - rdone_up) * 1e12
let trim7_ps = (saet7_up - rdone_up) * 1e12
print row_ps rdone_ps trim0_ps trim7_ps

* take the column split on the slow side at each event
meas tran split_rdone find split at=$&rdone_up
meas tran split_saet0 find split at=$&saet0_up
meas tran split_saet7 find split at=$&saet7_up
let split_rdone_mv = split_rdone * 1000
let split_code0_mv = split_saet0 * 1000
let split_code7_mv = split_saet7 * 1000
print split_rdone_mv split_code0_mv split_code7_mv

* take the slope of the split from 25 mV to 110 mV, the span of the trim codes
meas tran split_low when split=0.025 rise=1 td=10.5n
meas tran split_high when split=0.11 rise=1 td=10.5n
let slope_mv_per_ps = 85 / ((split_high - split_low) * 1e12)
print slope_mv_per_ps

* check that the replica bitline is restored for the next access
meas tran rbl_restored find v(xreplica.rbl) at=16n
let rbl_restored_mv = (v(vdd)[0] - rbl_restored) * 1000
print rbl_restored_mv

* report the run's processor time
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
