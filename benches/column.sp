* column
.include ../cells/column.sp

.param vdd=1.2

* supply the column
VSUPPLY vdd 0 {vdd}

* drive the controls through kit buffers, with 50 ps edges at their inputs
VPCHB pchb_in 0 pwl(0n 0 1.0n 0 1.05n {vdd} 2.6n {vdd} 2.65n 0 6.0n 0 6.05n {vdd} 7.6n {vdd} 7.65n 0 11.0n 0 11.05n {vdd} 12.2n {vdd} 12.25n 0 16.0n 0 16.05n {vdd} 17.2n {vdd} 17.25n 0)
XBPCHB pchb pchb_in vdd 0 sg13g2_buf_4
VFB15 fb15_in 0 pwl(0n {vdd} 1.1n {vdd} 1.15n 0 2.5n 0 2.55n {vdd})
XBFB15 fb15 fb15_in vdd 0 sg13g2_buf_4
VFB0 fb0_in 0 pwl(0n {vdd} 6.1n {vdd} 6.15n 0 7.5n 0 7.55n {vdd})
XBFB0 fb0 fb0_in vdd 0 sg13g2_buf_4
VWL15 wl15_in 0 pwl(0n 0 1.3n 0 1.35n {vdd} 2.3n {vdd} 2.35n 0 11.2n 0 11.25n {vdd} 11.9n {vdd} 11.95n 0)
XBWL15 wl15 wl15_in vdd 0 sg13g2_buf_4
* lower VDDW of word 0 for its write, by about the row driver's assist at the cold corners
VVDDW0 vddw0 0 pwl(0n {vdd} 6.3n {vdd} 6.35n {vdd-0.5} 7.4n {vdd-0.5} 7.45n {vdd})
VWL0 wl0_in 0 pwl(0n 0 6.3n 0 6.35n {vdd} 7.3n {vdd} 7.35n 0 16.2n 0 16.25n {vdd} 16.9n {vdd} 16.95n 0)
XBWL0 wl0 wl0_in vdd 0 sg13g2_buf_4
VRWL15 rwl15_in 0 pwl(0n 0 11.2n 0 11.25n {vdd} 11.9n {vdd} 11.95n 0)
XBRWL15 rwl15 rwl15_in vdd 0 sg13g2_buf_4
VRWL0 rwl0_in 0 pwl(0n 0 16.2n 0 16.25n {vdd} 16.9n {vdd} 16.95n 0)
XBRWL0 rwl0 rwl0_in vdd 0 sg13g2_buf_4
VWEN wen_in 0 pwl(0n 0 1.3n 0 1.35n {vdd} 2.3n {vdd} 2.35n 0 6.3n 0 6.35n {vdd} 7.3n {vdd} 7.35n 0)
XBWEN wen wen_in vdd 0 sg13g2_buf_4
VDATA data_in 0 pwl(0n 0 0.5n 0 0.55n {vdd} 4.5n {vdd} 4.55n 0)
XBDATA data data_in vdd 0 sg13g2_buf_4
VSAE sae_in 0 pwl(0n 0 11.6n 0 11.65n {vdd} 12.6n {vdd} 12.65n 0 16.6n 0 16.65n {vdd} 17.6n {vdd} 17.65n 0)
XBSAE sae sae_in vdd 0 sg13g2_buf_4

* write 1 to word 15 and 0 to word 0, then read both
XCOLUMN wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15
+ fb0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd fb15
+ vddw0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ pchb wen data sae q vdd 0 0 column
CQ q 0 10f $ macro output pin load

* start both cells opposite to what is written
.ic v(xcolumn.xcell15.q)=0 v(xcolumn.xcell15.qb)={vdd} v(xcolumn.xcell15.q2)={vdd}
.ic v(xcolumn.xcell0.q)={vdd} v(xcolumn.xcell0.qb)=0 v(xcolumn.xcell0.q2)=0
.ic v(xcolumn.senseq)=0 v(xcolumn.xsense.qb)={vdd}

.control
save v(vdd) v(q) v(pchb) v(sae) v(wl15) v(wl0) v(xcolumn.bl) v(xcolumn.blb)
tran 2p 20n
meas tran supply find v(vdd) at=1n
let half = supply / 2
let restored = supply * 0.98

* report each read, 1 for a high Q
meas tran q_one find v(q) at=15.8n
meas tran q_zero find v(q) at=19.8n
let read_one = q_one gt half
let read_zero = q_zero gt half
print read_one read_zero

* count the wrong reads
let errors = (1 - read_one) + read_zero
print errors

* time SAE to Q in both reads
meas tran sae_one when v(sae)=$&half rise=1
meas tran sae_zero when v(sae)=$&half rise=2
meas tran q_rise when v(q)=$&half rise=1
meas tran q_fall when v(q)=$&half fall=1
let sense_one_ns = (q_rise - sae_one) * 1e9
let sense_zero_ns = (q_fall - sae_zero) * 1e9
print sense_one_ns sense_zero_ns

* take the split 0.1 ns after each read wordline crosses half VDD
meas tran wl_one when v(wl15)=$&half rise=2
meas tran wl_zero when v(wl0)=$&half rise=2
let at_one = wl_one + 0.1e-9
let at_zero = wl_zero + 0.1e-9
meas tran bl_one find v(xcolumn.bl) at=$&at_one
meas tran blb_one find v(xcolumn.blb) at=$&at_one
meas tran bl_zero find v(xcolumn.bl) at=$&at_zero
meas tran blb_zero find v(xcolumn.blb) at=$&at_zero
let split_one_mv = (bl_one - blb_one) * 1000
let split_zero_mv = (blb_zero - bl_zero) * 1000
let split_mv = split_one_mv
if split_zero_mv lt split_one_mv
  let split_mv = split_zero_mv
end
print split_one_mv split_zero_mv split_mv

* the replica copies a just-written 0, so at cold that read must be the slower one
let replica_side_mv = split_one_mv - split_zero_mv
print replica_side_mv

* time the restore of BLB after the write of 1 pulled it to 0
meas tran precharge_on when v(pchb)=$&half fall=1
meas tran blb_back when v(xcolumn.blb)=$&restored rise=1 td=2.5n
let restore_ns = (blb_back - precharge_on) * 1e9
print restore_ns

* report the run's processor time
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
