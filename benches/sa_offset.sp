* sa_offset
.include ../cells/sense_amp.sp

.param vdd=1.2
.param difference=0
.param drop=0.07

* set the supply and the bitlines
VSUPPLY vdd 0 {vdd}
VBL bl 0 {vdd-drop+difference/2000}
VBLB blb 0 {vdd-drop-difference/2000}

* drive SAE through a kit buffer
VCLOCK clock 0 pwl(0 0 1n 0 1.05n {vdd})
XBUFFER sae clock vdd 0 sg13g2_buf_4
CSAE sae 0 2f $ SAE wire of one column

* place the amplifier under test
XDUT bl blb sae q vdd 0 sense_amp
CQ q 0 3f $ Q driver input and latch wire

.control
save v(q) v(vdd) v(sae) v(xdut.outt)
let lower = -128
let upper = 128
let trials = 0
echo "# diff_mv q" > sa_offset_trials.txt

* bracket the flip point, then halve the bracket ten times
let diff_mv = lower
while trials lt 12
  if trials eq 1
    let diff_mv = upper
  end
  if trials gt 1
    let diff_mv = (lower + upper) / 2
  end
  alterparam difference = $&diff_mv
  reset
  tran 2p 2.5n
  let last = length(v(q)) - 1
  let decision = v(q)[last] gt v(vdd)[last] / 2
  echo "$&diff_mv $&decision" >> sa_offset_trials.txt
  echo "trial $&trials at $&diff_mv mV gives Q $&decision"
  if trials gt 1
    if decision
      let upper = diff_mv
    else
      let lower = diff_mv
    end
  end
  let trials = trials + 1
end

* time one decision from a 50 mV split
alterparam difference = 50
reset
tran 2p 2.5n
let half = v(vdd)[0] / 2
meas tran sae_up when v(sae)=$&half rise=1
meas tran outt_down when v(xdut.outt)=$&half fall=1
let decision_ps = (outt_down - sae_up) * 1e12
print decision_ps

* report the run's processor time
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
