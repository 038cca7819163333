tilpz vref replica loop gain, core alone
.include ../build/spice/shaper.spice
.include ../build/spice/bias.spice
vdd vdd 0 {vdd}
.param ac_in=0 ac_out=0

* CORE AND ITS NEIGHBOURS
* As in the decay bench. The replica's loop closes inside the core, so the second probe is
* on the extracted net of its input device's drain (xcsa/cascr drawn as xcsa_cascr).
xcore in csa_out vg1 vref ib_ref ib_fb vbp vcasp vcasn vdd 0 core
xshaper vg1 out vref tp3 tp2 tp1 tp0 ib1 ib2 boot vdd 0 shaper
xbias vbp vcasp vcasn ib_ref ib_fb ib1 ib2 ib_disc ib_tbuf ten boot vdd 0 bias
rten ten 0 1k
rtp3 tp3 vdd 1k
rtp2 tp2 0 1k
rtp1 tp1 0 1k
rtp0 tp0 0 1k
cdet in 0 10p
ileak in 0 1n
.nodeset v(xcore.vgf)=0.25

* LOOP PROBES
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
