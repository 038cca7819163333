tilpz threshold as the smallest detector charge that fires hit
.include ../spice/tilpz.spice
.param cdet=10p ileak=1n ith=1u qcal=0 qhit=0 thit=3u
.param b0=0 b1=0 b2=1 b3=1
vdd vdd 0 {vdd}
.include lib/channel.sp
.include lib/fixture.sp
.include lib/select.sp

* HIT
* A 10 ns current pulse from the detector; the search sets its time and amplitude.
idet det 0 pulse(0 0 0.2u 1n 1n 9n 1)

.control
set num_threads=1
.include lib/calibrate.ctl

* SEARCH
* One window of 0.8 us with no charge, then eight halvings of 0 to 4 fC, each in a window of
* its own with the pulse 0.2 us in. All windows run in one transient that stops at each
* window's end, so the channel keeps its state and needs one operating point. A window has
* fired when hit rises above half the supply. margin_v is the reference less out at the
* operating point.
let q_low = 0
let q_high = 4e-15
let q_step = 0
let q_trial = 0
let q_amp = 0
let q_start = 0
let q_end = 0.8u
let q_delay = 0
let q_hit = 0
let q_supply = 0
echo "charge_fc hit_max_v vdd_v margin_v" > threshold_trials.txt
save v(hit) v(vdd) v(out) v(xdut.xp.xdisc.thr)
stop when time > 0.8u
tran 2n 7.2u 0 5n
let q_margin = v(xdut.xp.xdisc.thr)[0] - v(out)[0]
while q_step < 9
  let q_start = 0.8u * q_step
  let q_end = q_start + 0.8u
  if q_step > 0
    let q_trial = (q_low + q_high) / 2
    let q_amp = q_trial / 10n
    let q_delay = q_start + 0.2u
    alter @idet[pulse] = [ 0 $&q_amp $&q_delay 1n 1n 9n 1 ]
    delete all
    stop when time > $&q_end
    resume
  end
  meas tran q_hit max v(hit) from=$&q_start to=$&q_end
  meas tran q_supply avg v(vdd) from=$&q_start to=$&q_end
  let q_fc = q_trial * 1e15
  echo "$&q_fc $&q_hit $&q_supply $&q_margin" >> threshold_trials.txt
  if q_step > 0
    if q_hit > q_supply / 2
      let q_high = q_trial
    else
      let q_low = q_trial
    end
  end
  let q_step = q_step + 1
end
.endc
.end
