tilpz channel ready after a 1 ms supply ramp
.include ../spice/tilpz.spice
.param cdet=10p ileak=1n ith=1u qcal=0 qhit=0 thit=3u
.param b0=0 b1=0 b2=0 b3=0
vdd vdd 0 {vdd}

* CHANNEL
* Placed as in the startup bench, so that the core's supply current has its own meter.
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
alter @vdd[pwl] = [ 0 0 1m $&supply ]
* The run goes 600 us past the ramp, so that a channel that is late, and vgr, which settles
* over a few hundred us, are still measured rather than left outside their bands at the end of
* the table.
save @r.xp.xbias.xr1.rbody[i] i(vcore) v(out) v(vgr)
tran 200n 1.6m 0 500n uic
let bias_current = -@r.xp.xbias.xr1.rbody[i]
let input_current = i(vcore)
let output = v(out)
set wr_singlescale
set wr_vecnames
wrdata startup_slow.txt bias_current input_current output v(vgr)
let ramp_end = 1m
print ramp_end > startup_slow_values.txt
.endc
.end
