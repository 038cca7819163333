* MODEL PARAMETERS
* Rth from the operating point at 1 uA of threshold current, then one 4 fC detector hit
* at 2 us with a 4 fC injection at 5 us, and one 20 fC detector hit at 2 us whose tail is
* followed for 22 us. The code stays at the calibrated one.
let vref_v = 0
let rth_ohm = 0
op
let vref_v = v(xdut.vref)
let rth_ohm = (v(xdut.xp.xdisc.thr) - v(xdut.vref)) / 1u
print vref_v rth_ohm
destroy all

alterparam qdet = 4f
alterparam qhit = 4f
alterparam thit = 5u
reset
save v(xdut.csa_out) v(in) v(xdut.xp.xshaper.a1out) v(out)
tran 0.2n 6.5u 0 1n
wrdata model_4fc.txt v(xdut.csa_out) v(in) v(xdut.xp.xshaper.a1out) v(out)
destroy all

alterparam qdet = 20f
alterparam qhit = 0
reset
save v(xdut.csa_out) v(in) v(xdut.xp.xshaper.a1out) v(out)
tran 1n 24u 0 5n
wrdata model_20fc.txt v(xdut.csa_out) v(in) v(xdut.xp.xshaper.a1out) v(out)
