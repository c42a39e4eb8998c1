* write_margin
.include ../cells/write_driver.sp
.include ../cells/precharge.sp
.include ../cells/control.sp

.param level=0

* supply
Vdd VDD 0 {vdd}

* two columns of the written row: cell 0 is written 0, cell 1 is written 1
Cbl0 BL0 0 15f $ 16 drains, 40 um of wire, precharge and sense input
Cblb0 BLB0 0 15f
Xpre0 BL0 BLB0 PCHB VDD precharge
Xdrv0 BLB0 WEN 0 0 write_driver
Xdummy0 BL0 0 0 0 write_driver
Cbl1 BL1 0 15f
Cblb1 BLB1 0 15f
Xpre1 BL1 BLB1 PCHB VDD precharge
Xdrv1 BLB1 WEN DATA1 0 write_driver
Xdummy1 BL1 0 0 0 write_driver

* precharge off and data, 50 ps edges through 1 kOhm
Vpchb PCHBS 0 pwl(0 0 0.1n 0 0.15n {vdd})
Rpchb PCHBS PCHB 1k
Vdata DATAS 0 {vdd}
Rdata DATAS DATA1 1k

* access latch, window gate and window driver of control, set at the start and reset by the
* end of the write, so that the FB trail is the design's own
Vset SETS 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0 0.3n 0 0.35n {vdd})
Rset SETS SETB 1k
XRSTGN2 RSTB TEND rstg_2 0 sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XRSTGN3 rstg_2 WD 0 0 sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XRSTGP1 RSTB 0 rstg_1 VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XRSTGP2 rstg_1 TEND VDD VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XRSTGP3 rstg_1 WD VDD VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XACCGN1 ACC SETB accg_1 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XACCGN2 accg_1 ACCB 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XACCGP1 ACC SETB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XACCGP2 ACC ACCB VDD VDD sg13_lv_pmos w=0.5u l=0.18u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XACCRN1 ACCB RSTB accr_1 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XACCRN2 accr_1 ACC 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XACCRP1 ACCB RSTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XACCRP2 ACCB ACC VDD VDD sg13_lv_pmos w=0.3u l=0.18u ad=0.102p as=0.102p pd=1.28u ps=1.28u
Cacc ACC 0 4f $ dummy decode, pulse gates and the latch's power-up load
XWRWGN1 WRWB ACC wrwg_1 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XWRWGN2 wrwg_1 VDD wrwg_2 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XWRWGN3 wrwg_2 VDD 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XWRWGP1 WRWB ACC VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XWRWDN1 WRW WRWB wrwd_1 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XWRWDN2 wrwd_1 TRL 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XWRWDP WRW WRWB VDD VDD sg13_lv_pmos w=2.5u l=0.35u ad=0.85p as=0.85p pd=5.68u ps=5.68u
XWRWDH WRW TRL VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Cwrw WRW 0 27f $ 15 other row drivers, the write lead and wire

* write timer and the pulse drivers of control
Xtimer WRW ACCB WD WRPB TEND TRL VDD 0 write_timer
XWRPDN WRP WRPB 0 0 sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XWRPDP WRP WRPB VDD VDD sg13_lv_pmos w=2.5u l=0.35u ad=0.85p as=0.85p pd=5.68u ps=5.68u
XWENDRN WEN WRPB 0 0 sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XWENDRP WEN WRPB VDD VDD sg13_lv_pmos w=2.5u l=0.35u ad=0.85p as=0.85p pd=5.68u ps=5.68u
Cwrp WRP 0 20f $ 15 other row drivers and wire
Cwen WEN 0 30f $ 14 other write drivers and wire

* the selected row's driver
Vselb SEL_B 0 0
Vrdp RDP 0 0
Xrow SEL_B RDP WRP WRW WLROW RWL FB VDDW VDD 0 wl_driver
Cwlrow WLROW 0 35f $ 16 N3 gates and wire
Crwl RWL 0 22f $ 14 other N4 gates and wire
Cfb FB 0 22f $ 14 other N5 gates and wire
Cvddw VDDW 0 12f $ 14 other P2 sources and wire

* word line of the two cells at the bisected level, on the timing of the row's own WL
Vlevel LEVEL 0 {level}
XWLLN WL xrow.wlb 0 0 sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XWLLP WL xrow.wlb LEVEL LEVEL sg13_lv_pmos w=1.2u l=0.25u ad=0.408p as=0.408p pd=3.08u ps=3.08u
Cwl WL 0 32f $ 14 other N3 gates and wire

* cells under test, each starting from the opposite value
X0 BL0 BLB0 WL RWL FB VDDW VDD 0 0 cell7t
X1 BL1 BLB1 WL RWL FB VDDW VDD 0 0 cell7t
.ic v(x0.q)={vdd} v(x0.qb)=0 v(x0.q2)=0 v(x1.q)=0 v(x1.qb)={vdd} v(x1.q2)={vdd}

* idle levels, so that the operating point of each run converges without gmin stepping
.nodeset v(rstb)={vdd} v(acc)=0 v(accb)={vdd} v(wrwb)={vdd} v(tend)=0 v(trl)={vdd} v(wrw)=0 v(wrpb)={vdd} v(wrp)=0 v(wen)=0
.nodeset v(xtimer.lead_1)={vdd} v(wd)=0
.nodeset v(xtimer.timer_1)={vdd} v(xtimer.timer_2)=0 v(xtimer.timer_3)={vdd} v(xtimer.timer_4)=0
.nodeset v(xtimer.timer_5)={vdd} v(xtimer.tendb)={vdd}
.nodeset v(xtimer.trl_1)=0 v(xtimer.trl_2)={vdd} v(xtimer.trl_3)=0
.nodeset v(xrow.sel)={vdd} v(xrow.wlb)={vdd} v(xrow.rwlb)={vdd} v(xrow.wab)={vdd} v(xrow.wa)=0
.nodeset v(fb)={vdd} v(vddw)={vdd} v(wl)=0 v(wlrow)=0 v(rwl)=0

.save v(x0.q) v(x0.qb) v(x1.q) v(x1.qb) v(fb) v(vdd)

.control
* read the supply and open the log
op
let supply = v(vdd)
set vddv = "$&supply"
let bottom = $vddv - 0.9
set bottom = "$&bottom"
let top = $vddv + 0.37
set top = "$&top"
let fbhigh = 0.9 * $vddv
set fbhigh = "$&fbhigh"
destroy all
echo "data,wl_v,pass,vdd_v" > write_margin_trials.csv

* Every run writes both values at one level, and the level is halved on whether both were
* written, so the bracket closes on the value that sets the margin. The 1.27 V span takes eight
* runs to reach the 5 mV resolution, and the other value's figure is left as a bound.
set lo = $bottom
set hi = $top
set stop = 11n
set more = 1
while $more
  let trial = ($lo + $hi) / 2
  set trial = "$&trial"
  destroy all
  alter vlevel dc = $trial
  tran 100p $stop

  * the first run finds when FB has returned, and the others stop 0.8 ns later
  if $stop = 11n
    meas tran fb_back_s when v(fb)=$fbhigh rise=1
    let stop = fb_back_s + 0.8e-9
    set stop = "$&stop"
  end

  * judge each cell once FB and VDDW have returned
  let last = length(time) - 1
  let pass0 = (v(x0.q)[last] lt 0.2 * $vddv) * (v(x0.qb)[last] gt 0.8 * $vddv)
  let pass1 = (v(x1.q)[last] gt 0.8 * $vddv) * (v(x1.qb)[last] lt 0.2 * $vddv)
  set pass0 = "$&pass0"
  set pass1 = "$&pass1"
  echo "0,$trial,$pass0,$vddv" >> write_margin_trials.csv
  echo "1,$trial,$pass1,$vddv" >> write_margin_trials.csv
  if $pass0
    if $pass1
      set hi = $trial
    else
      set lo = $trial
    end
  else
    set lo = $trial
  end
  let gap = $hi - $lo
  let more = gap gt 0.005
  set more = "$&more"
  destroy all
end

* report the run's processor time
shell python3 $ROOT/scripts/cpu_seconds.py
.endc

.end
