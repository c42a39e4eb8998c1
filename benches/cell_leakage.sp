* cell_leakage

* One cell a state and a VSSA bias. Each cell has its own sources, so its draw is the sum
* of the currents from its high nodes. VSSA is at 0 during the write of 0 and reaches its
* bias by 20 ns.

* storing 1, VSSA at 0.0 V
Vssa1_0p0 VSSA1_0p0 0 0.0
Vdd1_0p0 VDD1_0p0 0 {vdd}
Vbl1_0p0 BL1_0p0 0 {vdd}
Vblb1_0p0 BLB1_0p0 0 {vdd}
Vfb1_0p0 FB1_0p0 0 {vdd}
X1_0p0 BL1_0p0 BLB1_0p0 0 0 FB1_0p0 VDD1_0p0 VDD1_0p0 VSSA1_0p0 0 cell7t
.ic v(x1_0p0.q)={vdd} v(x1_0p0.qb)=0.0 v(x1_0p0.q2)=0.0

* storing 0 after a write, VSSA at 0.0 V
Vssa0_0p0 VSSA0_0p0 0 pwl(0 0 10n 0 20n 0.0)
Vdd0_0p0 VDD0_0p0 0 {vdd}
Vbl0_0p0 BL0_0p0 0 {vdd}
Vblb0_0p0 BLB0_0p0 0 {vdd}
Vfb0_0p0 FBS0_0p0 0 pwl(0 {vdd} 1.0n {vdd} 1.05n 0 5.30n 0 5.35n {vdd})
Rfb0_0p0 FBS0_0p0 FB0_0p0 1k
Vwl0_0p0 WLS0_0p0 0 pwl(0 0 1.15n 0 1.2n {vdd} 5.15n {vdd} 5.2n 0)
Rwl0_0p0 WLS0_0p0 WL0_0p0 1k
X0_0p0 BL0_0p0 BLB0_0p0 WL0_0p0 0 FB0_0p0 VDD0_0p0 VDD0_0p0 VSSA0_0p0 0 cell7t
.ic v(x0_0p0.q)={vdd} v(x0_0p0.qb)=0 v(x0_0p0.q2)=0

* storing 1, VSSA at 0.3 V
Vssa1_0p3 VSSA1_0p3 0 0.3
Vdd1_0p3 VDD1_0p3 0 {vdd}
Vbl1_0p3 BL1_0p3 0 {vdd}
Vblb1_0p3 BLB1_0p3 0 {vdd}
Vfb1_0p3 FB1_0p3 0 {vdd}
X1_0p3 BL1_0p3 BLB1_0p3 0 0 FB1_0p3 VDD1_0p3 VDD1_0p3 VSSA1_0p3 0 cell7t
.ic v(x1_0p3.q)={vdd} v(x1_0p3.qb)=0.3 v(x1_0p3.q2)=0.3

* storing 0 after a write, VSSA at 0.3 V
Vssa0_0p3 VSSA0_0p3 0 pwl(0 0 10n 0 20n 0.3)
Vdd0_0p3 VDD0_0p3 0 {vdd}
Vbl0_0p3 BL0_0p3 0 {vdd}
Vblb0_0p3 BLB0_0p3 0 {vdd}
Vfb0_0p3 FBS0_0p3 0 pwl(0 {vdd} 1.0n {vdd} 1.05n 0 5.30n 0 5.35n {vdd})
Rfb0_0p3 FBS0_0p3 FB0_0p3 1k
Vwl0_0p3 WLS0_0p3 0 pwl(0 0 1.15n 0 1.2n {vdd} 5.15n {vdd} 5.2n 0)
Rwl0_0p3 WLS0_0p3 WL0_0p3 1k
X0_0p3 BL0_0p3 BLB0_0p3 WL0_0p3 0 FB0_0p3 VDD0_0p3 VDD0_0p3 VSSA0_0p3 0 cell7t
.ic v(x0_0p3.q)={vdd} v(x0_0p3.qb)=0 v(x0_0p3.q2)=0

* storing 1, VSSA at 0.4 V
Vssa1_0p4 VSSA1_0p4 0 0.4
Vdd1_0p4 VDD1_0p4 0 {vdd}
Vbl1_0p4 BL1_0p4 0 {vdd}
Vblb1_0p4 BLB1_0p4 0 {vdd}
Vfb1_0p4 FB1_0p4 0 {vdd}
X1_0p4 BL1_0p4 BLB1_0p4 0 0 FB1_0p4 VDD1_0p4 VDD1_0p4 VSSA1_0p4 0 cell7t
.ic v(x1_0p4.q)={vdd} v(x1_0p4.qb)=0.4 v(x1_0p4.q2)=0.4

* storing 0 after a write, VSSA at 0.4 V
Vssa0_0p4 VSSA0_0p4 0 pwl(0 0 10n 0 20n 0.4)
Vdd0_0p4 VDD0_0p4 0 {vdd}
Vbl0_0p4 BL0_0p4 0 {vdd}
Vblb0_0p4 BLB0_0p4 0 {vdd}
Vfb0_0p4 FBS0_0p4 0 pwl(0 {vdd} 1.0n {vdd} 1.05n 0 5.30n 0 5.35n {vdd})
Rfb0_0p4 FBS0_0p4 FB0_0p4 1k
Vwl0_0p4 WLS0_0p4 0 pwl(0 0 1.15n 0 1.2n {vdd} 5.15n {vdd} 5.2n 0)
Rwl0_0p4 WLS0_0p4 WL0_0p4 1k
X0_0p4 BL0_0p4 BLB0_0p4 WL0_0p4 0 FB0_0p4 VDD0_0p4 VDD0_0p4 VSSA0_0p4 0 cell7t
.ic v(x0_0p4.q)={vdd} v(x0_0p4.qb)=0 v(x0_0p4.q2)=0

* storing 1, VSSA at 0.5 V
Vssa1_0p5 VSSA1_0p5 0 0.5
Vdd1_0p5 VDD1_0p5 0 {vdd}
Vbl1_0p5 BL1_0p5 0 {vdd}
Vblb1_0p5 BLB1_0p5 0 {vdd}
Vfb1_0p5 FB1_0p5 0 {vdd}
X1_0p5 BL1_0p5 BLB1_0p5 0 0 FB1_0p5 VDD1_0p5 VDD1_0p5 VSSA1_0p5 0 cell7t
.ic v(x1_0p5.q)={vdd} v(x1_0p5.qb)=0.5 v(x1_0p5.q2)=0.5

* storing 0 after a write, VSSA at 0.5 V
Vssa0_0p5 VSSA0_0p5 0 pwl(0 0 10n 0 20n 0.5)
Vdd0_0p5 VDD0_0p5 0 {vdd}
Vbl0_0p5 BL0_0p5 0 {vdd}
Vblb0_0p5 BLB0_0p5 0 {vdd}
Vfb0_0p5 FBS0_0p5 0 pwl(0 {vdd} 1.0n {vdd} 1.05n 0 5.30n 0 5.35n {vdd})
Rfb0_0p5 FBS0_0p5 FB0_0p5 1k
Vwl0_0p5 WLS0_0p5 0 pwl(0 0 1.15n 0 1.2n {vdd} 5.15n {vdd} 5.2n 0)
Rwl0_0p5 WLS0_0p5 WL0_0p5 1k
X0_0p5 BL0_0p5 BLB0_0p5 WL0_0p5 0 FB0_0p5 VDD0_0p5 VDD0_0p5 VSSA0_0p5 0 cell7t
.ic v(x0_0p5.q)={vdd} v(x0_0p5.qb)=0 v(x0_0p5.q2)=0

.save i(vdd1_0p0) i(vbl1_0p0) i(vblb1_0p0) i(vfb1_0p0) v(x1_0p0.q) i(vdd0_0p0) i(vbl0_0p0) i(vblb0_0p0) i(vfb0_0p0) v(x0_0p0.q) i(vdd1_0p3) i(vbl1_0p3) i(vblb1_0p3) i(vfb1_0p3) v(x1_0p3.q) i(vdd0_0p3) i(vbl0_0p3) i(vblb0_0p3) i(vfb0_0p3) v(x0_0p3.q)
.save i(vdd1_0p4) i(vbl1_0p4) i(vblb1_0p4) i(vfb1_0p4) v(x1_0p4.q) i(vdd0_0p4) i(vbl0_0p4) i(vblb0_0p4) i(vfb0_0p4) v(x0_0p4.q) i(vdd1_0p5) i(vbl1_0p5) i(vblb1_0p5) i(vfb1_0p5) v(x1_0p5.q) i(vdd0_0p5) i(vbl0_0p5) i(vblb0_0p5) i(vfb0_0p5) v(x0_0p5.q) v(vdd1_0p0)

.control
* long standby after the write
tran 10n 10m 0 20u
let vddv = v(vdd1_0p0)[0]
let settled = 1

* stored 1, VSSA at 0.0 V
let draw = -(i(vdd1_0p0) + i(vbl1_0p0) + i(vblb1_0p0) + i(vfb1_0p0))
meas tran end_a find draw at=10m
meas tran decade_a find draw at=1m
meas tran q_v find v(x1_0p0.q) at=10m
let leak1_0p0_na = end_a * 1e9
echo "leak1_0p0_na = $&leak1_0p0_na"
let drift = abs(end_a - decade_a) / end_a
let held = q_v gt 0.5 * vddv
let settled = settled * (drift lt 0.02) * held

* stored 0, VSSA at 0.0 V
let draw = -(i(vdd0_0p0) + i(vbl0_0p0) + i(vblb0_0p0) + i(vfb0_0p0))
meas tran end_a find draw at=10m
meas tran decade_a find draw at=1m
meas tran q_v find v(x0_0p0.q) at=10m
let leak0_0p0_na = end_a * 1e9
echo "leak0_0p0_na = $&leak0_0p0_na"
let drift = abs(end_a - decade_a) / end_a
let held = q_v lt 0.5 * vddv
let settled = settled * (drift lt 0.02) * held

* stored 1, VSSA at 0.3 V
let draw = -(i(vdd1_0p3) + i(vbl1_0p3) + i(vblb1_0p3) + i(vfb1_0p3))
meas tran end_a find draw at=10m
meas tran decade_a find draw at=1m
meas tran q_v find v(x1_0p3.q) at=10m
let leak1_0p3_na = end_a * 1e9
echo "leak1_0p3_na = $&leak1_0p3_na"
let drift = abs(end_a - decade_a) / end_a
let held = q_v gt 0.5 * vddv
let settled = settled * (drift lt 0.02) * held

* stored 0, VSSA at 0.3 V
let draw = -(i(vdd0_0p3) + i(vbl0_0p3) + i(vblb0_0p3) + i(vfb0_0p3))
meas tran end_a find draw at=10m
meas tran decade_a find draw at=1m
meas tran q_v find v(x0_0p3.q) at=10m
let leak0_0p3_na = end_a * 1e9
echo "leak0_0p3_na = $&leak0_0p3_na"
let drift = abs(end_a - decade_a) / end_a
let held = q_v lt 0.5 * vddv
let settled = settled * (drift lt 0.02) * held

* stored 1, VSSA at 0.4 V
let draw = -(i(vdd1_0p4) + i(vbl1_0p4) + i(vblb1_0p4) + i(vfb1_0p4))
meas tran end_a find draw at=10m
meas tran decade_a find draw at=1m
meas tran q_v find v(x1_0p4.q) at=10m
let leak1_0p4_na = end_a * 1e9
echo "leak1_0p4_na = $&leak1_0p4_na"
let drift = abs(end_a - decade_a) / end_a
let held = q_v gt 0.5 * vddv
let settled = settled * (drift lt 0.02) * held

* stored 0, VSSA at 0.4 V
let draw = -(i(vdd0_0p4) + i(vbl0_0p4) + i(vblb0_0p4) + i(vfb0_0p4))
meas tran end_a find draw at=10m
meas tran decade_a find draw at=1m
meas tran q_v find v(x0_0p4.q) at=10m
let leak0_0p4_na = end_a * 1e9
echo "leak0_0p4_na = $&leak0_0p4_na"
let drift = abs(end_a - decade_a) / end_a
let held = q_v lt 0.5 * vddv
let settled = settled * (drift lt 0.02) * held

* stored 1, VSSA at 0.5 V
let draw = -(i(vdd1_0p5) + i(vbl1_0p5) + i(vblb1_0p5) + i(vfb1_0p5))
meas tran end_a find draw at=10m
meas tran decade_a find draw at=1m
meas tran q_v find v(x1_0p5.q) at=10m
let leak1_0p5_na = end_a * 1e9
echo "leak1_0p5_na = $&leak1_0p5_na"
let drift = abs(end_a - decade_a) / end_a
let held = q_v gt 0.5 * vddv
let settled = settled * (drift lt 0.02) * held

* stored 0, VSSA at 0.5 V
let draw = -(i(vdd0_0p5) + i(vbl0_0p5) + i(vblb0_0p5) + i(vfb0_0p5))
meas tran end_a find draw at=10m
meas tran decade_a find draw at=1m
meas tran q_v find v(x0_0p5.q) at=10m
let leak0_0p5_na = end_a * 1e9
echo "leak0_0p5_na = $&leak0_0p5_na"
let drift = abs(end_a - decade_a) / end_a
let held = q_v lt 0.5 * vddv
let settled = settled * (drift lt 0.02) * held

* the worse state at each bias
let leak_0p0_na = leak1_0p0_na * (leak1_0p0_na ge leak0_0p0_na) + leak0_0p0_na * (leak1_0p0_na lt leak0_0p0_na)
echo "leak_0p0_na = $&leak_0p0_na"
let leak_0p3_na = leak1_0p3_na * (leak1_0p3_na ge leak0_0p3_na) + leak0_0p3_na * (leak1_0p3_na lt leak0_0p3_na)
echo "leak_0p3_na = $&leak_0p3_na"
let leak_0p4_na = leak1_0p4_na * (leak1_0p4_na ge leak0_0p4_na) + leak0_0p4_na * (leak1_0p4_na lt leak0_0p4_na)
echo "leak_0p4_na = $&leak_0p4_na"
let leak_0p5_na = leak1_0p5_na * (leak1_0p5_na ge leak0_0p5_na) + leak0_0p5_na * (leak1_0p5_na lt leak0_0p5_na)
echo "leak_0p5_na = $&leak_0p5_na"
echo "settled = $&settled"

* report the run's processor time
shell python3 $ROOT/scripts/cpu_seconds.py
.endc

.end
