tilpz threshold set once at 27 C, hits at -20 C and 70 C
.include ../spice/tilpz.spice
.param cdet=10p ileak=1n ith=1u qcal=0 qhit=0 thit=3u
.param b0=0 b1=0 b2=1 b3=1
vdd vdd 0 {vdd}
.include lib/channel.sp
.include lib/fixture.sp
.include lib/select.sp

* HITS
idet det 0 pwl(0 0 2u 0 2.001u 0.4u 2.01u 0.4u 2.011u 0
+ 5u 0 5.001u 0.2u 5.01u 0.2u 5.011u 0
+ 8u 0 8.001u 2u 8.01u 2u 8.011u 0)

.control
set num_threads=1
save v(out) v(tout) v(hit) i(vsense) v(xdut.xp.xdisc.thr) v(xdut.vref)
.include lib/calibrate.ctl

* THRESHOLD AT 1 fC, SET AT 27 C
* 'option temp' holds until the next reset, which returns to the corner's temperature.
let rth_kohm = 0
let ith_amp = 0
option temp=27
op
let rth_kohm = (v(xdut.xp.xdisc.thr) - v(xdut.vref)) / 1u / 1k
destroy all
reset
option temp=27
tran 0.5n 3u 0 2n
meas tran gain_base avg v(out) from=1.7u to=1.98u
meas tran gain_top max v(out) from=2u to=3u
let ith_amp = (gain_top - gain_base) / 4 / (rth_kohm * 1k)
destroy all
alterparam ith = $&ith_amp
reset
let ith_ua = ith_amp * 1e6
print rth_kohm ith_ua

* SAME ith, COLD AND HOT
set wr_singlescale
set wr_vecnames
option temp=-20
tran 0.5n 11u 0 2n
wrdata channel_cold.txt v(out) v(hit) i(vsense)
destroy all
reset
option temp=70
tran 0.5n 11u 0 2n
wrdata channel_hot.txt v(out) v(hit) i(vsense)
.endc
.end
