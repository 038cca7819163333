Design review
=============

The plan was read against the specification by reviewers who had no part in it, in three
passes (ordinary operation, limits and mode changes, budgets), and later in a second read of
the plan and the specification. Each finding below was worked by hand; none came from a
simulation. The last column names the test or run that covers it now, or says "not yet" and why.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An nfet_01v8 input device gives about 515 e of flicker noise at tt and 565 e at ss_hot,
       so ENC reaches 690 to 745 e.
     - Serious
     - nfet_01v8_lvt input device (W 700 um, L 0.5 um), with a fall-back to a large nfet_01v8
       if the DC table shows vgf or stage 1 short of headroom.
     - enc row at every corner; the noise bench prints its largest contributors; the DC
       table (doc/dc_table.rst) for the decision rule.
   * - 2
     - Peaking time above 120 ns at the slow corners, because the RC product is 30% high there
       and the amplifiers add 15 to 40 ns; the old lowest trim code could not reach 100 ns.
     - Serious
     - tp_code[3:0] spans 0.45 to 1.2 of a 100 ns RC product in steps under 7%, one code
       table (doc/trim.rst), and calibration with the detector connected.
     - peaking row at every corner after calibration; the trim sweep at tt
       (doc/trim_sweep.rst), where a swapped code bit shows as a step out of order.
   * - 3
     - pfet_01v8 input pairs at vref have their tail 0.14 V short of headroom at ss_cold;
       small LVT pairs give 0.77 fC of threshold spread.
     - Serious
     - pfet_01v8_lvt pairs of at least 300 um2 each, pair capacitance in the phase margin.
     - DC table tail headroom at four corners and two crossings; threshold_spread (30 samples);
       shaper_stability; function at ss_cold. The crossing run at the slow-P skew is the
       sf_cold column of the DC table only; its transient benches are not run yet.
   * - 4
     - A threshold set as an absolute voltage does not follow the baseline (-0.9 mV/K): stuck
       high at -20 C, 2 fC hits missed at 70 C.
     - Serious
     - The comparator reference is vref + ith Rth, with ith a current pin. The sequencer counts
       rising edges inside its window and flags a hit already high when the window opens.
     - function row at every corner (the channel bench sets ith once from the 1 fC
       calibration). The run with ith fixed at 27 C across temperature, and the logic bench's
       stuck-high case, are not yet built (the sequencer is not built).
   * - 5
     - The start-up figure had no value for a working bias: a beta multiplier starts before the
       ramp ends, and at ss_cold its current is only 0.66 to 0.76 of typical.
     - Serious
     - Time from the end of the ramp until the current last enters 10% of its own value at
       100 us, 0 if settled during the ramp, no figure below a third of the typical value.
     - startup row at every corner. The planted fault that removes the start-up leg is not
       yet built.
   * - 6
     - Mf's gate bias near or below ground with pfet_01v8, near 0 V with LVT at ss_cold.
     - Serious
     - pfet_01v8_lvt Mf with W/L at least 30, and a vgf budget of 0.1 V at every corner and
       crossing.
     - DC table (vgf at four corners and the sf and fs crossings).
   * - 7
     - A diode-connected vref copy sits 4 to 10 mV away from the CSA input, and each mV costs
       about 1.2% of pole-zero ratio.
     - Minor
     - vref from a 1/20 replica of the whole CSA amplifier in unity feedback; 2 mV budget.
     - The undershoot bench prints v(in) - v(vg1), held to 2 mV by the own row pz_match_at_ith;
       undershoot rows.
   * - 8
     - A1 at 20 uA and an unfiltered vref add 190 to 250 e and 70 to 170 e.
     - Minor
     - A1 first stage at 100 uA; vref filtered by an RC of at least 10 us.
     - enc and enc_stretch rows; the noise bench's contributor list.
   * - 9
     - Leakage shortens the decay, and small LVT units mismatch by 5.7 to 6.8%.
     - Minor
     - Mf units of at least 180 um2; pole-zero budget restated.
     - undershoot rows at every corner. The 30-sample mismatch run of the undershoot bench is
       not yet run.
   * - 10
     - The peak gain follows the MIM corner (22.2 mV/fC at the cap-high corners).
     - Minor
     - None needed: function_tt is held at typical only, and each bench converts to charge
       with its own corner's gain.
     - function_tt; channel and threshold benches measure their own gain.
   * - 11
     - The threshold current returns through Rth into vref, the replica output (about
       2.2 kOhm), and would move it by 2.2 mV at 1 uA and 8.9 mV at 4 uA, spoiling the
       pole-zero match and shifting the baseline with rate.
     - Serious
     - The comparator mirrors ith and sinks an equal copy out of vref, so no net current enters
       it.
     - The undershoot bench runs at ith = 4 uA and prints v(in) - v(vg1), held within 2 mV by
       the own row pz_match_at_ith (signoff run on the schematic: -0.16 mV at tt, within 0.19 mV
       at every corner).
   * - 12
     - The sequencer counts edges per burst, so a weak channel giving 2, 0, 1 and 1 edges in
       four windows totals 4 and passes.
     - Serious
     - Count at most one hit per window, and flag the channel when a window closes without one.
     - Not yet: the sequencer is not built. The rule is in its pending row, with the 2, 0, 1, 1
       case for the logic bench.
   * - 13
     - The self-test figures pass when the burst never runs or never finishes, because flag
       resets to 0 and 0 is a pass.
     - Serious
     - flag resets to 1, is set at each start, and is cleared only with done after a complete
       burst; no figure unless done is high.
     - Not yet: the sequencer and the selftest bench are not built. The rule is in their
       pending rows.
   * - 14
     - A tester reads the peaking time on out, A2's unbuffered output; a 10 pF probe would
       slow it and add a pole in A2's loop, so the chip is calibrated to the wrong code.
     - Serious
     - A test buffer from out to its own pin, enabled for calibration, with a stated maximum
       load; calibration and A2's phase margin run with it loaded.
     - Not yet: no test buffer is built. The benches calibrate on out loaded only by the
       comparator and wiring, as in use. Listed in signoff/pending.
