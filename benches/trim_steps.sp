* trim_steps
.include ../cells/trim_delay.sp

* supply
Vsupply VDD 0 {vdd}

* one rising and one falling edge, through kit buffers
Vin IN_SRC 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)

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

.control
save v(in0) v(out0) v(in1) v(out1) v(in2) v(out2) v(in3) v(out3) v(in4) v(out4) v(in5) v(out5) v(in6) v(out6) v(in7) v(out7) v(vdd)
tran 2p 8n
let half = v(vdd)[0] / 2
let monotonic = 1
let step_min = 1e6
let step_max = 0

* measure each code, rising edge
let delay0 = -1
meas tran delay0 trig v(in0) val=$&half rise=1 targ v(out0) val=$&half rise=1
let delay0 = delay0 * 1e12
echo "delay_code0_ps = $&delay0"
let delay1 = -1
meas tran delay1 trig v(in1) val=$&half rise=1 targ v(out1) val=$&half rise=1
let delay1 = delay1 * 1e12
echo "delay_code1_ps = $&delay1"
let delay2 = -1
meas tran delay2 trig v(in2) val=$&half rise=1 targ v(out2) val=$&half rise=1
let delay2 = delay2 * 1e12
echo "delay_code2_ps = $&delay2"
let delay3 = -1
meas tran delay3 trig v(in3) val=$&half rise=1 targ v(out3) val=$&half rise=1
let delay3 = delay3 * 1e12
echo "delay_code3_ps = $&delay3"
let delay4 = -1
meas tran delay4 trig v(in4) val=$&half rise=1 targ v(out4) val=$&half rise=1
let delay4 = delay4 * 1e12
echo "delay_code4_ps = $&delay4"
let delay5 = -1
meas tran delay5 trig v(in5) val=$&half rise=1 targ v(out5) val=$&half rise=1
let delay5 = delay5 * 1e12
echo "delay_code5_ps = $&delay5"
let delay6 = -1
meas tran delay6 trig v(in6) val=$&half rise=1 targ v(out6) val=$&half rise=1
let delay6 = delay6 * 1e12
echo "delay_code6_ps = $&delay6"
let delay7 = -1
meas tran delay7 trig v(in7) val=$&half rise=1 targ v(out7) val=$&half rise=1
let delay7 = delay7 * 1e12
echo "delay_code7_ps = $&delay7"

* check the steps
let step = delay1 - delay0
if step le 0
  let monotonic = 0
end
if step lt step_min
  let step_min = step
end
if step gt step_max
  let step_max = step
end
let step = delay2 - delay1
if step le 0
  let monotonic = 0
end
if step lt step_min
  let step_min = step
end
if step gt step_max
  let step_max = step
end
let step = delay3 - delay2
if step le 0
  let monotonic = 0
end
if step lt step_min
  let step_min = step
end
if step gt step_max
  let step_max = step
end
let step = delay4 - delay3
if step le 0
  let monotonic = 0
end
if step lt step_min
  let step_min = step
end
if step gt step_max
  let step_max = step
end
let step = delay5 - delay4
if step le 0
  let monotonic = 0
end
if step lt step_min
  let step_min = step
end
if step gt step_max
  let step_max = step
end
let step = delay6 - delay5
if step le 0
  let monotonic = 0
end
if step lt step_min
  let step_min = step
end
if step gt step_max
  let step_max = step
end
let step = delay7 - delay6
if step le 0
  let monotonic = 0
end
if step lt step_min
  let step_min = step
end
if step gt step_max
  let step_max = step
end
echo "trim_step_min_ps = $&step_min"
echo "trim_step_max_ps = $&step_max"
echo "trim_monotonic = $&monotonic"
.endc
.end
