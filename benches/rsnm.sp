* rsnm
.include ../cells/cell7t.sp
.include ../cells/precharge.sp

* supply
Vdd VDD 0 {vdd}

* bitlines held by the precharge
Cbl BL 0 15f $ 16 drains, 40 um of wire, precharge and sense input
Cblb BLB 0 15f
Vpchb PCHB 0 0
Xpre BL BLB PCHB VDD precharge

* write of 0, then read bias for the sweeps (dc values)
Vfb FBS 0 dc 0 pwl(0 {vdd} 1.0n {vdd} 1.05n 0 2.30n 0 2.35n {vdd})
Rfb FBS FB 1k
Vwl WLS 0 dc 0 pwl(0 0 1.15n 0 1.2n {vdd} 2.15n {vdd} 2.2n 0)
Rwl WLS WL 1k
Vrwl RWLS 0 dc 0
Rrwl RWLS RWL 1k

* cell under test, first storing 1
X1 BL BLB WL RWL FB VDD 0 cell7t
.ic v(x1.q)={vdd} v(x1.qb)=0 v(x1.q2)=0

* loop breakers, open during the write
Vforceq FORCEQ 0 0
Rforceq FORCEQ x1.q 1e12
Vforceq2 FORCEQ2 0 0
Rforceq2 FORCEQ2 x1.q2 1e12

.save v(x1.q) v(x1.q2) v(vdd)

.control
* read the supply
set wr_vecnames
op
let supply = v(vdd)
set vddv = "$&supply"
destroy all

* write 0 and take Q2 1 ns after FB returns, earlier than any read can follow
tran 5p 3.5n
meas tran q2_high_v find v(x1.q2) at=3.35n
meas tran q_after_write_v find v(x1.q) at=3.35n
if q_after_write_v gt 0.5 * $vddv
  echo "rsnm: the write of 0 did not flip the cell"
end
destroy all

* hold both bitlines, raise WL, RWL and FB
alter @vwl[dc] = $vddv
alter @vrwl[dc] = $vddv
alter @vfb[dc] = $vddv

* sweep Q, read Q2
alter rforceq 1e-3
dc vforceq 0 $vddv 2m
wrdata rsnm_q_to_q2.txt v(x1.q2)
destroy all

* sweep Q2, read Q
alter rforceq 1e12
alter rforceq2 1e-3
dc vforceq2 0 $vddv 2m
wrdata rsnm_q2_to_q.txt v(x1.q)
.endc

.end
