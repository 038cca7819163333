tilpz ENC with the 10 pF detector
.include ../spice/tilpz.spice
.param cdet=10p ileak=1n ith=1u qcal=0 qhit=0 thit=3u
.param b0=0 b1=0 b2=1 b3=1
vdd vdd 0 {vdd}
.include lib/channel.sp
.include lib/fixture.sp
.include lib/select.sp

* HIT
idet det 0 dc 0 ac 1 pulse(0 0.4u 2u 1n 1n 9n 1)

* LEAKAGE SHOT NOISE
* Current sources are silent in .noise, so a resistor carries 2qI of the 1 nA leak. Its far
* end follows in, so it loads nothing, and it is held at 27 C, where R = 2kT/(qI).
rshot in shot_ref {2 * 1.380649e-23 * 300.15 / (1.602177e-19 * ileak)} temp=27
eshot shot_ref 0 in 0 1

.control
set num_threads=1
save v(out) v(tout) i(vsense)
.include lib/calibrate.ctl

tran 0.5n 3u 0 2n
set wr_singlescale
set wr_vecnames
wrdata gain.txt v(out) i(vsense)
destroy all
reset

noise v(out) idet dec 20 1k 1g 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
print all > noise.txt
print onoise_total
.endc
.end
