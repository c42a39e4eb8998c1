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
* SAE rises at 0.1 ns, because the bitlines stand at their levels from the operating point on.
VCLOCK clock 0 pwl(0 0 0.1n 0 0.15n {vdd})
XBUFFER sae clock vdd 0 sg13g2_buf_4
CSAE sae 0 2f $ SAE wire of one column

* place the amplifier under test
XDUT bl blb sae q vdd 0 sense_amp
CQ q 0 3f $ Q driver input and latch wire

.control
save v(q) v(vdd) v(sae) v(xdut.outt)
let lower = 0
let upper = 0
let low_found = 0
let high_found = 0
let span = 8
let diff_mv = 0
let more = 1
let trials = 0
echo "# diff_mv q" > sa_offset_trials.txt

* find the side of the flip point at 0 mV, step out from 8 mV, then halve to 0.25 mV
* The bracket always lies on the 0.25 mV grid of a halving from 128 mV, so the result does
* not depend on where the search starts. The step is held at 2 ps, because a 5 ps step moved
* the flip point of some samples by one grid step.
while more
  alterparam difference = $&diff_mv
  reset
  tran 2p 1.6n 0 2p
  let last = length(v(q)) - 1
  let decision = v(q)[last] gt v(vdd)[last] / 2
  echo "$&diff_mv $&decision" >> sa_offset_trials.txt
  echo "trial $&trials at $&diff_mv mV gives Q $&decision"
  if decision
    let upper = diff_mv
    let high_found = 1
  else
    let lower = diff_mv
    let low_found = 1
  end
  let trials = trials + 1
  if low_found * high_found
    let diff_mv = (lower + upper) / 2
    let more = (upper - lower) gt 0.25
  else
    let diff_mv = span * (low_found - high_found)
    let more = span le 128
    let span = 2 * span
  end
end

* time one decision from a 50 mV split
alterparam difference = 50
reset
tran 2p 1.6n 0 2p
let half = v(vdd)[0] / 2
meas tran sae_up when v(sae)=$&half rise=1
meas tran outt_down when v(xdut.outt)=$&half fall=1
let decision_ps = (outt_down - sae_up) * 1e12
print decision_ps

* report the run's processor time
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
