tilpz bias start-up on a 10 us supply ramp
.include ../spice/tilpz.spice
.param cdet=10p ileak=1n ith=1u qcal=0 qhit=0 thit=3u
.param b0=0 b1=0 b2=0 b3=0
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
.include lib/fixture.sp
idet det 0 0

.control
set num_threads=1

* DC VALUES
* The operating point takes the dc value of vdd, and the transient starts from zero.
op
let input_dc = @m.xdut.xcore.xcsa.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let out_dc = v(out)
print input_dc out_dc > ready_values.txt

* RAMP
* R1's own current is the core current of the bias, at this corner's resistance.
save @r.xdut.xbias.xr1.rbody[i] @m.xdut.xcore.xcsa.xm1.msky130_fd_pr__nfet_01v8_lvt[id] v(out)
tran 20n 100u 0 50n uic
let bias_current = -@r.xdut.xbias.xr1.rbody[i]
let input_current = @m.xdut.xcore.xcsa.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let output = v(out)
set wr_singlescale
set wr_vecnames
wrdata startup.txt bias_current input_current output
let ramp_end = 10u
print ramp_end > startup_values.txt
.endc
.end
