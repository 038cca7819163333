tilpz datasheet
===============

tilpz is one readout channel for a strip detector on SKY130 at 1.8 V. A charge-sensitive
amplifier (CSA) with a 0.5 pF MIM feedback capacitor integrates the electrons of a hit and
discharges through a feedback PMOS (Mf). Three copies of Mf and of the feedback capacitor
feed the shaper from the same replica bias, so the decay pole is cancelled and a hit leaves
no undershoot. A two-stage CR-RC shaper with a 4-bit peaking-time code gives about
25 mV/fC at 100 ns, a continuous-time comparator compares out with vref + ith Rth, and a
test buffer copies out to a probe pin. The channel has its own beta-multiplier bias with
start-up and a 100 fF test-charge injector. A self-test sequencer in RTL and a real-number
model of the channel come with it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - in
     - input
     - detector strip, electrons
   * - out
     - output
     - shaper output, baseline at vref, hits go positive
   * - hit
     - output
     - comparator, high while out is above vref + ith Rth
   * - ith
     - input
     - threshold current into the pin, 1 uA is about 1 fC (Rth 25 kOhm)
   * - tp_code[3:0]
     - input
     - peaking-time code (doc/trim.rst), set once by calibration
   * - tp_hi, tp_lo
     - input
     - injection levels, between 0 and 0.6 V; a step of 40 mV gives 4 fC
   * - inj_sel
     - input
     - with inj_en high, a rising edge injects Cinj (tp_hi - tp_lo) as electrons, a falling
       edge returns it
   * - inj_en
     - input
     - test mode, low in use: Cinj's bottom plate then sits on vss, off tp_hi and tp_lo
   * - ten
     - input
     - test buffer enable, low in use
   * - tout
     - output
     - copy of out for a 10 pF probe while ten is high, pulled to vss while ten is low

The sequencer (module selftest) is a separate digital block with the pins clk (40 MHz),
rst_n, start, long, busy, done and flag, and inj_sel and hit to the channel. doc/selftest.rst
describes it.

Operating conditions
--------------------

=========================  ==========================================================
Condition                  Range
=========================  ==========================================================
Supply                     1.62 to 1.98 V
Temperature                -20 to 70 C
Detector capacitance       0 to 10 pF, specified with 10 pF
Detector leakage           1 nA in every bench
Hit charge                 electrons, 1 to 20 fC in the benches
Peaking code               calibrated once, with the detector connected, to 100 ns
Test buffer                ten high only while calibrating, 10 pF probe on tout
Sequencer clock            40 MHz
=========================  ==========================================================

A tester calibrates the peaking code as the benches do: inject 4 fC, read the peaking time
on tout with ten high, and keep the code nearest 105 ns plus the buffer's delay at tt
(1.2 ns). The chip then runs with ten low and tout open.

Figures
-------

The table below holds every row that sign-off judges, with its limit and its value at each
of the five locked corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 70 C), ss_cold (1.62 V,
-20 C), ff_cold (1.98 V, -20 C) and fs_hot (fast NMOS, slow PMOS, 1.62 V, 70 C), each with
its resistor and capacitor corner. A blank cell is a corner that the row does not judge.
The last column says what was simulated.

- Channel rows run the whole channel with the core (CSA, feedback and pole-zero network) as
  extracted from its layout and the other blocks as schematics. This holds for enc and
  power too, which the specification allows on the schematic.
- The specification states the threshold spread on the schematic. threshold_spread_schematic
  gives it there: the threshold bench with every block as its schematic, the core included
  (signoff/schematic.toml), 0.309 fC. The locked threshold_spread row runs the same bench
  with the extracted core in place of the core's schematic, 0.221 fC.
- Core configuration rows run the extracted core with the schematic bias and shaper around
  it.
- Model rows come from the channel model, fitted at the same corner to transistor runs of
  the extracted core in the same bench (doc/model.rst).
- selftest runs the sequencer's RTL in ngspice's d_cosim against the transistors.
- logic rows run the RTL in Icarus, and flow rows the routed sequencer (doc/flow.rst).

The values come from the signoff runs of ``.ci/run`` (``make check``) on a clean clone of
commit b50c0a3 with an empty HOME, on 2026-12-24 with ngspice 45 and sky130A. The core and
schematic configurations ended in SIGNOFF PASS, and tilpz in SIGNOFF OPEN with only the three
rows of signoff/pending open (supply_step, overload_recovery and collection_mismatch), so the
channel is not signed off. ``make datasheet`` wrote the table and the plots from that run.

.. include:: datasheet_table.rst

The stretch row enc_stretch (500 e) is met at tt, ss_cold and ff_cold and missed at ss_hot
and fs_hot; it stays open in the pending list. baseline_shift is a stretch row with no limit
and is printed only.

Curves
------

Every plot is generated by tools/datasheet_plots.py (make datasheet) and says so in its
footnote.

.. image:: plots/pulses.png
   :alt: Pulses for 4 fC and 20 fC at every corner

The shaped pulse on out for 4 fC and 20 fC from the 10 pF detector at each corner, after
calibration, from the channel bench on the extracted core of the same run.

.. image:: plots/trim.png
   :alt: Peaking time and gain against the peaking code

Peaking time and gain against the peaking code at tt, from ``make trimsweep`` on the
schematic netlists (doc/trim_sweep.rst).

.. image:: plots/noise.png
   :alt: Output noise spectrum

The output noise spectral density with 10 pF at each corner, with the ENC of each, from the
noise bench on the extracted core of the same run.

.. image:: plots/model.png
   :alt: Model against transistors

One 4 fC hit at tt on the transistors (extracted core) and on the model fitted to them, from
the model bench of the same run.

Self-test
---------

A four-pulse burst on transistors, with the code held at 8, gives flag 0 at all five corners
and at the four crossings, and a 64-pulse burst on the model gives flag 0 at every corner.
With ith far above the test charge the flag stays at 1. doc/selftest.rst gives the rules,
the testbench cases and the figures, and the one case that fails: at ff_hot with the code
calibrated there, a burst started 10 us after inj_en.

Model
-----

The model's peak for one 4 fC hit is within 0.82% of the transistors' at tt and within
1.14% at every corner in the run above (doc/model.rst). Under the 1 MHz train of 20 fC hits
it gives a baseline shift of 1.79 mV at tt. 40 hits of the same train on the transistors
gave 1.15 mV against 1.67 mV from the model for the same hits (doc/baseline_shift.rst, make
baseline_shift). doc/model.rst gives the equations and the fitted parameters.

Not covered
-----------

- Only the core is drawn and extracted. The bias, shaper, comparator, injector and test
  buffer are simulated as schematics.
- The crossings meet every row but tbuf_off_current at ff_hot, and the DC table misses the
  plan's vgf headroom at sf_cold (doc/crossings.rst, doc/dc_table.rst). Both stay open in the
  pending list.
- Noise is from .noise at the operating point. ngspice's devices are silent in transient.
- Supply rejection, crosstalk between channels and the second gain range for large signals
  were not simulated.
