tilpz threshold as the smallest detector charge that fires hit
.include ../spice/tilpz.spice
.param cdet=10p ileak=1n ith=1u qcal=0 qhit=0 thit=3u
.param b0=0 b1=0 b2=1 b3=1
vdd vdd 0 {vdd}
.include lib/channel.sp
.include lib/fixture.sp
.include lib/select.sp

* HIT
* A 10 ns current pulse from the detector at 0.2 us; the search sets its amplitude.
idet det 0 pulse(0 0 0.2u 1n 1n 9n 1)

.control
set num_threads=1
.include lib/calibrate.ctl

* SEARCH
* One run with no charge, then eight halvings of 0 to 4 fC. Only the pulse changes between
* runs, so each operating point after the first starts from the solution before. A run has
* fired when hit rises above half the supply within 0.6 us of the pulse. margin_v is the
* reference less out at the operating point.
let q_low = 0
let q_high = 4e-15
let q_step = 0
let q_trial = 0
let q_amp = 0
let q_hit = 0
echo "charge_fc hit_max_v vdd_v margin_v" > threshold_trials.txt
while q_step < 9
  if q_step > 0
    let q_trial = (q_low + q_high) / 2
  end
  let q_amp = q_trial / 10n
  alter @idet[pulse] = [ 0 $&q_amp 0.2u 1n 1n 9n 1 ]
  save v(hit) v(vdd) v(out) v(xdut.xp.xdisc.thr)
  tran 2n 0.8u 0 5n
  meas tran q_hit max v(hit) from=0.1u to=0.8u
  meas tran q_supply avg v(vdd) from=0.1u to=0.8u
  let q_margin = v(xdut.xp.xdisc.thr)[0] - v(out)[0]
  let q_fc = q_trial * 1e15
  echo "$&q_fc $&q_hit $&q_supply $&q_margin" >> threshold_trials.txt
  if q_step > 0
    if q_hit > q_supply / 2
      let q_high = q_trial
    else
      let q_low = q_trial
    end
  end
  destroy all
  let q_step = q_step + 1
end
.endc
.end
