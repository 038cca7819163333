tilpz feedback bias loop gain, core alone
.param cdet=10p ileak=1n ac_in=0 ac_out=0
vdd vdd 0 {vdd}
.include lib/core_alone.sp

* LOOP PROBES
* The amplifier runs from Mr's drain vdr to its gate vgr, and Mr closes the loop.
ifb_in 0 vdr dc 0 ac {ac_in}
ifb_out 0 vgr dc 0 ac {ac_out}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alterparam ac_in=1
reset
ac dec 20 0.1 10meg
let a = v(vdr)
let b = v(vgr)
wrdata fbias_input.txt a b
destroy all

alterparam ac_in=0
alterparam ac_out=1
reset
ac dec 20 0.1 10meg
let a = v(vdr)
let b = v(vgr)
wrdata fbias_output.txt a b
.endc
.end
