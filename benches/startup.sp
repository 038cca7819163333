tilpz bias start-up on a 10 us supply ramp
.include ../spice/tilpz.spice
.param cdet=10p ileak=1n ith=1u qcal=0 qhit=0 thit=3u
.param b0=0 b1=0 b2=0 b3=0
vdd vdd 0 pwl(0 0 10u {vdd})
.include lib/fixture.sp
idet det 0 0

.control
set num_threads=1
save v(xdut.xbias.rtop)
tran 20n 100u 0 50n uic
* The core current of the bias is the voltage on its 5.1 kOhm resistor, whose far end is vss.
let vres = v(xdut.xbias.rtop)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vres
let ramp_end = 10u
let rbias = 5.1k
print ramp_end rbias > startup_values.txt
.endc
.end
