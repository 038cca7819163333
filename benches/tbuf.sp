tilpz test buffer: added delay to the peak, load on out and supply current while off
.include ../spice/tilpz.spice
.param cdet=10p ileak=1n ith=1u qcal=0 qhit=0 thit=3u
.param b0=0 b1=0 b2=1 b3=1
vdd vdd 0 {vdd}
.include lib/channel.sp
.include lib/fixture.sp
.include lib/select.sp

* HIT
idet det 0 pulse(0 0.4u 2u 1n 1n 9n 1)

* SECOND BUFFER
* A copy of tbuf beside the channel, with its own supply, shows the buffer's own current and
* the admittance of its out pin. Its out is held at the channel's resting out level, and its
* ib is drawn by a bench source only while ten is high, as the bias does.
.param out_dc=0.5
vdd_copy vdd_copy 0 {vdd}
vprobe probe_src 0 dc {out_dc} ac 1
rprobe probe_src probe 50
vprobe_sense probe probe_pin 0
xcopy probe_pin tout_copy ten ib_copy vdd_copy 0 tbuf
icopy ib_copy 0 {10u * ten_on}
ccopy tout_copy 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OFF
let out_dc = 0
op
let out_dc = v(out)
destroy all
alterparam out_dc = $&out_dc
reset
op
let off_supply_a = -i(vdd_copy)
let channel_off_a = -i(vdd)
print off_supply_a channel_off_a > tbuf_supply.txt
destroy all
reset
ac dec 10 1meg 100meg
wrdata tbuf_off.txt v(probe_pin) i(vprobe_sense)
destroy all

* ON
alterparam ten_on = 1
reset
op
let on_supply_a = -i(vdd_copy)
let channel_on_a = -i(vdd)
print on_supply_a channel_on_a >> tbuf_supply.txt
destroy all
reset
ac dec 10 1meg 100meg
wrdata tbuf_on.txt v(probe_pin) i(vprobe_sense)
destroy all

* DELAY
reset
save v(out) v(tout) i(vsense)
tran 0.2n 3u 0 0.2n
wrdata tbuf.txt v(out) v(tout) i(vsense)
.endc
.end
