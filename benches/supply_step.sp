tilpz supply steps of 20 mV with the channel idle at a 1 fC threshold
.include ../spice/tilpz.spice
.param cdet=10p ileak=1n ith=1u qcal=0 qhit=0 thit=3u
.param b0=0 b1=0 b2=1 b3=1
.param dvdd=0
* Up by 20 mV at 10 us and back at 50 us, each over 10 ns; dvdd is zero until the last run,
* so that calibration and the threshold see a quiet supply.
vdd vdd 0 pwl(0 {vdd} 10u {vdd} 10.01u {vdd + dvdd} 50u {vdd + dvdd} 50.01u {vdd})
.include lib/channel.sp
.include lib/fixture.sp
.include lib/select.sp

* HIT
* A 4 fC hit at 2 us gives the gain at this corner.
idet det 0 pulse(0 0.4u 2u 1n 1n 9n 1)

.control
set num_threads=1
save v(out) v(hit) i(vsense) v(xdut.xp.xdisc.thr) v(xdut.vref)
.include lib/calibrate.ctl

* THRESHOLD AT 1 fC
* Set as in the channel bench: Rth from the operating point, the gain from the 4 fC hit.
let rth_kohm = 0
let ith_amp = 0
op
let rth_kohm = (v(xdut.xp.xdisc.thr) - v(xdut.vref)) / 1u / 1k
destroy all
reset
tran 0.5n 3u 0 2n
meas tran gain_base avg v(out) from=1.7u to=1.98u
meas tran gain_top max v(out) from=2u to=3u
let ith_amp = (gain_top - gain_base) / 4 / (rth_kohm * 1k)
destroy all
alterparam ith = $&ith_amp
reset
let ith_ua = ith_amp * 1e6
print rth_kohm ith_ua

* STEPS
alterparam dvdd = 20m
reset
save v(out) v(hit) v(vdd) i(vsense)
tran 1n 90u 0 5n
set wr_singlescale
set wr_vecnames
wrdata supply_step.txt v(out) v(hit) v(vdd) i(vsense)
.endc
.end
