tilpz charge collection with and without the detector
.include ../spice/tilpz.spice
.param cdet=10p ileak=1n ith=1u qcal=0 qhit=20f thit=3u
.param b0=0 b1=0 b2=1 b3=1
vdd vdd 0 {vdd}
.include lib/channel.sp
.include lib/fixture.sp
.include lib/select.sp

* HIT
* The detector stays silent; the charge comes through the injector at 3 us.
idet det 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(tout) v(tp_hi)
.include lib/calibrate.ctl

tran 0.5n 5u 0 2n
wrdata with_detector.txt v(out) v(tp_hi)
destroy all

alterparam cdet=0
alterparam ileak=0
reset
tran 0.5n 5u 0 2n
wrdata without_detector.txt v(out) v(tp_hi)
.endc
.end
