tilpz pole-zero match of the core alone: undershoot after a 20 fC hit at a fixed code
.param cdet=10p ileak=1n
vdd vdd 0 {vdd}
.include lib/core_alone.sp

* HIT
vsense in det 0
idet det 0 pulse(0 2u 1u 1n 1n 9n 1)

.control
set num_threads=1
save v(out) i(vsense)
tran 2n 12u 0 5n
set wr_singlescale
set wr_vecnames
wrdata core_pz.txt v(out) i(vsense)
.endc
.end
