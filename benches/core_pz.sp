tilpz pole-zero match of the core alone: undershoot after a 20 fC hit at a fixed code
.include ../build/spice/shaper.spice
.include ../build/spice/bias.spice
.param cdet=10p ileak=1n
vdd vdd 0 {vdd}

* CORE AND ITS NEIGHBOURS
* As in the decay bench; the shaper runs at code 8 without calibration, so that the figure
* depends on the core's pole-zero match alone.
xcore in csa_out vg1 vref ib_ref ib_fb vbp vcasp vcasn vdd 0 core
xshaper vg1 out vref tp3 tp2 tp1 tp0 ib1 ib2 boot vdd 0 shaper
xbias vbp vcasp vcasn ib_ref ib_fb ib1 ib2 ib_disc ib_tbuf ten boot vdd 0 bias
rten ten 0 1k
rtp3 tp3 vdd 1k
rtp2 tp2 0 1k
rtp1 tp1 0 1k
rtp0 tp0 0 1k

* DETECTOR
cdet in 0 {cdet}
ileak in 0 {ileak}
vsense in det 0
idet det 0 pulse(0 2u 1u 1n 1n 9n 1)

* OPERATING POINT
* As in the channel's fixture, a first guess for Mf's gate.
.nodeset v(xcore.vgf)=0.25

.control
set num_threads=1
save v(out) i(vsense)
tran 2n 12u 0 5n
set wr_singlescale
set wr_vecnames
wrdata core_pz.txt v(out) i(vsense)
.endc
.end
