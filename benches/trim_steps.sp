* trim_steps
.include ../cells/trim_delay.sp
.include ../cells/column.sp

* supply
Vsupply VDD 0 {vdd}

* one rising and one falling edge, through kit buffers
Vin IN_SRC 0 pwl(0 0 20n 0 20.05n {vdd} 25n {vdd} 25.05n 0)

* one delay line for each code, each with its own driver and an SAE gate as load
Xbuffer0 IN0 IN_SRC VDD 0 sg13g2_buf_4
Xdelay0 IN0 0 0 0 OUT0 VDD 0 trim_delay
Xload0 SAE_GATE0 OUT0 VDD 0 sg13g2_inv_1
Xbuffer1 IN1 IN_SRC VDD 0 sg13g2_buf_4
Xdelay1 IN1 VDD 0 0 OUT1 VDD 0 trim_delay
Xload1 SAE_GATE1 OUT1 VDD 0 sg13g2_inv_1
Xbuffer2 IN2 IN_SRC VDD 0 sg13g2_buf_4
Xdelay2 IN2 0 VDD 0 OUT2 VDD 0 trim_delay
Xload2 SAE_GATE2 OUT2 VDD 0 sg13g2_inv_1
Xbuffer3 IN3 IN_SRC VDD 0 sg13g2_buf_4
Xdelay3 IN3 VDD VDD 0 OUT3 VDD 0 trim_delay
Xload3 SAE_GATE3 OUT3 VDD 0 sg13g2_inv_1
Xbuffer4 IN4 IN_SRC VDD 0 sg13g2_buf_4
Xdelay4 IN4 0 0 VDD OUT4 VDD 0 trim_delay
Xload4 SAE_GATE4 OUT4 VDD 0 sg13g2_inv_1
Xbuffer5 IN5 IN_SRC VDD 0 sg13g2_buf_4
Xdelay5 IN5 VDD 0 VDD OUT5 VDD 0 trim_delay
Xload5 SAE_GATE5 OUT5 VDD 0 sg13g2_inv_1
Xbuffer6 IN6 IN_SRC VDD 0 sg13g2_buf_4
Xdelay6 IN6 0 VDD VDD OUT6 VDD 0 trim_delay
Xload6 SAE_GATE6 OUT6 VDD 0 sg13g2_inv_1
Xbuffer7 IN7 IN_SRC VDD 0 sg13g2_buf_4
Xdelay7 IN7 VDD VDD VDD OUT7 VDD 0 trim_delay
Xload7 SAE_GATE7 OUT7 VDD 0 sg13g2_inv_1

* a column that writes 0 into word 15 and reads it in the next access, for the split's slope
* A row driver raises the word lines, loaded with the wire and access gates of the other 15
* columns, so that the split grows as slowly as in the macro.
VPCHB pchb_in 0 pwl(0n 0 1.0n 0 1.05n {vdd} 6.0n {vdd} 6.05n 0 10.0n 0 10.05n {vdd})
XBPCHB pchb pchb_in VDD 0 sg13g2_buf_4
VWRW wrw_in 0 pwl(0n 0 1.0n 0 1.05n {vdd} 5.8n {vdd} 5.85n 0)
XBWRW wrw wrw_in VDD 0 sg13g2_buf_4
VWRP wrp_in 0 pwl(0n 0 1.3n 0 1.35n {vdd} 5.3n {vdd} 5.35n 0)
XBWRP wrp wrp_in VDD 0 sg13g2_buf_4
VRDP rdp_in 0 pwl(0n 0 10.5n 0 10.55n {vdd} 13n {vdd} 13.05n 0)
XBRDP rdp rdp_in VDD 0 sg13g2_buf_4
XROW 0 rdp wrp wrw wl15 rwl15 fb15 vddw15 VDD 0 wl_driver
XCOLUMN 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD fb15
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD vddw15
+ pchb 0 0 0 q VDD 0 0 column
CQ q 0 10f $ macro output pin load

* load the row with the other 15 columns
CwWLROW wl15 0 31.05f $ extracted WL wire of one column, 2.07 fF, times 15
CwRWLROW rwl15 0 38.85f $ extracted RWL wire of one column, 2.59 fF, times 15
CwFBROW fb15 0 37.35f $ extracted FB wire of one column, 2.49 fF, times 15
CwVDDWROW vddw15 0 22.8f $ extracted VDDW wire of one column, 1.52 fF, times 15
CgWLROW wl15 0 23.6f $ N3 gates, 0.15 x 0.7 um at 15 fF/um2, times 15
CgRWLROW rwl15 0 23.6f $ N4 gates, 0.15 x 0.7 um at 15 fF/um2, times 15
CgFBROW fb15 0 11.7f $ N5 gates, 0.4 x 0.13 um at 15 fF/um2, times 15
.ic v(xcolumn.xcell15.q)={vdd} v(xcolumn.xcell15.qb)=0 v(xcolumn.xcell15.q2)=0

.control
save v(in0) v(out0) v(in1) v(out1) v(in2) v(out2) v(in3) v(out3) v(in4) v(out4) v(in5) v(out5) v(in6) v(out6) v(in7) v(out7) v(vdd) v(xcolumn.bl) v(xcolumn.blb) v(rwl15) v(xcolumn.xcell15.q) v(xcolumn.xcell15.q2)
tran 2p 30n
let half = v(vdd)[0] / 2
let split = v(xcolumn.blb) - v(xcolumn.bl)

* check the write of 0
meas tran q_written find v(xcolumn.xcell15.q) at=10n
meas tran q2_written find v(xcolumn.xcell15.q2) at=10n
let written_zero = q_written lt half
print written_zero q2_written

* take the slope of the split on a fresh 0 from 25 mV to 110 mV, the span of the trim codes
meas tran split_start find split at=10.5n
meas tran split_low when split=0.025 rise=1 td=10.5n
meas tran split_high when split=0.11 rise=1 td=10.5n
let slope_mv_per_ps = 85 / ((split_high - split_low) * 1e12)
print split_start slope_mv_per_ps

* time each code on the rising edge
meas tran delay0 trig v(in0) val=$&half rise=1 targ v(out0) val=$&half rise=1
let delay_code0_ps = delay0 * 1e12
meas tran delay1 trig v(in1) val=$&half rise=1 targ v(out1) val=$&half rise=1
let delay_code1_ps = delay1 * 1e12
meas tran delay2 trig v(in2) val=$&half rise=1 targ v(out2) val=$&half rise=1
let delay_code2_ps = delay2 * 1e12
meas tran delay3 trig v(in3) val=$&half rise=1 targ v(out3) val=$&half rise=1
let delay_code3_ps = delay3 * 1e12
meas tran delay4 trig v(in4) val=$&half rise=1 targ v(out4) val=$&half rise=1
let delay_code4_ps = delay4 * 1e12
meas tran delay5 trig v(in5) val=$&half rise=1 targ v(out5) val=$&half rise=1
let delay_code5_ps = delay5 * 1e12
meas tran delay6 trig v(in6) val=$&half rise=1 targ v(out6) val=$&half rise=1
let delay_code6_ps = delay6 * 1e12
meas tran delay7 trig v(in7) val=$&half rise=1 targ v(out7) val=$&half rise=1
let delay_code7_ps = delay7 * 1e12
print delay_code0_ps delay_code1_ps delay_code2_ps delay_code3_ps delay_code4_ps delay_code5_ps delay_code6_ps delay_code7_ps

* convert each step to bitline millivolts
let step_min_mv = 1e6
let step_max_mv = -1e6
let monotonic = 1
let step1_mv = (delay_code1_ps - delay_code0_ps) * slope_mv_per_ps
let step_min_mv = min(step_min_mv, step1_mv)
let step_max_mv = max(step_max_mv, step1_mv)
let step2_mv = (delay_code2_ps - delay_code1_ps) * slope_mv_per_ps
let step_min_mv = min(step_min_mv, step2_mv)
let step_max_mv = max(step_max_mv, step2_mv)
let step3_mv = (delay_code3_ps - delay_code2_ps) * slope_mv_per_ps
let step_min_mv = min(step_min_mv, step3_mv)
let step_max_mv = max(step_max_mv, step3_mv)
let step4_mv = (delay_code4_ps - delay_code3_ps) * slope_mv_per_ps
let step_min_mv = min(step_min_mv, step4_mv)
let step_max_mv = max(step_max_mv, step4_mv)
let step5_mv = (delay_code5_ps - delay_code4_ps) * slope_mv_per_ps
let step_min_mv = min(step_min_mv, step5_mv)
let step_max_mv = max(step_max_mv, step5_mv)
let step6_mv = (delay_code6_ps - delay_code5_ps) * slope_mv_per_ps
let step_min_mv = min(step_min_mv, step6_mv)
let step_max_mv = max(step_max_mv, step6_mv)
let step7_mv = (delay_code7_ps - delay_code6_ps) * slope_mv_per_ps
let step_min_mv = min(step_min_mv, step7_mv)
let step_max_mv = max(step_max_mv, step7_mv)
let code7_mv = (delay_code7_ps - delay_code0_ps) * slope_mv_per_ps
if step_min_mv le 0
  let monotonic = 0
end
print step1_mv step2_mv step3_mv step4_mv step5_mv step6_mv step7_mv
print step_min_mv step_max_mv code7_mv monotonic

* time the reset of the slowest code on the falling edge
meas tran reset7 trig v(in7) val=$&half fall=1 targ v(out7) val=$&half fall=1
let reset_code7_ps = reset7 * 1e12
print reset_code7_ps

* report the run's processor time
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
