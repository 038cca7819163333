tilpz vref replica loop gain, core alone
.param cdet=10p ileak=1n ac_in=0 ac_out=0
vdd vdd 0 {vdd}
.include lib/core_alone.sp

* LOOP PROBES
* The replica's loop closes inside the core, so the second probe is on the extracted net of
* its input device's drain (xcsa/cascr drawn as xcsa_cascr).
irep_in 0 vref dc 0 ac {ac_in}
irep_out 0 xcore.xcsa_cascr dc 0 ac {ac_out}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alterparam ac_in=1
reset
ac dec 20 1k 10g
let a = v(vref)
let b = v(xcore.xcsa_cascr)
wrdata replica_input.txt a b
destroy all

alterparam ac_in=0
alterparam ac_out=1
reset
ac dec 20 1k 10g
let a = v(vref)
let b = v(xcore.xcsa_cascr)
wrdata replica_output.txt a b
.endc
.end
