tilpz bias start-up and channel ready after a 10 us supply ramp
.include ../spice/tilpz.spice
.param cdet=10p ileak=1n ith=1u qcal=0 qhit=0 thit=3u
.param b0=0 b1=0 b2=0 b3=0
vdd vdd 0 {vdd}

* CHANNEL
* As in the other benches, but with the core and the blocks around it placed here, so that the
* core's supply current, which is the CSA's load and input current, has its own meter.
xcore in csa_out vg1 vref ib_ref vgr vdr vbp vcasp vcasn vdd_core 0 core
vcore vdd vdd_core 0
xp vdd 0 in tp_hi tp_lo sel en ith c3 c2 c1 c0 hit out tout ten vg1 vref ib_ref vgr vdr vbp vcasp vcasn periphery
.nodeset v(xcore.vgf)=0.25
.include lib/fixture.sp
.include lib/select.sp
idet det 0 0

.control
set num_threads=1

* DC VALUES
op
let input_dc = i(vcore)
let out_dc = v(out)
let vgr_dc = v(vgr)
print input_dc out_dc vgr_dc > ready_values.txt

* RAMP
* vdd becomes the ramp only after the operating point. Where Newton fails, ngspice's fallback
* for the operating point is a transient, which would otherwise start from the ramp's zero.
let supply = @vdd[dc]
alter @vdd[pwl] = [ 0 0 10u $&supply ]
* R1's own current is the core current of the bias, at this corner's resistance.
save @r.xp.xbias.xr1.rbody[i] i(vcore) v(out) v(vgr)
tran 20n 400u 0 100n uic
let bias_current = -@r.xp.xbias.xr1.rbody[i]
let input_current = i(vcore)
let output = v(out)
set wr_singlescale
set wr_vecnames
wrdata startup.txt bias_current input_current output v(vgr)
let ramp_end = 10u
print ramp_end > startup_values.txt
.endc
.end
