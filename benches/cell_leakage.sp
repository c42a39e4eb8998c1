* cell_leakage
.include ../cells/cell7t.sp

* cell storing 1, from rest
Vdd1 VDD1 0 {vdd}
Vbl1 BL1 0 {vdd}
Vblb1 BLB1 0 {vdd}
Vfb1 FB1 0 {vdd}
X1 BL1 BLB1 0 0 FB1 VDD1 0 cell7t
.ic v(x1.q)={vdd} v(x1.qb)=0 v(x1.q2)=0

* cell storing 0, written at the start so that Q2 begins where a write leaves it
Vdd0 VDD0 0 {vdd}
Vbl0 BL0 0 {vdd}
Vblb0 BLB0 0 {vdd}
Vfb0 FBS0 0 pwl(0 {vdd} 1.0n {vdd} 1.05n 0 2.30n 0 2.35n {vdd})
Rfb0 FBS0 FB0 1k
Vwl0 WLS0 0 pwl(0 0 1.15n 0 1.2n {vdd} 2.15n {vdd} 2.2n 0)
Rwl0 WLS0 WL0 1k
X0 BL0 BLB0 WL0 0 FB0 VDD0 0 cell7t
.ic v(x0.q)={vdd} v(x0.qb)=0 v(x0.q2)=0

.save i(vdd1) i(vbl1) i(vblb1) i(vfb1) i(vdd0) i(vbl0) i(vblb0) i(vfb0) v(x1.q) v(x0.q) v(vdd1)

.control
* long standby after the write
tran 10n 10m 0 20u

* add up every current drawn from a high node
let draw1 = -(i(vdd1) + i(vbl1) + i(vblb1) + i(vfb1))
let draw0 = -(i(vdd0) + i(vbl0) + i(vblb0) + i(vfb0))
meas tran leak1_end find draw1 at=10m
meas tran leak1_decade find draw1 at=1m
meas tran leak0_end find draw0 at=10m
meas tran leak0_decade find draw0 at=1m
meas tran q1_v find v(x1.q) at=10m
meas tran q0_v find v(x0.q) at=10m

* report in nA and check the last decade
let leak1_na = leak1_end * 1e9
let leak0_na = leak0_end * 1e9
let leak_na = leak1_na * (leak1_na ge leak0_na) + leak0_na * (leak1_na lt leak0_na)
let drift1_pct = 100 * abs(leak1_end - leak1_decade) / leak1_end
let drift0_pct = 100 * abs(leak0_end - leak0_decade) / leak0_end
let states = (q1_v gt 0.5 * v(vdd1)[0]) * (q0_v lt 0.5 * v(vdd1)[0])
let settled = (drift1_pct lt 2) * (drift0_pct lt 2) * states
echo "leak1_na = $&leak1_na"
echo "leak0_na = $&leak0_na"
echo "leak_na = $&leak_na"
echo "drift1_pct = $&drift1_pct"
echo "drift0_pct = $&drift0_pct"
echo "settled = $&settled"
.endc

.end
