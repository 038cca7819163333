tilpz peaking time of a 4 fC hit after calibration
.include ../spice/tilpz.spice
.param cdet=10p ileak=1n ith=1u qcal=0 qhit=0 thit=3u
.param b0=0 b1=0 b2=1 b3=1
vdd vdd 0 {vdd}
.include lib/channel.sp
.include lib/fixture.sp
.include lib/select.sp

* HIT
idet det 0 pulse(0 0.4u 2u 1n 1n 9n 1)

.control
set num_threads=1
save v(out) v(tout) i(vsense)
set wr_singlescale
set wr_vecnames

* CALIBRATED THROUGH THE TEST BUFFER
.include lib/calibrate.ctl
tran 0.2n 3u 0 1n
wrdata peaking.txt v(out) i(vsense)
destroy all

* CALIBRATED ON OUT
set cal_on_out
.include lib/calibrate.ctl
tran 0.2n 3u 0 1n
wrdata peaking_out.txt v(out) i(vsense)
.endc
.end
