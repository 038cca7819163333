tilpz undershoot after a 20 fC hit from the detector
.include ../spice/tilpz.spice
.param cdet=10p ileak=1n ith=4u qcal=0 qhit=0 thit=3u
.param b0=0 b1=0 b2=1 b3=1
vdd vdd 0 {vdd}
.include lib/channel.sp
.include lib/fixture.sp
.include lib/select.sp

* HIT
idet det 0 pulse(0 2u 2u 1n 1n 9n 1)

.control
set num_threads=1
save v(out) v(tout) i(vsense)
.include lib/calibrate.ctl

* Pole-zero match at the highest threshold current
op
let in_vg1_mv = (v(in) - v(xdut.vg1)) * 1e3
print in_vg1_mv
destroy all

reset
save v(out) i(vsense)
tran 1n 28u 0 10n
set wr_singlescale
set wr_vecnames
wrdata undershoot.txt v(out) i(vsense)
.endc
.end
