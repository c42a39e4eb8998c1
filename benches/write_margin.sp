* write_margin
.include ../cells/cell7t.sp
.include ../cells/write_driver.sp
.include ../cells/precharge.sp

.param level=0 data=0

* supply
Vdd VDD 0 {vdd}

* bitlines with precharge and write driver
Cbl BL 0 15f $ 16 drains, 40 um of wire, precharge and sense input
Cblb BLB 0 15f
Xpre BL BLB PCHB VDD precharge
Xdrv BLB WEN DATA 0 write_driver
Xdummy BL 0 0 0 write_driver

* controls, 50 ps edges through 1 kOhm
Vpchb PCHBS 0 pwl(0 0 0.9n 0 0.95n {vdd})
Rpchb PCHBS PCHB 1k
Vwen WENS 0 pwl(0 0 1.0n 0 1.05n {vdd} 2.30n {vdd} 2.35n 0)
Rwen WENS WEN 1k
Vdata DATAS 0 {data*vdd}
Rdata DATAS DATA 1k
Vfb FBS 0 pwl(0 {vdd} 1.0n {vdd} 1.05n 0 2.30n 0 2.35n {vdd})
Rfb FBS FB 1k
Vwl WLS 0 pwl(0 0 1.15n 0 1.2n {level} 2.15n {level} 2.2n 0)
Rwl WLS WL 1k
Vrwl RWL 0 0

* cell under test, starting from the opposite value
X1 BL BLB WL RWL FB VDD 0 cell7t
.ic v(x1.q)={(1-data)*vdd} v(x1.qb)={data*vdd} v(x1.q2)={data*vdd}

.save v(x1.q) v(x1.qb) v(vdd)

.control
* read the supply
op
let supply = v(vdd)
set vddv = "$&supply"
destroy all
echo "data,wl_v,pass,vdd_v" > write_margin_trials.csv

* bisect the wordline level for each data value, from 0 to 1.8 x VDD in 10 steps
foreach datav 0 1
  alterparam data = $datav
  set lo = 0
  let hi = 1.8 * $vddv
  set hi = "$&hi"
  let index = 0
  set index = 0
  while index lt 12
    if index = 0
      let trial = $hi
    else
      if index = 1
        let trial = $lo
      else
        let trial = ($lo + $hi) / 2
      end
    end
    set trial = "$&trial"
    alterparam level = $trial
    reset
    tran 5p 8n

    * judge the cell well after FB has returned
    let last = length(time) - 1
    let qwant = $datav * $vddv
    let qerror = abs(v(x1.q)[last] - qwant)
    let qberror = abs(v(x1.qb)[last] - ($vddv - qwant))
    let pass = (qerror lt 0.2 * $vddv) * (qberror lt 0.2 * $vddv)
    echo "$datav,$trial,$&pass,$vddv" >> write_margin_trials.csv
    if index gt 1
      if pass
        set hi = $trial
      else
        set lo = $trial
      end
    end
    let index = $index + 1
    set index = "$&index"
    destroy all
  end
end
.endc

.end
