Channel model
=============

src/model/ holds a real-number SystemVerilog model of one channel for the chip's own
simulations. It has the channel's pins, runs in Icarus Verilog (``iverilog -g2012``), and
reads every parameter from a parameter file of ``name value`` lines that the model bench
fits at each corner from transistor runs of the extracted core. Every stage is stepped on
one tick with a fixed step of 1 ns (STEP_NS), small against the 100 ns peaking time.
src/model/model.f lists the sources for Icarus (``iverilog -g2012 -c src/model/model.f``),
the parameter package first.

Pins
----

==========  ============  ==================================================================
Pin         Type          Meaning
==========  ============  ==================================================================
in          real          detector current leaving the input node, A (electrons positive)
tp_hi       real          injection high level, V
tp_lo       real          injection low level, V
inj_sel     logic         each edge injects Cinj (tp_hi - tp_lo), the rising edge electrons
ith         real          threshold current, A
tp_code     logic [3:0]   peaking code
hit         logic         comparator output
out         real          shaper output, V, baseline at vref
tout        real          follows out while ten is high, else vss
ten         logic         test buffer enable
vdd, vss    real          supplies, not used by the equations
==========  ============  ==================================================================

Stages
------

Each module is the time-domain update of one stage.

==================  ===================  ============================================================
Stage               Module               Update
==================  ===================  ============================================================
CSA                 tilpz_csa            Cf dv/dt = in - I_Mf(v), followed by a lag tau_csa
Feedback PMOS       tilpz_params         I_Mf(v) = Is exp(v / mf_vn) (1 - exp(-v / ut))
Pole-zero network   tilpz_pz             i1 = N I_Mf(v) + Cpz dv/dt, with Cpz = k N Cf
Stage 1             tilpz_shaper1        tau1 da/dt = -Rsh i1 - a, with Rsh = tau1 / Csh
Stage 2             tilpz_shaper2        tau2 do/dt = -gain2 a - o
Comparator          tilpz_comparator     hit while out > vref + ith Rth, hysteresis 1 mV
==================  ===================  ============================================================

v is csa_out less the input node, a and o are stage 1's and stage 2's outputs against
vref, and k is the pole-zero ratio Rpz Cpz / (Rf Cf) with Rpz = Rf / N. Mf's scale current
Is is set where its small-signal decay time at ileak equals tau_f. The CSA integrates its
input between the input's own changes, so that a detector pulse shorter than a step keeps
its full charge. A code other than the calibrated one scales tau1 and tau2 by the ratio of
the two codes' factors in the table of peaking codes (doc/trim.rst).

Parameters
----------

The model bench (benches/model.py) runs two transient simulations of the channel at the
calibrated code through $SIGNOFF_HEADER and $SIGNOFF_NETLIST: a 4 fC detector hit with a
4 fC injection after it, and a 20 fC hit whose tail is followed for 22 us
(benches/lib/model_runs.ctl). benches/model_fit.py then fits, in this order:

- Cf as the 4 fC charge over the CSA step;
- Is and mf_vn from Mf's current along the decay after the 20 fC hit, and tau_f from them at
  ileak;
- gain1 and tau1 from a1out, then gain2, tau2 and one lag (tau_csa, the CSA's and the
  op-amps' together) from out;
- Cinj from the injected pulse against the detector pulse of the same charge;
- k by least squares on out's tail after the 20 fC hit, where only the mismatch of the pole
  and the zero is left;
- Rth and vref from the operating point at 1 uA of ith.

Csh follows as k N Cf / gain1. The comparator's hysteresis of 1 mV is not a fit. It keeps the
model's hit from toggling on a level that sits at the threshold, and the transistors showed
under 0.3 mV under a slow ramp of the threshold at every locked corner.

tests/test_model_fit.py checks the fit on synthetic CR-RC2 pulses and pole-zero tails of
known constants, and on a missing or garbled simulation output, which must fail.

The values below are those that the model bench wrote to model.params at each corner, on
the extracted core, in the ``signoff run signoff/tilpz.toml`` of the CI run of 2026-12-24.
tests/cases/model_tt.params is the tt file of that run, and the sequencer testbench runs on
it.

=========  ==========  ==========  ==========  ==========  ==========
Parameter  tt          ss_hot      ss_cold     ff_cold     fs_hot
=========  ==========  ==========  ==========  ==========  ==========
code       9           5           6           14          4
cf         601 fF      673 fF      661 fF      534 fF      670 fF
tau_csa    8.8 ns      12.0 ns     11.9 ns     6.7 ns      12.9 ns
tau_f      5.02 us     6.54 us     5.97 us     3.73 us     6.54 us
mf_vn      90 mV       149 mV      93 mV       55 mV       149 mV
k          0.9756      0.9769      0.9785      0.9726      0.9792
tau1       74.1 ns     68.2 ns     71.9 ns     83.7 ns     65.5 ns
gain2      4.23        4.19        4.19        4.28        4.24
tau2       94.5 ns     92.3 ns     95.2 ns     101.1 ns    87.9 ns
rth        25.1 kOhm   28.7 kOhm   27.0 kOhm   21.3 kOhm   29.0 kOhm
cinj       99.5 fF     113.9 fF    113.9 fF    86.1 fF     114.0 fF
=========  ==========  ==========  ==========  ==========  ==========

cf is the charge over the CSA step, so it also holds the CSA's finite loop gain. tau_f
stays within 3.7 to 6.5 us because the feedback bias holds Mf's conductance at every
corner. The fits' residuals in these runs were at most 0.31 mV rms on a1out and 0.67 mV
rms on out.

Figures
-------

The model bench prints four figures. peak_error_pct compares the model's peak for one 4 fC
hit with the transistors'. baseline_shift_mv is the mean of out between settled hits of a
1 MHz Poisson train of 1200 hits of 20 fC (seed 1), less its mean before the train. Only
samples 1 us or more after the last hit and 30 us or more into the train count.
burst_flag is the sequencer's flag after a 64-pulse burst on the model with ith set for
1 fC. pz_ratio is the fitted k.

==================  =======  =======  =======  =======  =======  ================
Figure              tt       ss_hot   ss_cold  ff_cold  fs_hot   Limit
==================  =======  =======  =======  =======  =======  ================
peak_error_pct      0.82     0.98     0.81     0.50     1.14     3 at tt
baseline_shift_mv   1.79     1.62     1.32     2.04     1.36     none (stretch)
burst_flag          0        0        0        0        0        0 at tt
pz_ratio            0.976    0.977    0.979    0.973    0.979    0.96 to 1.04
==================  =======  =======  =======  =======  =======  ================

These come from the same runs as the parameters, on the extracted core.
Sign-off judges peak_error_pct and burst_flag at tt only, as the specification asks.

The baseline shift is a model figure. doc/baseline_shift.rst compares it with a shorter
train on the transistors.

Not modelled
------------

The model has no noise, no mismatch and no supply dependence, and it holds one corner at a
time. The comparator switches without delay. tout is out itself, without the test buffer's
delay or its probe. An injection is a 2 ns ramp of Cinj's bottom plate.
