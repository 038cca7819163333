# tilpz

tilpz is one readout channel for a strip detector, on SKY130 at 1.8 V: a charge-sensitive
amplifier (CSA), a pole-zero network, a two-stage CR-RC shaper with a 4-bit peaking-time trim
and a continuous-time comparator, with its own bias and test-charge injector. Its main figure
is the undershoot after a hit. The CSA discharges through a feedback PMOS (Mf), and six scaled
copies of Mf, biased from the same replica and sitting in the same n-well, feed the shaper in
parallel with six copies of the feedback capacitor. The shaper then sees exactly six times the
detector current and no decay pole, so a hit leaves no undershoot and no rate-dependent
baseline.

```
            Cf 0.5p                 6 Cf
         +---||---+               +---||---+
         +--Mf----+               +--6 Mf--+     Csh || Rsh        C3 || R3
 in o----+--|>CSA-+--- csa_out ---+        +--vg1--|>A1--+--R2--vg2--|>A2--+--- out --|>disc--- hit
  |      |                                                                 vref + ith Rth --'
 Cinj    fbres (Mf, replica Mr) --- vgf ---> pz copies        tp_code[3:0] trims Rsh, R2 and R3
  |
 inj <--- tp_hi, tp_lo, inj_sel          bias: beta multiplier with start-up; vref: 1/20 CSA replica
```

Every block is transistors from the kit (sky130_fd_pr), simulated with junction areas and
estimated wire loads. The core (csa, fbres, pz) is not drawn yet, so every figure below comes
from the schematic.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in | input | detector strip (electrons) |
| out | output | shaper output, baseline at vref, hits go positive |
| hit | output | comparator, high while out is above vref + ith Rth |
| ith | input | threshold current into the pin, 1 uA is about 1 fC (Rth 25 kOhm) |
| tp_code[3:0] | input | peaking-time code, see doc/trim.rst |
| tp_hi, tp_lo, inj_sel | input | injection: a falling step on tp_hi with inj_sel low injects -100 fF times the step; keep tp_hi and tp_lo between 0 and 0.6 V |

## Results

All values come from `signoff run signoff/tilpz.toml` on the schematic netlists of
build/spice (run of 2026-12-22, ngspice 45, sky130A). The corners are tt (1.8 V, 27 C),
ss_hot (1.62 V, 70 C), ss_cold (1.62 V, -20 C) and ff_cold (1.98 V, -20 C), with the resistor
and capacitor corners of the kit that go with them. Benches that need the peaking code
calibrate it first.

| Row | Limit | tt | Worst, at | Met | Netlist |
|---|---|---|---|---|---|
| undershoot | at most 1% | 0% | 0.002%, ff_cold | yes | schematic |
| undershoot_stretch | at most 0.3% | 0% | 0.002%, ff_cold | yes (stretch) | schematic |
| threshold_spread | at most 0.5 fC sigma | 0.45 fC (30 samples at 1.62 V) | | yes | schematic |
| collection | at least 97% | 96.3% | 92.6%, ss_cold | no (ff_cold only) | schematic |
| peaking | 80 to 120 ns | 101.3 ns | 96.6 ns, ss_cold | yes | schematic |
| enc | at most 700 e | 542 e | 659 e, ss_hot | yes | schematic |
| enc_stretch | at most 500 e | 542 e | 659 e, ss_hot | no (stretch, ff_cold only) | schematic |
| power | at most 1.4 mW, tt | 1.315 mW | | yes | schematic |
| function_tt | 22.5 to 27.5 mV/fC, tt | 25.3 mV/fC | | yes | schematic |
| function | 0 errors | 0 | 0 at every corner | yes | schematic |
| csa_stability | at least 60 deg, 0 and 10 pF | 81.1 deg (0 pF) | 80.9 deg, ss_hot, 0 pF | yes | schematic |
| shaper_stability | at least 60 deg | 71.1 deg | 65.6 deg, ff_cold | yes | schematic |
| startup | 0 to 20 us | 0 us | 3.6 us, ss_cold | yes | schematic |
| pz_match_at_ith (own row) | within 2 mV | -0.16 mV | -0.19 mV, ss_hot | yes | schematic |
| selftest, model_agreement, selftest_model, logic_bench, logic_reset, flow_route, flow_setup, flow_hold | | | | not built | |

"Worst" is the corner where the row comes nearest its limit. The channel gain follows the MIM
corner, so each bench converts to charge with its own corner's gain.

## Budgets

| Quantity | Plan's estimate | Measured | Run |
|---|---|---|---|
| Power at tt | 1.17 mW | 1.315 mW | power bench, schematic |
| ENC with 10 pF | about 410 e (ss_hot) | 542 e at tt, 659 e at ss_hot | noise bench, schematic |
| Supply current at tt | 650 uA | 700 uA | doc/dc_table.rst, schematic |

Power is above the estimate because the bias block draws about 70 uA against the 50 uA
budgeted, and the op-amps' tails and output stages run above plan for speed and phase
margin. ENC is above the estimate mainly because the input device gives about 410 e alone
with its flicker noise; the noise bench prints the largest contributors after it (the CSA
load, the op-amps' mirror loads and Rsh).

Rows that are not met, or parts that are not built yet, are listed in signoff/pending with
their measured values and reasons.

## Building and checking

The project needs ngspice, xschem, Python 3, the sky130A PDK under `PDK_ROOT` (default
/opt/pdk), and `signoff`, the sign-off command. signoff is a required tool: it runs the
benches at every corner and judges each row of the specification. Only a run whose last line
is SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the pending list.

```
make          # netlists from the schematics, then the channel bench at tt
make check    # netlists, unit tests, signoff run on every configuration, pending list
```

`.ci/run` installs what is missing and runs `make check`. Recorded runs that are not part of
CI are also make targets, each writing a page in doc/:

| Target | Page | What it runs |
|---|---|---|
| make dctable | doc/dc_table.rst | operating point of the channel at four corners and two crossings |
| make trimsweep | doc/trim_sweep.rst | peaking time and gain against every code at tt |
| make trimtable | doc/trim.rst | the table of peaking codes |

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | one leaf schematic per block, each edited by hand |
| spice/ | core.spice (csa, fbres, pz) and tilpz.spice (the channel) |
| benches/ | one ngspice deck per bench, benches/lib (fixture and calibration), post.py and measure.py for the figures |
| signoff/ | the configuration, the locked limits and the pending list |
| tools/ | the recorded runs |
| tests/ | unit tests of the measurements and of the calibration search, with their cases |
| doc/ | design review, design failures, operating points, trim tables |
