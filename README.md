# tilpz

tilpz is one readout channel for a strip detector, on SKY130 at 1.8 V: a charge-sensitive
amplifier (CSA), a pole-zero network, a two-stage CR-RC shaper with a 4-bit peaking-time trim,
a continuous-time comparator and a test buffer, with its own bias and test-charge injector.
Its main figure is the undershoot after a hit. The CSA discharges through a feedback PMOS
(Mf), and three copies of Mf, biased from the same replica and sitting in the same n-well,
feed the shaper in parallel with three copies of the feedback capacitor. The shaper then sees
exactly three times the detector current and no decay pole, so a hit leaves no undershoot and
no rate-dependent baseline. Their common gate comes from a conductance replica: the feedback
bias (fbias) holds a replica Mr at about 22 mV of Vsd and a fixed current and drives its gate,
so Mf's conductance, and with it the decay near 5 us, holds at every corner whatever the
threshold of the PMOS there.

```
            Cf 0.5p                 3 Cf
         +---||---+               +---||---+
         +--Mf----+               +--3 Mf--+     Csh || Rsh        C3 || R3
 in o----+--|>CSA-+--- csa_out ---+        +--vg1--|>A1--+--R2--vg2--|>A2--+--- out --|>disc--- hit
  |      |                                                                 |  vref + ith Rth --'
 Cinj    fbres (Mf, Mr) <-vgr- fbias; vgf -> pz copies                     +--|>tbuf--- tout (ten)
  |                                                       tp_code[3:0] trims Rsh, R2 and R3
 inj <--- tp_hi, tp_lo, inj_sel, inj_en       bias: beta multiplier with start-up and boot; vref: 1/20 CSA replica
```

A self-test sequencer in SystemVerilog (src/rtl/selftest.sv) fires bursts of 4 fC test
charges through the injector and flags the channel unless every injection gives exactly one
hit, and a real-number SystemVerilog model of the channel (src/model/), fitted at each corner
to the transistors, serves the chip's own simulations.

Every block is transistors from the kit (sky130_fd_pr). The core (csa, fbres and pz) is drawn
in Magic by layout/core.tcl, passes the kit's DRC and LVS against its schematic, and the
channel benches simulate its extracted netlist (capacitance only). The other blocks are
simulated as schematics with junction areas and estimated wire loads.

![Drawn core](doc/core_layout.png)

doc/core_layout.png is written by tools/layout_png.py (make layout_png) from the GDS that
layout/core.tcl draws.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in | input | detector strip (electrons) |
| out | output | shaper output, baseline at vref, hits go positive |
| hit | output | comparator, high while out is above vref + ith Rth |
| ith | input | threshold current into the pin, 1 uA is about 1 fC (Rth 25 kOhm) |
| tp_code[3:0] | input | peaking-time code, see doc/trim.rst |
| tp_hi, tp_lo, inj_sel | input | injection: with inj_en high, a falling step on tp_hi with inj_sel low injects -100 fF times the step; keep tp_hi and tp_lo between 0 and 0.6 V |
| inj_en | input | test mode, digital; low in use, which holds the injection capacitor on the channel's own vss and off the shared lines |
| ten | input | test buffer enable, digital; low in use |
| tout | output | copy of out plus one Vsg while ten is high, for a tester's 10 pF probe; pulled to vss while ten is low |

The sequencer has its own pins (clk at 40 MHz, rst_n, start, long, busy, done, flag, and
inj_sel and hit to the channel); doc/selftest.rst lists them.

A tester calibrates the peaking code through tout with ten high, aiming at 105 ns plus the
buffer's delay at tt (1.2 ns), and the chip is then run with ten low. The aim sits 5 ns above
the nominal peaking time, which raises collection at ss_hot under mismatch; one sample in ten
there still calibrates to the code below and collects 96.6% (collection_mismatch, pending).

## Results

All values come from `signoff run signoff/tilpz.toml` (CI run of 2026-12-24 on a clean clone, ngspice 45,
sky130A) with the extracted core and the other blocks as schematics, from `signoff run
signoff/core.toml` for the core's own rows, and from `signoff run signoff/schematic.toml` for
threshold_spread_schematic, which runs the threshold bench with every block as its schematic,
the core included, as the specification states the threshold spread. The corners are tt (1.8 V, 27 C), ss_hot (1.62 V,
70 C), ss_cold (1.62 V, -20 C), ff_cold (1.98 V, -20 C) and fs_hot (fast NMOS, slow PMOS,
1.62 V, 70 C), with the resistor and capacitor corners of the kit that go with them. Benches
that need the peaking code calibrate it first.

| Row | Limit | tt | Worst, at | Met |
|---|---|---|---|---|
| undershoot | at most 1% | 0% | 0.0036%, ff_cold | yes |
| undershoot_stretch | at most 0.3% | 0% | 0.0036%, ff_cold | yes (stretch) |
| threshold_spread_schematic (own) | at most 0.5 fC sigma | 0.309 fC (30 samples at 1.62 V, every block as its schematic) | | yes |
| threshold_spread | at most 0.5 fC sigma | 0.221 fC (the same 30 samples with the extracted core) | | yes |
| collection | at least 97% | | 97.03%, fs_hot | yes |
| peaking | 80 to 120 ns | | 108.0 ns, ff_cold (all within 103.2 to 108.0) | yes |
| enc | at most 700 e | | 584 e, fs_hot | yes |
| enc_stretch | at most 500 e | | 584 e, fs_hot | no (stretch; 396 e at best) |
| power | at most 1.4 mW, tt | 1.344 mW | | yes |
| function_tt | 22.5 to 27.5 mV/fC, tt | 24.7 mV/fC | | yes |
| function | 0 errors | 0 | 0 at every corner | yes |
| csa_stability | at least 60 deg, 0 and 10 pF | 75.1 deg (0 pF) | 74.6 deg, ss_cold, 0 pF | yes |
| shaper_stability | at least 60 deg | 71.8 deg | 71.0 deg, ss_hot | yes |
| startup | 0 to 20 us | 1.1 us | 9.9 us, ss_cold | yes |
| pz_match_at_ith (own) | within 2 mV | 0.15 mV | 0.30 mV, fs_hot | yes |
| ready (own) | at most 50 us | | 31.7 us (16.2 us at ff_cold) | yes |
| fbias_settle (own) | at most 1000 us | | 346 us, ss_cold | yes |
| ready_slow_ramp (own) | at most 50 us after a 1 ms ramp | | 8.0 us, ss_hot (5.1 at ff_cold) | yes |
| injection_line (own) | at most 0.05 fC | | 2.4e-8 fC, ss_cold | yes |
| supply_step (own) | at most 0.25 fC | 0.30 fC | 0.41 fC, ss_cold (0.22 to 0.41) | no, pending |
| supply_step_hits (own) | 0 hits | 0 | 0 at every corner | yes |
| overload (own) | at most 1% of a 20 fC peak | | 0.066%, fs_hot | yes |
| overload_recovery (own) | at most 2 us | 2.01 us | 2.01 us, tt | no, pending |
| collection_mismatch (own) | at least 97%, 10 samples at ss_hot | | 96.63%, sample 5 | no, pending |
| calibrated_code (own) | 1 to 14 | 9 | 4 at fs_hot, 14 at ff_cold | yes |
| tbuf_calibration (own) | within 3 ns | 0 ns | 0 ns at every corner | yes |
| undershoot_mismatch (own) | at most 1%, every one of 30 samples at tt and at fs_hot | | 0.106%, tt sample 26 | yes |
| threshold_temperature (own) | 0 errors | 0 | 0 at every corner | yes |
| tbuf_delay (own) | at most 2 ns | 1.23 ns | 1.76 ns, fs_hot | yes |
| tbuf_off_load (own) | at most 50 fF | 2.4 fF | 2.7 fF, ss_hot | yes |
| tbuf_off_current (own) | at most 10 nA | 0.19 nA | 4.8 nA, fs_hot | yes |
| decay (core, own) | 4 to 6 us at tt | 5.54 us | | yes |
| decay_corners (core, own) | 3 to 8 us | 5.54 us | 4.0 to 7.3 us | yes |
| fbias_stability (core, own) | at least 60 deg | 71.8 deg | 68.7 deg, ff_cold (up to 75.5) | yes |
| core_pz_undershoot (core, own) | at most 1% | 0% | 0% at every corner | yes |
| core_gain (core, own) | 20 to 35 mV/fC | 24.6 mV/fC | 21.2 mV/fC, ss_cold | yes |
| replica_stability (core, own) | at least 60 deg | 88.5 deg | 88.1 deg, ff_cold | yes |
| selftest | flag 0 | 0 | 0 at every corner | yes |
| model_agreement | at most 3%, tt | 0.82% | | yes |
| baseline_shift | none (stretch) | 1.79 mV | 2.04 mV, ff_cold | printed |
| selftest_model | flag 0, tt | 0 | | yes |
| pz_ratio (own) | 0.96 to 1.04 | 0.976 | 0.973, ff_cold | yes |
| logic_bench | 0 failures | 0 of 20 cases | | yes |
| logic_reset | 0 unknown outputs | 0 | | yes |
| flow_route | 0 violations | 0 | | yes |
| flow_setup | at least 0 ns | 4.40 ns (slow) | | yes |
| flow_hold | at least 0 ns | 0.096 ns (fast) | | yes |

The model rows come from the model bench, which fits the model to transistor runs of the
extracted core at each corner and then runs the model (doc/model.rst). selftest runs the
sequencer's RTL in ngspice's d_cosim against the transistors. The logic rows come from the
RTL in Icarus, and the flow rows from the routed sequencer. doc/datasheet.rst gives every row
at every corner.

"Worst" is the corner where the row comes nearest its limit. The crossings (doc/crossings.rst,
make crossings) meet every row but one, tbuf_off_current at ff_hot (19.8 nA), and the DC
table (doc/dc_table.rst) misses the plan's vgf budget at sf_cold (0.089 V against 0.1 V); both
are listed in signoff/pending. The channel gain follows the MIM
corner (21.3 to 29.4 mV/fC), so each bench converts to charge with its own corner's gain. The
core's rows run on Magic's own extraction of core with the real bias block and the shaper
around it; every figure above that a row of the specification judges on the extracted core
(undershoot, collection, peaking) comes from the extracted core.

## Budgets

| Quantity | Plan | Measured | Run |
|---|---|---|---|
| Power at tt | at most 1.4 mW | 1.344 mW | power bench, extracted core |
| ENC with 10 pF | at most 700 e | 489 e at tt, 584 e at fs_hot | noise bench, extracted core |
| CSA settling with 10 pF | at most 0.2 of the shaper's own RC | doc/collection.rst | make collection_table, schematic |
| Headroom | 0.1 V on every pair and tail | doc/dc_table.rst | make dctable, schematic |
| Ready after power-up | 50 us | 16.2 to 31.7 us from a discharged chip. After a short supply outage (20 us at 0 V) boot does not fire again, and the channel fails the ready row. | ready row, startup bench, extracted core |

At tt the CSA's input device gives 389 e (379 e from 76 of its fingers and 87 e from 4 that
the extraction lists apart), almost all of it channel thermal noise (a review of the first
schematic put its flicker part near 20 e). The rest adds about 296 e in quadrature; the noise
bench lists the largest: the CSA's PMOS load 132 e, A1's pair 96 and 74 e, the first segment
of Rsh 78 e, and the source resistors of A1's mirror loads 62 and 60 e. Mf's own noise
follows its conductance, which the feedback bias holds near 100 nS at every corner, so
fs_hot carries no extra noise from Mf's leakage.

## Building and checking

The project needs ngspice, xschem, Magic, netgen, Icarus Verilog, Python 3 with NumPy, the
sky130A PDK under `PDK_ROOT` (default /opt/pdk), OpenROAD-flow-scripts under `FLOW_HOME`
(default /opt/orfs/flow) with the Yosys, OpenROAD and KLayout it runs, /usr/bin/time, and
`signoff`, the sign-off command. KLayout's Python module (in $PYTHON_EXE) is needed for the
layout picture only, matplotlib (`python3 -m pip install matplotlib`) for the datasheet's
plots only, and ImageMagick's convert for the flow's picture only. signoff is a required tool: it runs the benches at every
corner, checks the drawn core's DRC and LVS, and judges each row of the specification. Only a
run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is
on the pending list.

```
make          # netlists, the drawn core and its extraction, then the channel bench at tt
make check    # the same, unit tests, signoff run on every configuration, pending list
```

`.ci/run` installs what is missing and runs `make check`. Recorded runs that are not part of
CI are also make targets, each writing a page in doc/:

| Target | Page | What it runs |
|---|---|---|
| make dctable | doc/dc_table.rst | operating point of the channel at five corners and four crossings, with every input pair's headroom |
| make crossings | doc/crossings.rst | each block's shortest bench at the four crossings |
| make collection_table | doc/collection.rst | CSA settling, amplifier delay, calibrated code and collection per corner |
| make trimsweep | doc/trim_sweep.rst | peaking time and gain against every code at tt |
| make trimtable | doc/trim.rst | the table of peaking codes |
| make layout_png | doc/core_layout.png | the picture of the drawn core |
| make baseline_shift | doc/baseline_shift.rst | the 1 MHz train on transistors at tt, beside the model |
| make flow_png | doc/selftest_layout.png | the sequencer through the flow, and its picture |
| make datasheet | doc/datasheet_table.rst, doc/plots/ | the datasheet's table and plots, from the last `make check` |

`make rtl` builds the sequencer image for the selftest bench's d_cosim and copies the kit's
buffer cell out of its library; `make logic` and `make flow` run the sequencer's testbenches
and its flow by themselves.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | one leaf schematic per block, each edited by hand |
| spice/ | core.spice (csa, fbres, pz) and tilpz.spice (the channel: core and periphery) |
| layout/ | core.tcl, the Magic script that draws core |
| src/ | rtl/selftest.sv, the sequencer, and model/, the channel model |
| flow/ | the sequencer's flow script, its settings and constraints, and its report reader |
| benches/ | one ngspice deck per bench, benches/lib (channel, fixture and calibration), post.py and measure.py for the figures, the model bench (model.py, model_fit.py, model/) and the logic bench (logic.py) |
| signoff/ | the configurations (channel and core), the locked limits and the pending list |
| tools/ | the recorded runs, the finger merge of the extracted core, the layout picture, the datasheet's table and plots |
| tests/ | unit tests of the measurements, the calibration search, the finger merge, the model fit, the logic and flow readers and the page writers, with their cases; rtl/, the sequencer's testbenches; faults/, the planted faults |
| doc/ | datasheet, design review, design failures, operating points, crossing runs, collection table, trim tables, model, self-test, flow, baseline shift |
