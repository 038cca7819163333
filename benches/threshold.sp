tilpz threshold offset in charge at the common ith
.include ../spice/tilpz.spice
.param cdet=10p ileak=1n ith=1u qcal=0 qhit=0 thit=3u
.param b0=0 b1=0 b2=1 b3=1
vdd vdd 0 {vdd}
.include lib/channel.sp
.include lib/fixture.sp
.include lib/select.sp

* HIT
idet det 0 pulse(0 {0.4u * (1 - pull)} 2u 1n 1n 9n 1)

* REFERENCE RAMP
* A bench current on the comparator's reference walks it from 150 mV above its nominal level
* to 150 mV below at 12 mV/us, with the detector quiet. That is slow against the comparator's
* 20 ns delay. A DC sweep would do the same, but needs gmin stepping at each point near the trip.
.param pull=0
ipull xdut.xp.xdisc.thr 0 pwl(0 {-6u * pull} 1u {-6u * pull} 26u {6u * pull})

.control
set num_threads=1
.include lib/calibrate.ctl

* GAIN
save v(out) i(vsense)
tran 0.5n 3u 0 2n
set wr_singlescale
set wr_vecnames
wrdata gain.txt v(out) i(vsense)
destroy all

* REFERENCE AT THE COMMON ith
reset
save all
op
let margin_common = v(xdut.xp.xdisc.thr) - v(out)
let vdd = v(vdd)
print margin_common vdd > threshold_values.txt
destroy all

* WHERE HITS START
alterparam pull=1
reset
save v(xdut.xp.xdisc.thr) v(out) v(hit)
tran 5n 26u 0 10n
let margin = v(xdut.xp.xdisc.thr) - v(out)
wrdata sweep.txt margin v(hit)
.endc
.end
