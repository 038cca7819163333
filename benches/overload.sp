tilpz recovery from a 200 fC hit after a 20 fC reference hit
.include ../spice/tilpz.spice
.param cdet=10p ileak=1n ith=1u qcal=0 qhit=0 thit=3u
.param b0=0 b1=0 b2=1 b3=1
vdd vdd 0 {vdd}
.include lib/channel.sp
.include lib/fixture.sp
.include lib/select.sp

* HITS
* 20 fC at 2 us, then 200 fC at 30 us, each a 10 ns pulse from the detector.
idet det 0 pwl(0 0 2u 0 2.001u 2u 2.01u 2u 2.011u 0
+ 30u 0 30.001u 20u 30.01u 20u 30.011u 0)

.control
set num_threads=1
save v(out) v(tout) i(vsense)
.include lib/calibrate.ctl

save v(out) i(vsense)
tran 1n 60u 0 5n
set wr_singlescale
set wr_vecnames
wrdata overload.txt v(out) i(vsense)
.endc
.end
