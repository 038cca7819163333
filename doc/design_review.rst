Design review
=============

The plan was read against the specification by reviewers who had no part in it: in three
passes before the first schematic (ordinary operation, limits and mode changes, budgets, rows
1 to 10), in a read of the first schematic's cases (rows 11 to 14), in a read of the plan after
first light with the measured figures beside it (rows 15 to 20), and in a read of the changes
proposed after it (three pole-zero copies, filters with a boot bypass, the test buffer; rows 21
to 28). The first three reads worked by hand; the last also ran operating points and .noise on
the schematic. The last column names the test or run that covers each row now, or says "not
yet" and why.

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
     - A trimmed RC product, one code table (doc/trim.rst), and calibration with the detector
       connected. The table has since been widened (row 16).
     - peaking row at every corner after calibration; the trim sweep at tt
       (doc/trim_sweep.rst), where a swapped code bit shows as a step out of order.
   * - 3
     - pfet_01v8 input pairs at vref have their tail 0.14 V short of headroom at ss_cold;
       small LVT pairs give 0.77 fC of threshold spread.
     - Serious
     - pfet_01v8_lvt pairs of at least 300 um2 each, pair capacitance in the phase margin.
     - DC table (doc/dc_table.rst) headroom rows at five corners and four crossings;
       threshold_spread (30 samples); shaper_stability; function at every corner; the crossing
       runs (doc/crossings.rst).
   * - 4
     - A threshold set as an absolute voltage does not follow the baseline (-0.9 mV/K): stuck
       high at -20 C, 2 fC hits missed at 70 C.
     - Serious
     - The comparator reference is vref + ith Rth, with ith a current pin. The sequencer counts
       rising edges inside its window and flags a hit already high when the window opens.
     - function row at every corner; the own row threshold_temperature (ith set once at
       27 C, hits at -20 and 70 C, at every corner); the logic bench's cases stuck_high,
       stuck_high_from_third_window and hit_high_as_window_opens (logic_bench).
   * - 5
     - The start-up figure had no value for a working bias: a beta multiplier starts before the
       ramp ends, and at ss_cold its current is only 0.66 to 0.76 of typical.
     - Serious
     - Time from the end of the ramp until the current last enters 10% of its own value at
       100 us, 0 if settled during the ramp, no figure below a third of the typical value.
     - startup row at every corner, and the planted fault fault_circuit_startup, which
       removes the start-up leg.
   * - 6
     - Mf's gate bias near or below ground with pfet_01v8, near 0 V with LVT at ss_cold.
     - Serious
     - pfet_01v8_lvt Mf with W/L at least 30, and a vgf budget of 0.1 V at every corner and
       crossing.
     - DC table (vgf at five corners and four crossings).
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
     - undershoot rows at every corner, and the own row undershoot_mismatch (every one of
       30 fixed-seed samples at tt within 1%).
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
       the own row pz_match_at_ith (signoff run with the extracted core: -0.07 mV at tt, within
       0.42 mV at every corner).
   * - 12
     - The sequencer counts edges per burst, so a weak channel giving 2, 0, 1 and 1 edges in
       four windows totals 4 and passes.
     - Serious
     - Count at most one hit per window, and flag the channel when a window closes without one.
     - The logic bench's cases edges_2_0_1_1, last_window_empty and second_edge_in_window
       (logic_bench); the planted fault fault_logic, which counts edges per burst and must
       fail logic_bench.
   * - 13
     - The self-test figures pass when the burst never runs or never finishes, because flag
       resets to 0 and 0 is a pass.
     - Serious
     - flag resets to 1, is set at each start, and is cleared only with done after a complete
       burst; no figure unless done is high.
     - The logic bench's cases reset_state, no_start, clock_stops and second_start_rearms
       (logic_bench) and its reset test (logic_reset); the selftest bench gives no flag
       figure unless done rises, and flags a dead channel (ith at 20 uA gave flag 1 at tt in a
       hand run of signoff sim).
   * - 14
     - A tester reads the peaking time on out, A2's unbuffered output; a 10 pF probe would
       slow it and add a pole in A2's loop, so the chip is calibrated to the wrong code.
     - Serious
     - A test buffer from out to its own pin, enabled for calibration, with a stated maximum
       load; calibration and A2's phase margin run with it loaded.
     - tbuf is built. The benches calibrate through tout with 10 pF on it and measure on out
       with ten low; own rows tbuf_delay, tbuf_off_load, tbuf_off_current and
       tbuf_calibration; shaper_loop with the buffer on.
   * - 15
     - Collection misses 97% at tt and at every slow corner: the CSA settles in 16 ns with
       10 pF while calibration leaves the shaper's own RC at 45 to 67 ns.
     - Serious
     - Unload csa_out: three pole-zero copies (Cpz 1.5 pF, Csh 0.3 pF, Rsh 333 kOhm); faster
       A1 and A2 so that calibration picks longer RC codes.
     - collection row at five corners on the extracted core; the collection table
       (doc/collection.rst, make collection_table); csa_stability at 0 and 10 pF.
   * - 16
     - The 4-bit table cannot keep every calibrated code within 1 to 14: code 0 would have to
       sit near 0.40 of nominal and code 14 then reaches only 1.0.
     - Serious
     - Derive the table after the speed fix, over fs_hot too, and widen it (0.43 to 1.40 of
       100 ns in 8.2% steps).
     - own row calibrated_code at every corner; the crossing runs (doc/crossings.rst).
   * - 17
     - The channel is not ready 50 us after power-up: the CSA load's gate filter rises with
       the supply, the CSA is off for about 190 us at ss_cold, and the vref filter needs 46 us.
     - Serious
     - Bypass every filter while the bias starts (boot), with charge injection under 1 mV.
     - own row ready at every corner (startup bench).
   * - 18
     - At fs_hot A2's pair has 29 mV across it, because its L 4 um mirror loads need 0.82 V;
       the gain falls to 3 mV/fC.
     - Serious
     - Mirror loads that need well under 0.65 V, second stages at the same density, the same
       check on A1, the comparator and tbuf.
     - DC table rows of each pair's own headroom at five corners and four crossings; every row
       at fs_hot.
   * - 19
     - tbuf had no bias and calibrated a different node.
     - Minor
     - ib_tbuf from the bias, on only while ten is high; calibration through tbuf into 10 pF; a
       row holds out's peaking to within 3 ns of a calibration on out.
     - own rows tbuf_calibration and tbuf_delay, tbuf_off_load, tbuf_off_current;
       shaper_loop with the buffer on.
   * - 20
     - The power and ENC budgets were stale.
     - Minor
     - Restate both from measured figures.
     - power and enc rows; the README's budget table.
   * - 21
     - A1's pair has 19 mV short of its 0.1 V at fs_hot, while its loads already pass a
       "W/L well above 5" rule.
     - Serious
     - State the rule as the load's gate voltage (about 0.6 V at most), and carry the load noise
       in the ENC ledger.
     - DC table pair rows (A1 and A2 at fs_hot and ff_hot); enc at every corner.
   * - 22
     - ib1 and ib2 filters built like vbp's would settle in about 22 ms at fs_hot (gates 0.5
       to 0.85 V below vdd) and have no bypass.
     - Serious
     - pfet triode filters with gates at vss, near 1 us, bypassed by boot.
     - own row ready at every corner.
   * - 23
     - Calibrating through tout moves out's peaking by a whole code step whenever the
       buffer's delay tips the choice.
     - Serious
     - Aim at 100 ns plus the buffer's delay at tt through tout, and read each trial's peak
       time as the vertex of a parabola rather than the largest of samples 0.1 ns apart, whose
       jitter of a few tenths of a ns had tipped tt and fs_hot by a whole step.
     - own row tbuf_calibration at every corner.
   * - 24
     - Collection at ss_cold still misses with three copies (96.6%), and 148 uW is left for the
       CSA and the faster op-amps together.
     - Serious
     - Run collection at all five corners before adopting three copies; raise the CSA's speed.
     - collection row at five corners on the extracted core; doc/collection.rst.
   * - 25
     - The ENC ledger treated Rsh as removable and under-counted it (154 e for the whole
       string at tt, fixed by the time constant, N and the stage gain).
     - Minor
     - Restate the ledger; filter the bias devices that feed ib1 and ib2.
     - enc at every corner; the noise bench's contributor list.
   * - 26
     - The test buffer needs about 0.5 mA as a plain follower to make 2 ns into 10 pF.
     - Minor
     - Size ib_tbuf for it.
     - tbuf_delay at every corner (the buffer became a looped follower at about 220 uA).
   * - 27
     - Moving the vbp and vcasp capacitors into the bias block references the CSA load's gate
       to a distant vdd.
     - Minor
     - Keep the filter capacitors in csa on its own vdd; only the strings and bypass switches
       move.
     - The drawn core holds the capacitors (LVS of core against its schematic).
   * - 28
     - Units of five fingers cannot be split into equal halves for a common centroid; the pz
       schematic held two dummy capacitors where the array needs five.
     - Minor
     - nf = 6 on Mf, the copies and the dummies, nf = 12 on Mr; five dummy units.
     - The drawn core (layout/core.tcl) and its LVS; core_pz_undershoot and core_gain.

Review of the margins beside the locked rows
--------------------------------------------

After the channel was signed off (bd0e378), a review ran the cases that a tape-out review runs
next to the locked rows, on the extracted core as the channel benches simulate it. Each case
below now has a row of the project's own or a recorded run. Figures are from ``signoff sim``
on the extracted core (2026-12-23) unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - Decay with 1 nA of 0.85 us at fs_hot and 1.79 us at ff_hot: the fs and ff
       pfet_01v8_lvt at 70 C carry about 27 nA at zero Vsg, so the diode replica sat at 3.4 mV
       and Mf's resistance was its own leakage.
     - Serious
     - Conductance replica: Mr held at about 22 mV of Vsd with a fixed Ir by a two-stage
       amplifier (fbias), which drives Mr's gate wherever the corner needs it. 4.0 to 7.3 us
       over the locked corners and the crossings.
     - decay (tt) and decay_corners (core); fbias_stability (core); fbias_settle; the DC
       table's vgf, vdr and vrx lines.
   * - 30
     - Collection under mismatch: 10 samples at ss_hot gave 96.79 to 97.50%.
     - Serious
     - The calibration aims at 105 ns: 97.14 to 97.70% (three attempts in doc/failures.rst).
     - collection_mismatch (10 samples, ss_hot); a recorded 10-sample run at sf_cold
       gave 96.86 to 97.66%, one sample under 97% (signoff/pending).
   * - 31
     - Undershoot under mismatch at fs_hot was never run: 12 samples reached 0.34%.
     - Minor
     - The undershoot mismatch row runs 30 samples at fs_hot too; at most 0.088%.
     - undershoot_mismatch at tt and fs_hot.
   * - 32
     - A 20 mV supply step moved out by -314 mV at tt, and a -20 mV step fired a hit.
     - Serious
     - The shaper's vref filter is referred to vss (res_high_po and MIM to vss). No hit fires
       now, but out still moves by 0.22 to 0.41 fC against 0.25 fC, through csa_out, because
       vbp and vcasp follow vdd by only 98 to 99%; not mended yet.
     - supply_step_hits (met) and supply_step (missed, signoff/pending) at every corner.
   * - 33
     - A 200 fC overload left out 76 mV (17.5% of a 20 fC peak) below its baseline at
       ss_cold, as A1 came off its rail.
     - Serious
     - A clamp from A1's first stage to its output keeps A1 out of deep saturation: the dip
       is at most 0.36% (fs_hot). With the feedback bias, a positive tail keeps out outside
       10 mV until 2.07 us at tt; not mended yet.
     - overload (met) and overload_recovery (missed at tt, signoff/pending) at every corner.
   * - 34
     - After a 1 ms supply ramp the channel was ready 150 us late at ss_cold: boot ended at
       1.43 V and the CSA stayed latched.
     - Serious
     - Boot waits for the supply to be in range and for the ramp to end.
     - ready_slow_ramp at every corner (5.1 to 8.4 us).
   * - 35
     - The injection capacitor's plate always sat on the shared tp_hi or tp_lo line: 1 mV of
       noise there put about 620 e into every channel.
     - Serious
     - Test mode pin inj_en; in use the plate sits on the channel's own vss.
     - injection_line at every corner; the planted fault fault_injection_line; selftest.
   * - 36
     - fbres's schematic named vdd as the n-well guard of the drawn row; no such guard is
       drawn.
     - Minor
     - The note now says what is drawn: the row's n-well on out with its own out tap.
     - Reading of xschem/fbres.sch against layout/core.tcl.
   * - 37
     - Mr sits 76 um from the Mf row's centroid.
     - Minor
     - Not moved: Mr needs its own n-well at vref, and the place beside the row's centre is
       held by the isolation string and C1. Left for the core's redraw at a 100 um pitch.
     - signoff/pending (core_mr_placement).
   * - 38
     - The channel benches simulated a merged extraction that gave 8.54 us of decay at
       ss_cold against 7.69 us on Magic's own.
     - Minor
     - Fingers merge only with the same width and junction geometry, into m copies of one
       finger; the two agree within 1.5% on the decay and the core's rows at every corner.
     - tests/test_merge_fingers.py; a recorded comparison (doc/failures.rst).
   * - 39
     - A row could pass on an operating point from ngspice's transient fallback without
       saying so.
     - Minor
     - Every post-processed bench and the model bench print optran_ops.
     - The figure optran_ops in each run's log.

Review of the feedback bias plan
--------------------------------

Before the conductance replica was built, one reviewer who had no part in the plan read it
against the specification and worked its cases by hand and with short ngspice runs of a
simplified loop. The findings and what became of each:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 54

   * - #
     - Finding
     - Severity
     - Outcome
   * - R1
     - A five-transistor OTA with a PMOS pair cannot drive Mr's gate above its tail node, so
       the loop stops at 0.52 V at fs_hot (decay 0.25 us).
     - Serious
     - Two-stage amplifier with an nfet_01v8_lvt common-source output. vgf reaches 0.616 V at
       fs_hot and 0.089 V at sf_cold (DC table).
   * - R2
     - At 10 mV of Vsd the amplifier's offset moves the decay by about 7% per mV.
     - Serious
     - Vsd of about 22 mV (2.5% per mV), a compromise with the loop speed of R3. A 10-sample
       run at ss_hot still spreads the decay with a sigma of 0.95 us (5.97 to 9.11 us),
       recorded in signoff/pending.
   * - R3
     - The loop settles over 0.2 to 1.5 ms after boot.
     - Serious
     - Boot holds vgr at vref and balances the amplifier; at 22 mV the Mr stage's gain is
       near 1, so a 2 pF Miller capacitor gives a 3 to 7 kHz crossover and 2 V/ms of slew.
       vgr settles within 350 us, and ready stays within 50 us (fbias_settle, ready).
   * - R4
     - Stability at 50 mV of Vsd would fall to 16 to 38 degrees with the plan's
       compensation.
     - Minor
     - 68 to 77 degrees at the locked corners and crossings (fbias_stability).
   * - R5
     - 1.23 nA per unit puts the decay low in the 4 to 6 us window.
     - Minor
     - Ir set for 5.5 us at tt on the extracted core.
   * - R6
     - Resizing Mf to W 140 um, L 1.4 um adds drain capacitance and needs a redrawn row.
     - Minor
     - Mf is not resized. vgf at sf_cold stays at 0.089 V against the 0.1 V budget, listed
       in signoff/pending.
   * - R7
     - Mr cannot sit at the row centre in out's n-well, and vdr should stay short.
     - Minor
     - Mr stays in its own well at the row's end; vdr and vgr leave the core as pins with an
       estimated 50 fF each.
   * - R8
     - The decay bench injects 1 fC, not 4 fC, and decay_corners did not exist yet.
     - Minor
     - The bench keeps 1 fC; decay_corners added to the core's configuration.
   * - R9
     - The ENC gain at fs_hot is smaller than planned, about 645 e.
     - Minor
     - 629 e at fs_hot (noise bench).
   * - 40
     - On every block's schematic the charge that fires hit spread by 0.658 fC at 1.62 V.
     - Serious
     - Stage 1 takes more of the gain; mirror-loaded comparator.
     - threshold_spread_schematic; threshold_spread.
   * - 41
     - After 20 us off, boot does not refire and ready fails; at ff_hot with its own code, a
       burst 10 us after inj_en flags a good channel.
     - Minor
     - Documents state both limits.
     - Not yet: no row holds either.
