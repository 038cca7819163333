tilpz supply power at rest
.include ../spice/tilpz.spice
.param cdet=10p ileak=1n ith=1u qcal=0 qhit=0 thit=3u
.param b0=0 b1=0 b2=1 b3=1
vdd vdd 0 {vdd}
.include lib/channel.sp
.include lib/fixture.sp
.include lib/select.sp
idet det 0 0

.control
set num_threads=1
save i(vdd) v(vdd)
tran 5n 6u 0 20n
set wr_singlescale
set wr_vecnames
wrdata power.txt i(vdd) v(vdd)
.endc
.end
