* rsnm
.include ../cells/precharge.sp

* supply
Vdd VDD 0 {vdd}

* bitlines held by the precharge
Cbl BL 0 15f $ 16 drains, 40 um of wire, precharge and sense input
Cblb BLB 0 15f
Vpchb PCHB 0 0
Xpre BL BLB PCHB VDD precharge

* row driver: a 4 ns write of 0 with its own VDDW assist, then read bias for the sweeps (dc values)
Vselb SEL_B 0 0
Vwrw WRWS 0 dc 0 pwl(0 0 0.2n 0 0.25n {vdd} 5.5n {vdd} 5.55n 0)
Rwrw WRWS WRW 1k
Vwrp WRPS 0 dc 0 pwl(0 0 0.5n 0 0.55n {vdd} 4.5n {vdd} 4.55n 0)
Rwrp WRPS WRP 1k
Vrdp RDPS 0 dc 0
Rrdp RDPS RDP 1k
Xrow SEL_B RDP WRP WRW WL RWL FB VDDW VDD 0 wl_driver
Cwl WL 0 32f $ 15 other N3 gates and wire
Crwl RWL 0 22f $ 15 other N4 gates and wire
Cfb FB 0 22f $ 15 other N5 gates and wire
Cvddw VDDW 0 12f $ 15 other P2 sources and wire

* cell under test, first storing 1, its sources on VSS as in an access
X1 BL BLB WL RWL FB VDDW VDD 0 0 cell7t
.ic v(x1.q)={vdd} v(x1.qb)=0 v(x1.q2)=0

* loop breakers, open during the write
Vforceq FORCEQ 0 0
Rforceq FORCEQ x1.q 1e12
Vforceq2 FORCEQ2 0 0
Rforceq2 FORCEQ2 x1.q2 1e12

.save v(x1.q) v(x1.q2) v(vdd) v(fb) v(rwl) v(wl) v(vddw)

.control
* read the supply
set wr_vecnames
op
let supply = v(vdd)
set vddv = "$&supply"
destroy all

* write 0 and take Q2 1 ns after FB returns, earlier than any read can follow
tran 20p 8n
let fbhigh = 0.9 * $vddv
meas tran fb_back_s when v(fb)=$&fbhigh rise=1
let q2_at = fb_back_s + 1e-9
meas tran q2_high_v find v(x1.q2) at=$&q2_at
meas tran q_after_write_v find v(x1.q) at=$&q2_at
if q_after_write_v gt 0.5 * $vddv
  echo "rsnm: the write of 0 did not flip the cell"
end
destroy all

* select the row for a read, with precharge holding both bitlines
alter @vrdp[dc] = $vddv
op
print v(wl) v(rwl) v(fb) v(vddw)
destroy all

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

* report the run's processor time
shell python3 $ROOT/scripts/cpu_seconds.py
.endc

.end
