* DETECTOR
* The strip collects electrons, so its current leaves the input node.
cdet in 0 {cdet}
ileak in 0 {ileak}
vsense in det 0

* INJECTION
* A falling step of tp_hi with inj_sel low puts -Cinj dV onto in, as electrons would. The
* first step is the calibration's, centred at 1.001 us, where calibrate.ctl measures from;
* the second is a bench's own hit.
vtphi tphi_src 0 pwl(0 0.5 1u 0.5 1.002u {0.5 - qcal / 100f}
+ {thit} {0.5 - qcal / 100f} {thit + 2n} {0.5 - (qcal + qhit) / 100f})
rtphi tphi_src tp_hi 50
vtplo tplo_src 0 pwl(0 {tplo} {tlo_at} {tplo} {tlo_at + 2n} {tplo + tlo_step})
rtplo tplo_src tp_lo 50
* inj_en starts at inj_en0 and steps to inj_on at inj_en_at. The benches that inject run
* in test mode from the start; a deck that needs the quiet state or the entry into test mode
* sets these after this file.
.param inj_en0=1 inj_on=1 inj_en_at=1
ven en_src 0 pwl(0 {inj_en0 * vdd} {inj_en_at} {inj_en0 * vdd} {inj_en_at + 1n} {inj_on * vdd})
ren en_src en 1k
* tp_lo rests 0.1 V below tp_hi. A deck moves it with a .param of its own after this file,
* since ngspice takes the last definition of a parameter.
.param tplo=0.4 tlo_step=0 tlo_at=1

* PEAKING CODE
vc0 c0_src 0 {b0 * vdd}
vc1 c1_src 0 {b1 * vdd}
vc2 c2_src 0 {b2 * vdd}
vc3 c3_src 0 {b3 * vdd}
rc0 c0_src c0 1k
rc1 c1_src c1 1k
rc2 c2_src c2 1k
rc3 c3_src c3 1k

* THRESHOLD AND LOADS
iith vdd ith {ith}
chit hit 0 5f

* TEST BUFFER
* A tester's 10 pF probe on tout. ten is low unless a bench raises ten_on.
.param ten_on=0
cprobe tout 0 10p
vten ten_src 0 {ten_on * vdd}
rten ten_src ten 1k
