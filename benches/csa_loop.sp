tilpz CSA loop gain
.include ../spice/tilpz.spice
.param cdet={cdet_pf * 1p} ileak=1n ith=1u qcal=0 qhit=0 thit=3u
.param b0=0 b1=0 b2=1 b3=1
.param ac_csa_in=0 ac_csa_out=0
vdd vdd 0 {vdd}
.include lib/channel.sp
.include lib/fixture.sp
.include lib/select.sp
idet det 0 0

* LOOP PROBES
* Unit currents into each end of an amplifier in turn; the two-port that they reveal gives
* the return ratio with the loop closed and biased as in use.
icsa_in 0 in dc 0 ac {ac_csa_in}
icsa_out 0 xdut.csa_out dc 0 ac {ac_csa_out}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alterparam ac_csa_in=1
reset
ac dec 20 1k 10g
let a = v(in)
let b = v(xdut.csa_out)
wrdata csa_input.txt a b
destroy all

alterparam ac_csa_in=0
alterparam ac_csa_out=1
reset
ac dec 20 1k 10g
let a = v(in)
let b = v(xdut.csa_out)
wrdata csa_output.txt a b
.endc
.end
