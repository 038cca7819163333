tilpz injection line steps with the channel not under test
.include ../spice/tilpz.spice
.param cdet=10p ileak=1n ith=1u qcal=0 thit=4u
.param b0=0 b1=0 b2=0 b3=1
vdd vdd 0 {vdd}
.include lib/channel.sp
.include lib/fixture.sp
.include lib/select.sp

* NOT UNDER TEST
* inj_en low throughout. tp_hi steps up by 10 mV at 4 us (qhit of -1 fC at 100 fF) and tp_lo
* at 12 us; a 1 fC detector hit at 20 us gives the gain.
.param inj_en0=0 inj_on=0
.param qhit=-1f tlo_step=10m tlo_at=12u
idet det 0 pulse(0 100n 20u 1n 1n 9n 1)

.control
set num_threads=1
save v(out) i(vsense)
tran 2n 26u 0 10n
let hi_step_at = 4u
let lo_step_at = 12u
print hi_step_at lo_step_at > injection_line_values.txt
set wr_singlescale
set wr_vecnames
wrdata injection_line.txt v(out) i(vsense)
.endc
.end
