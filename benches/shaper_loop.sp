tilpz shaper amplifier loop gains
.include ../spice/tilpz.spice
.param cdet=10p ileak=1n ith=1u qcal=0 qhit=0 thit=3u
.param b0=0 b1=0 b2=1 b3=1
.param ac_a1_in=0 ac_a1_out=0 ac_a2_in=0 ac_a2_out=0
vdd vdd 0 {vdd}
.include lib/channel.sp
.include lib/fixture.sp
.include lib/select.sp
idet det 0 0

* LOOP PROBES
* Unit currents into each end of an amplifier in turn, as for the CSA.
ia1_in 0 xdut.vg1 dc 0 ac {ac_a1_in}
ia1_out 0 xdut.xp.xshaper.a1out dc 0 ac {ac_a1_out}
ia2_in 0 xdut.xp.xshaper.vg2 dc 0 ac {ac_a2_in}
ia2_out 0 out dc 0 ac {ac_a2_out}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TEN LOW
alterparam ac_a1_in=1
reset
ac dec 20 1k 10g
let a = v(xdut.vg1)
let b = v(xdut.xp.xshaper.a1out)
wrdata a1_input.txt a b
destroy all

alterparam ac_a1_in=0
alterparam ac_a1_out=1
reset
ac dec 20 1k 10g
let a = v(xdut.vg1)
let b = v(xdut.xp.xshaper.a1out)
wrdata a1_output.txt a b
destroy all

alterparam ac_a1_out=0
alterparam ac_a2_in=1
reset
ac dec 20 1k 10g
let a = v(xdut.xp.xshaper.vg2)
let b = v(out)
wrdata a2_input.txt a b
destroy all

alterparam ac_a2_in=0
alterparam ac_a2_out=1
reset
ac dec 20 1k 10g
let a = v(xdut.xp.xshaper.vg2)
let b = v(out)
wrdata a2_output.txt a b
destroy all
alterparam ac_a2_out=0

* TEN HIGH
* A2 again with the test buffer on and loaded by its probe, as during calibration.
alterparam ten_on=1
alterparam ac_a2_in=1
reset
ac dec 20 1k 10g
let a = v(xdut.xp.xshaper.vg2)
let b = v(out)
wrdata a2_on_input.txt a b
destroy all

alterparam ac_a2_in=0
alterparam ac_a2_out=1
reset
ac dec 20 1k 10g
let a = v(xdut.xp.xshaper.vg2)
let b = v(out)
wrdata a2_on_output.txt a b
.endc
.end
