tilpz decay time constant of the CSA with 1 nA of leakage
.include ../build/spice/shaper.spice
.include ../build/spice/bias.spice
.param cdet=10p ileak=1n
vdd vdd 0 {vdd}

* CORE AND ITS NEIGHBOURS
* The bias block feeds core, and the shaper holds vg1 at its virtual ground as in the channel.
xcore in csa_out vg1 vref ib_ref ib_fb vbp vcasp vcasn vdd 0 core
xshaper vg1 out vref tp3 tp2 tp1 tp0 ib1 ib2 boot vdd 0 shaper
xbias vbp vcasp vcasn ib_ref ib_fb ib1 ib2 ib_disc ib_tbuf ten boot vdd 0 bias
rten ten 0 1k
rtp3 tp3 vdd 1k
rtp2 tp2 vdd 1k
rtp1 tp1 0 1k
rtp0 tp0 0 1k

* DETECTOR
* A 1 fC hit moves csa_out by about 2 mV, small against Mf's 26 mV thermal voltage.
cdet in 0 {cdet}
ileak in 0 {ileak}
vsense in det 0
idet det 0 pulse(0 0.1u 5u 1n 1n 9n 1)

* OPERATING POINT
* As in the channel's fixture, a first guess for Mf's gate.
.nodeset v(xcore.vgf)=0.25

.control
set num_threads=1
save v(csa_out) i(vsense)
tran 10n 40u 0 20n
set wr_singlescale
set wr_vecnames
wrdata decay.txt v(csa_out) i(vsense)
.endc
.end
