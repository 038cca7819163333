* CORE AND ITS NEIGHBOURS
* The bias block and the feedback bias feed the core, and the shaper holds vg1 at its virtual ground as in the channel.
* The shaper runs at code 8 without calibration, so that each figure depends on the core.
.include ../../build/spice/shaper.spice
.include ../../build/spice/bias.spice
.include ../../build/spice/fbias.spice
xcore in csa_out vg1 vref ib_ref vgr vdr vbp vcasp vcasn vdd 0 core
xshaper vg1 out vref tp3 tp2 tp1 tp0 ib1 ib2 boot vdd 0 shaper
xbias vbp vcasp vcasn ib_ref ib_fb ib1 ib2 ib_disc ib_tbuf ten boot vdd 0 bias
xfbias vgr vdr vref ib_fb boot vdd 0 fbias
rten ten 0 1k
rtp3 tp3 vdd 1k
rtp2 tp2 0 1k
rtp1 tp1 0 1k
rtp0 tp0 0 1k

* DETECTOR
cdet in 0 {cdet}
ileak in 0 {ileak}

* OPERATING POINT
* As in the channel's fixture, a first guess for Mf's gate.
.nodeset v(xcore.vgf)=0.25
