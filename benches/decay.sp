tilpz decay time constant of the CSA with 1 nA of leakage
.param cdet=10p ileak=1n
vdd vdd 0 {vdd}
.include lib/core_alone.sp

* HIT
* A 1 fC hit moves csa_out by about 2 mV, small against Mf's 26 mV thermal voltage.
vsense in det 0
idet det 0 pulse(0 0.1u 5u 1n 1n 9n 1)

.control
set num_threads=1
save v(csa_out) i(vsense)
tran 10n 40u 0 20n
set wr_singlescale
set wr_vecnames
wrdata decay.txt v(csa_out) i(vsense)
.endc
.end
