Design failures
===============

Each note gives what was seen, its cause and the fix. They come from hand runs of single
blocks and from the channel benches, on the schematic netlists unless a note names the
extracted core.

vref offset from single-finger replica devices
  The vref replica sat about 2 mV away from the CSA input, which alone used the whole
  pole-zero budget. Cause: the replica used nf = 1 devices against the multi-finger CSA
  devices, and the kit's models give an nf = 1 device about 4% more current per finger.
  Fix: every matched device, replicas and bias units included, has nf of 2 or more with the
  same finger width.

Long narrow NMOS with no model at ss
  A vbp filter device of W 0.42 um and L 20 um stopped the operating point at ss with a
  model parameter error (negative Pclm). Cause: the edge of the kit's binning. Fix: W 0.5 um.

Channel length over 20 um
  Devices longer than 20 um fall outside the model bins. Fix: long resistive devices are made
  of several 20 um devices in series.

CSA load noise copied from the bias
  The noise of the bias diode that sets vbp reached the CSA input through its 40-finger load,
  worth well over 100 e. Fix: vbp reaches the load gates through a series string of long
  NMOS devices with about 4 pF of PMOS gate capacitance, and the load runs at L 4 um, which
  lowers its own gm and flicker noise.

Cascode bias noise at the CSA output
  The first channel run gave 1125 e at tt. The noise bench's contributor list put the bias
  block's mirrors and resistors on top. Cause: vcasn and vcasp were unfiltered, and their
  noise moves the drains of the short-L input device and of the load, whose output
  resistance turns it into current. Fix: each cascode gate is fed through eight long NMOS in
  triode and about 7 pF of MOS gate capacitance inside csa. ENC at tt fell to 636 e.

Channel gain 10% low
  The first channel run gave 22.4 mV/fC at tt, under the 22.5 mV/fC floor of function_tt.
  Cause: the CSA's effective feedback capacitance (Cf plus Mf's drain-to-well junction) and
  the ballistic deficit with 10 pF, neither of which is in the ideal gain formula. Fix: R2
  below the 29.4 kOhm of the formula. It is now 25 kOhm (stage 2 gains 8.0), which also
  makes up for the slower op-amps of the offset fix below.

Baseline offset from the op-amp mirror loads
  A 30-sample run of the threshold bench at 1.62 V gave baseline offsets of -45 to +63 mV
  and a threshold spread of 0.75 fC, against 0.5 fC. Cause: the NMOS mirror loads of A1 and
  A2 were small (12.5 um2 and 2 um2 at L 0.5), so their mismatch, times their gm over the
  pair's gm, dominated each op-amp's offset. The same devices gave about 430 e of noise.
  Three attempts were run:

  - L 4 loads in both op-amps cut the noise, but took A2's phase margin to 35 degrees, and
    the Miller capacitors that restored it slowed the shaper until calibration reached code 1
    at tt. Rejected.
  - L 1 loads in A1 and L 2 in A2, A1's output stage at 20 uA for its second pole, A2's tail
    at 20 uA: 0.53 fC, and the trim range held.
  - L 2 loads in A1 and L 4 in A2, with 0.35 and 0.45 pF Miller capacitors: 0.44 fC, met.
    The slower op-amps push calibration to shorter codes, which costs about 1% of
    collection.

CSA load at the edge of saturation
  The first bias left the CSA's load drain only 0.45 V below vdd at tt and 0.3 V at ss_cold,
  against a saturation voltage of 0.42 V, so the PMOS side of the output had little output
  resistance and the CSA's loop gain sagged. Cause: the pfet_01v8 cascode needs about 1.25 V
  of gate drive, which pushed vcasp to within 0.1 V of ground. Fix: LVT cascodes in csa and
  in the bias replica, and 150 kOhm in the vcasp leg, so the load drain sits about 0.7 V
  below vdd at tt and 0.5 V at ss_cold (doc/dc_table.rst).

Comparator ringing near the trip point
  With the input within about 10 mV of the reference, the comparator oscillated at about
  4 MHz at ss_cold and sf_cold. Cause: the gain stage's swing reached the bias gates through
  the current-source mirror, and the input pair kicked back onto thr. Fix: 2 pF from ib to
  vdd, and 2 pF from thr to vref.

Threshold search by DC sweep
  The first threshold bench found the trip point with a DC sweep of the reference. Near the
  trip each point needed gmin stepping, and a 30-sample run had not finished after 10
  minutes. Fix: a slow transient ramp of the reference, 12 mV/us, with the detector quiet.

Threshold ramp counted the detector's hit
  The first ramp of the threshold bench found hits starting 19 mV below the baseline. Cause:
  the detector's gain-measurement hit at 2 us was still in the deck, and it fired the
  comparator during the ramp. Fix: the ramp run turns the detector off with the same
  parameter that turns the ramp on.

Calibration state lost between runs
  The calibration search lost its last two results. Cause: ngspice makes a new vector in the
  current plot, and 'destroy all' removed the plot of each trial run. Fix: every vector of
  the search is made before the first run, in the constant plot.

Small hits lost beside a large one
  The channel bench's measurement missed the 2 fC hit of its sequence. Cause: a current
  pulse was taken where it exceeded 10% of the largest pulse, and 2 fC is exactly 10% of
  20 fC. Fix: 2% of the largest, with each pulse widened until the current falls to 0.1%.
  A test case with 4, 2 and 20 fC hits covers it.

Slow injection at ss_cold
  At ss_cold the calibration's injected pulse peaked about 25 ns later than a detector pulse
  of the same charge, so calibration chose a code that was too short. Cause: the benches held
  tp_hi near 0.9 V, where at 1.62 V and -20 C neither device of the injector's transmission
  gate conducts well, so the switch and Cinj formed an RC of tens of ns. Fix: the benches hold
  tp_hi and tp_lo at 0.5 and 0.4 V, where the NMOS is fully on, and the pin table states
  0 to 0.6 V.

Comparator kickback on out
  The trim sweep at tt showed tp barely moving for codes 0 to 7 and then jumping by 23%.
  Cause: when the comparator switched, its 0.65 pF input pair kicked about 2 mV onto out
  near the peak, which gave the flat top two humps, and the peak jumped from one to the
  other. The sweep with the comparator held off (ith 10 uA) stepped evenly, which confirmed
  it. Fix: a res_high_po resistor between inp and the pair inside disc. 20 kOhm left steps
  of 10 and 18%; 60 kOhm leaves at most 6.8%. The lighter load on out then took A2's phase
  margin to 53 degrees at ff_cold, and its Miller capacitor went from 0.35 to 0.45 pF.

Test buffer too slow as a plain source follower
  A PMOS LVT follower with a current source from vdd added 2.0 ns to the peak with 10 pF on
  tout even at 350 uA and W 1000 um, because the delay is about C/gm and 10 pF asks for near
  7 mS. Fix: a shunt NMOS (M2) closes a loop around the follower M1, so M1 runs at a fixed
  current and the loop gain divides the output resistance. 200 uA then gives 0.9 to 1.8 ns.

Test buffer loop peaking
  The first loop, with only the output resistance of M1 and of the x sink at x, peaked by
  9 dB at tt. Cause: the loop gain was so high that the pole at x came below twice the unity
  gain frequency. Fix: a diode MD at x, one finger of M2, which sets the gain from tout to x.
  In a hand run of the buffer alone the response peaks by at most 3.6 dB (ff_cold).

Test buffer follower in triode at fs_hot
  With M1 at L 0.35 and 20 uA, tout sat only 0.17 V above out at fs_hot, M1 had no Vsd left
  above x, and the gain from out to tout fell to 0.68. Fix: M1 at L 0.5 and about 60 uA, so
  its Vsg is higher. M1 keeps 0.13 V of headroom at fs_hot.

Comparator input pair out of saturation at fs_hot and ff_hot
  The DC check of the comparator pair gave a headroom Vds - Vdsat (both in magnitude) of
  -0.05 V at fs_hot and -0.03 V at ff_hot, and about 0.12 V at tt and ss_hot. Cause: the
  pair ran deep in weak inversion (W/L 2457), so its Vsg fell to about 30 mV when hot, while
  the NMOS load diode still needed 0.54 V. Fix: the pair at W 215 um, L 1.4 um (the same 301
  um2, W/L 154) and loads of twice the width. The pair now keeps 0.175 V at fs_hot and at
  least 0.4 V at the other locked corners.

A bench parameter that signoff cannot raise
  shaper_loop run with --at ten=1 gave the same phase margin as with ten low. Cause: signoff
  writes its parameters ahead of the deck, and the fixture's own .param came later and won.
  Fix: shaper_loop runs A2's loop a second time with ten high itself, and pm_deg is the lowest
  of the three loops.

Gain collapse when hot with fast NMOS
  At fs_hot (and at ff with 1.98 V, 70 C, passives low) the channel gain fell to 3 to 6 mV/fC,
  out's baseline sat above the 1 fC threshold and the channel bench missed every hit. Cause:
  A2's PMOS pair had 29 mV across it, because its nfet_01v8 mirror loads at L 4 um needed
  0.82 V of gate drive with the inputs at vref. A1's pair had about 0.14 V. The DC table
  checked the tail device only. Fix: both op-amps' mirror loads are nfet_01v8_lvt at L 0.5 um
  with res_high_po source resistors (60 to 70 mV), which hold the mirror node at 0.55 to 0.60
  V, and each output stage runs at its loads' current density. Every pair now keeps at least
  0.125 V of its own (fs_hot), recorded in doc/dc_table.rst.

Trim range spent at the slow corners
  Calibration picked code 0 at ss_hot, ss_cold, sf_cold and tt with passives high, and code 0
  still peaked at 105 ns at fs_hot. Cause: A1 and A2 added 33 to 47 ns, so the shaper's own
  RC had to fall to 45 to 67% of nominal. Fix: faster loops (crossovers 44 and 43 MHz at tt,
  from 31.6 and 25 MHz) and a code table derived with fs_hot included, 0.43 to 1.40 of 100 ns
  in 8.2% steps. Calibration now picks codes 3 to 13 at every corner and crossing.

Slow power-up
  After the 10 us ramp the CSA current reached 1% of its DC value only 179 us later at tt and
  259 us at ss_cold. Cause: the vbp filter's gate capacitors sit on vdd, so the ramp lifted the
  load's gate with the supply and the filter had to discharge through 2.4 Mohm; the vref
  filter alone needs about 46 us. Fix: the bias makes boot, high until about 15 us after its
  core starts, which closes a transmission gate across each filter's series string (vbp,
  vcasp, vcasn, vref, ib1, ib2). Charge injection at release was at most 0.4 mV on every node
  in hand runs at the five locked corners.

CSA latched at the rail during power-up at ss_cold
  With the bypasses, the CSA still sat at the rail 100 us after the ramp at ss_cold. Cause:
  C1, 2 pF from vgf to out, lifted vgf with out, so Mf stayed off, and the 6.7 nA that sets vgf
  could not pull it down for milliseconds. Fix: ib_fb carries 10 uA more while the boot timer's
  capacitor is low, and stops at about half the boot time so that it does not load vref.

Decay time constant too long
  The CSA's decay time constant with 1 nA of leakage was 7.3 us at tt (6.6 us in the core's
  own decay bench) against "near 5 us". Cause: Mr ran at 5 nA. Fix: fbres divides ib_fb by 15
  in place of 20, so Mr runs at 6.7 nA; the decay bench gives 5.0 us on the schematic and 5.5
  to 5.7 us on the extracted core, where the wiring and Mf's drain junction add about 10% to Cf.

Charge collection with the detector
  With calibration, the peak with 10 pF on in was 96.3% of the peak without it at tt, 94.2% at
  ss_hot and 92.6% at ss_cold, against 97%. Four attempts were made:

  - The 2 pF capacitor on vgf returned to out in place of vss, so the Mf gates follow out
    during a pulse: about +1%, 96.3% at tt and 92.6% at ss_cold.
  - Three pole-zero copies in place of six (Cpz 1.5 pF, Csh 0.3 pF, Rsh 333 kOhm), which halves
    the Cpz on the CSA's output: 98.1% at tt, 97.1% at ss_hot, 96.6% at ss_cold with the old
    op-amps.
  - Faster op-amps, so that calibration picks longer RC codes (trim range note above): 98.1%
    at tt and 97.4 to 97.7% at the slow corners on the schematic, 97.05 to 97.84% on the
    extracted core.
  - 200 kOhm between Mr and vgf, so that Mr's 3 pF of gate leaves the CSA's load: the CSA's
    settling time constant with 10 pF fell from 14.0 to 10.4 ns at tt, but collection moved by
    less than 0.3% either way (fs_hot +0.29%, tt -0.16% on the extracted core). Runs with 5, 10
    and 20 pF of detector give losses of 1.0, 2.1 and 5.5%: at 10 pF the loss grows about in
    proportion to the detector, so it is set by the CSA's loop gain near 1 MHz (about 60 dB),
    not by its settling alone. Raising vcasn or lengthening the NMOS cascode did not help.

  Met at every locked corner on the extracted core, with the least margin at ss_hot.

No operating point at some corners
  With the new bias and comparator, the power bench at ss_cold gave 5 uW: Newton, gmin
  stepping and source stepping all failed, and ngspice's fallback, a 10 us transient, stopped
  half way through the start-up. Cause: vgf, fed by a few nA, and the filters' strings leave
  high-impedance nodes that the solver cannot place from ground. Fix: the benches give vgf a
  first guess of 0.25 V, and where Newton still fails ngspice's fallback ramps the supplies
  over 20 us and runs 400 us, as the power-up that the startup bench checks.

Calibration through the test buffer picked the next code
  Calibrating on tout picked code 6 at tt where a calibration on out picked 7, 2.3 ns apart.
  Cause: the buffer delays the peak by 1.2 ns and the codes are 4 to 8 ns apart, so any peak
  near the middle of two codes tips over. Fix: through the buffer the calibration aims at
  100 ns plus the buffer's delay at tt, 101.2 ns; both calibrations then pick the same code.

Calibration read its peak on a 0.5 ns grid
  An ideal CR-RC case that peaks 1.2 ns later on tout read only 1.0 ns later. Cause: the trial
  transients were written every 0.5 ns, and a broad peak's maximum falls on either of two
  points. Fix: the trials are written every 0.1 ns with the internal step held to 0.5 ns, so
  they take no longer.

Extracted core six times slower to simulate
  The collection bench took 3 min 55 s at tt on the extracted core against 36 s on the
  schematic. Causes: the calibration's first fix above wrote its trials every 0.1 ns without a
  maximum step, which forced 0.1 ns steps, and Magic extracts every finger as its own device
  (291 in core). Fix: the internal step of the trials is bounded at 0.5 ns, and the benches
  simulate a copy of the extracted netlist with parallel fingers merged and every capacitor
  kept (tools/merge_fingers.py): 45 s.

Planted layout fault not seen by the undershoot row
  A Cpz unit left unconnected gave no undershoot in the core's pole-zero bench, only a
  positive tail of 0.4%. Cause: two Cpz units against three copies over-compensate, which
  leaves a tail of the other sign, while the stage-1 step falls by a third. Fix: the core's
  own gain row (20 to 35 mV/fC at a fixed code) catches it at every corner.

Threshold stuck high at 70 C with a threshold set at 27 C
  With the first shaper, the channel bench with ith set at 27 C and run at 70 C at tt kept hit
  high and missed every hit. Cause: A2's headroom when hot (the first note above) moved out's
  baseline. Fix: the new op-amps; the own row threshold_temperature now runs at every corner.

Bias core halved
  Cutting the bias core to 5 uA a branch raised ENC by 12 e at tt (710 e at ss_hot), and a
  first filter on the sinks' gates slowed start-up at ss_cold from 3.1 to 9.9 us, while a
  lighter one let the ss_cold operating point fall back to a transient one. Fix: a 3.4 pF
  filter on the sinks' gates through two triode devices, which puts ENC below its old value.

Boot trigger current and a weak bypass
  The boot trigger drew about 50 uA while its input crossed the threshold (fix: L 2), and the
  standard-Vt bypass on vcasn conducted too little at 1.62 V, so vcasn lagged 4 mV at release
  (fix: LVT transmission gates).

A2 slewing at ss_cold
  With A2's output stage cut to 24 uA, collection fell to 76% at ss_cold and vg2 left its
  virtual ground by 120 mV. Cause: the output stage must source R2's current as well as its
  load. Fix: back to 36 uA, with the power found in other currents.

A2 pair too large
  A2's pair at W 200, L 3 (600 um2) took its loop to 15 MHz with 43 degrees. Cause: the pair
  capacitance at vg2 and R2 put a pole in the feedback. Fix: 480 um2 (W 240, L 2), and an output
  device without a source resistor.

A1 systematic offset
  Without a source resistor on A1's output device, vg1 - vref reached -1.0 mV at fs_hot and
  ff_hot, half of the 2 mV pole-zero budget. Fix: the output device at the loads' current
  density with its own resistor: +0.2 to +0.3 mV.

A fallback operating point leaked into the next analysis
  After ngspice had needed its transient fallback for one operating point, the next transient
  of the same deck (undershoot at ss_cold, the 70 C run of the temperature bench at fs_hot and
  ss_hot) started from every node at 0 V, and the figures came from a channel still powering
  up. Fix: every deck resets the circuit before each analysis that follows another one.

Device probes on the extracted core
  The startup bench read the CSA's input current as the drain current of xcsa's M1, and the
  CSA loop bench injected into the replica's inner node xcsa/cascr. On the extracted core the
  devices are renumbered and the net is xcsa_cascr, so both benches failed (ngspice crashed on
  the loop bench). Fix: the channel is a core and a periphery subcircuit, and the startup bench
  places them itself with a meter on the core's supply, which carries exactly the CSA's load and
  input current. The replica's loop moved to the core's own configuration, which always runs
  the extracted netlist.

Calibration through the buffer still tipped by a whole step
  With the target at 100 ns plus the buffer's 1.2 ns, calibration through tout and on out
  still picked different codes at tt and fs_hot on the extracted core (-5.1 and +5.0 ns). Cause:
  each trial's peak time was the largest of samples written every 0.1 ns by linear
  interpolation between steps of up to 0.5 ns, so a peak's time jittered by a few tenths of a
  ns, about the margin between two codes' distances to the target. Three attempts:

  - Target 100 ns through the buffer: -2.3 ns at tt, where the buffer's delay alone tipped the
    choice.
  - Target 101.2 ns: -5.1 ns at tt and +5.0 ns at fs_hot.
  - A 5-bit table (32 codes in 3.9% steps, so that a tip moves out by less than 3 ns): met at
    every locked corner, but the 32-tap strings and their off switches add about 1 ns of delay,
    calibration then picks about 1% less RC, and collection at ss_hot fell from 97.06% to
    96.92% on the extracted core. Not adopted.

  Fix: the 4-bit table, with each trial's peak time taken as the vertex of a parabola through
  the largest sample and the points 5 ns either side. Both calibrations now pick the same code
  at every locked corner.

Crossing runs
  make crossings (doc/crossings.rst) met every row but two, and make dctable missed one
  budget. These stay listed in signoff/pending:

  - tbuf_calibration at tt with passives high: the two calibrations picked codes 4 and 5,
    -5.7 ns apart. Out's peaks at the two codes sit within 0.02 ns of the middle between them,
    and the buffer's delay there (1.33 ns) differs from the 1.2 ns that the target allows for.
    The 5-bit table that would cap such a tip at 2.5 ns costs collection at ss_hot (above).
  - tbuf_off_current at ff_hot: 19.8 nA against 10 nA, the subthreshold leakage of the
    buffer's 200 um source and 60 um LVT shunt at 70 C and 1.98 V. It is 0.002% of the
    channel's current; not mended.
  - vgf at sf_cold: 0.086 V against the 0.1 V budget. vgf sits one Vsg of Mr below vref, and
    that Vsg is fixed by the current density that sets the decay, so raising vgf there by 15 mV
    would lengthen the decay at tt by about 1.6 times, past 6 us. The channel's rows hold at
    sf_cold.

Comparator kick in the trim sweep
  The trim sweep at tt steps by 10.5% from code 5 to 6, against 8.2% in the RC products.
  Cause: the comparator, whose 1 fC threshold the 4 fC pulse crosses near its peak, still
  kicks out when it switches, and the kick shifts which hump of the flat top is highest. It
  lies away from the calibrated code at every corner; not mended.

Conditional fixture line stopped every kit model
  A `.if (sequencer == 0)` block in the shared fixture, meant to leave inj_sel to the
  sequencer in the selftest bench, made ngspice report undefined parameters (rrdl, crdlp1
  and others) in the kit's model files, and no bench ran. Cause: ngspice evaluates the
  parameters of a netlist .if before the kit's own parameters are defined. Fix: no .if; the
  fixed low drive of inj_sel moved to its own file, benches/lib/select.sp, which every bench
  but selftest includes.

Baseline train as one PWL source stopped ngspice
  The first transistor run of make baseline_shift drove the 40 hits of the train from a
  single PWL current source. ngspice stopped 11 us into the train with "breakpoint in the
  past" and too many iterations without convergence, and the run gave no figure. Fix: one
  pulse source for each hit, the same 10 ns pulse as the model bench's, after which the
  run took 3.5 minutes.

Nested Icarus file list not found
  When the sequencer testbench's channel.f first named the model's file list as
  src/model/model.f, iverilog stopped with "unable to read nested command file
  (tests/rtl/src/model/model.f)" and the logic bench gave no figure. Cause: Icarus reads a
  nested command file relative to the file that names it, while source lines stay relative
  to the working folder. Fix: channel.f names ../../src/model/model.f.

Merged fingers slower at the slow corners
  The decay bench gave 8.54 us at ss_cold on the merged netlist that the channel benches
  simulate, against 7.69 us on the extraction that the core's configuration signs off.
  Cause: tools/merge_fingers.py wrote a 15-finger mirror of 1 um fingers (the ib_fb divider
  that sets Mr's current) as one device of w 15 and nf 15. The kit's corner models scale
  each device's threshold shift by a term in 1/w and read w as the whole instance's width,
  so the merged mirror carried 5.82 nA against 6.44 nA at ss_cold. A second, smaller error
  came from averaging the junction geometry over fingers: BSIM4 clips each side's
  perimeter after taking off the gate edge, so an end finger with no source of its own
  cannot be averaged with its neighbours (6.98 against 7.20 us at ss_hot). Fix: only
  fingers of the same width and junction geometry are merged, into one finger with
  m and mult set to the count. The two netlists now agree within 1.5% on the decay and
  within 0.002 points on the core's other rows at every corner (signoff sim of decay,
  core_pz and replica_loop with signoff/core.toml and with a copy pointing at the merged
  netlist, 2026-12-23).

Shared injection line into every input
  With the injection capacitor's bottom plate always on tp_hi or tp_lo, 1 mV of noise on
  tp_hi put about 620 e into every channel of a chip at once, since the lines are shared.
  Fix: a test-mode pin, inj_en. While it is low, the plate sits on the channel's own vss
  through its own switch and both line switches are off. A 10 mV step on tp_hi now moves out
  by 1.3e-8 fC at tt (injection_line), against 0.99 fC with inj_en high. Entering test mode
  moves the plate by tp_hi, so the self-test raises inj_en 10 us before its burst.

Feedback decay of 0.83 us at fs_hot
  The decay with 1 nA of leakage was 5.4 us at tt but 0.83 us at fs_hot and 1.79 us at
  ff_hot (extracted core). Cause: at 70 C the kit's fs and ff pfet_01v8_lvt have the lowest
  threshold of the corners, and a Mf-sized device carries about 27 nA at zero Vsg. The
  diode replica then sat at 3.4 mV of Vsg and could not turn Mf down; no diode at a fixed
  current reaches a gate above its own source. Fix: a conductance replica. Mr's drain is
  held below vref by a fixed Vsd while it carries a fixed Ir, and a two-stage amplifier
  (xschem/fbias.sch) drives Mr's gate, so the gate follows Mf's threshold to wherever the
  corner puts it, above vref at fs_hot. The decay now spans 4.0 to 7.3 us over the five
  corners and the four crossings (decay_corners).

Replica amplifier that could not reach the hot corners' gate voltage
  The first plan drove Mr's gate from a five-transistor OTA with a PMOS pair. Its output
  cannot rise above the pair's tail node, which at fs_hot sits only a few tens of mV above
  the inputs, while vgf must reach about 0.13 V above vref there. A hand run of the plan
  stopped at 0.518 V with a decay of 0.25 us. Fix: a second stage, an nfet_01v8_lvt common
  source with a PMOS current-source load, which reaches from below 0.1 V to well above vref.

Replica loop too slow for the ready row
  With Mr at 50 mV of Vsd and a 10 pF Miller capacitor, the loop crossed over near 2.5 kHz
  and its output slewed at about 0.2 V/ms. After boot vgr first fell by 0.2 V, because the
  bias block's feedback boost still multiplied ib_fb by a hundred during boot and the
  amplifier left boot saturated, then climbed back over about 1 ms. Mf conducted far too
  much meanwhile, and with the 0.2 mV between in and vg1 the copies moved out by several mV:
  ready was 310 us at fs_hot and 122 us at ss_hot, and the operating point at ss_cold came
  from a dead bias. Fix: the boost goes, boot ties vgr to vref and x to the mirror's gate so
  that the amplifier leaves boot balanced, and Mr runs at about 22 mV of Vsd, where its gain
  from gate to drain is near 1, so a 2 pF Miller capacitor still leaves 70 degrees and vgr
  slews at about 2 V/ms. ready is now 14 to 43 us and vgr settles within 350 us
  (fbias_settle).

Collection under mismatch at ss_hot
  Ten fixed-seed samples at ss_hot gave 96.79 to 97.50% against 97%, with the nominal at
  97.05%. The spread comes from mismatch in the CSA and shaper, not from the calibration's
  code, since nine of the ten samples chose code 4. Three attempts, each 10 samples at ss_hot
  with the extracted core (signoff sim signoff/tilpz.toml collection --corner ss_hot):
  (1) the feedback bias above, unchanged CSA: 96.85 to 97.46%, sample 3 under;
  (2) the CSA at 425 uA (17 units in the vbp mirror, 1.375 mW at tt): 96.99 to 97.65%,
  sample 3 still under, and too little power left for the other fixes, so it was undone;
  (3) the calibration aims at 105 ns in place of 100 ns, which puts the slow corners on the
  next code where the CSA's late charge is collected: 97.14 to 97.70%, met. Peaking after
  calibration is then 102.5 ns at tt and 106.8 ns at ff_cold, where the code is 14.

Channel late after a slow supply ramp
  With a 1 ms ramp the channel was ready 46 us after the ramp at tt, 99 us at ss_hot, 150 us
  at ss_cold and 101 us at fs_hot. Cause: boot ended about 15 us after the bias core started,
  while vdd was still low (1.43 V at ss_cold). At ss_cold the CSA could not yet leave its
  rail, the boost ended with vgf still high, and the CSA stayed latched until 1067 us. At
  every corner the filters, released during the ramp, lagged the rising supply (vref_f by
  33 mV at tt), and relaxed only after it. Fix: the bias holds the boot timer's capacitor
  empty until vdd is in range (1.48 V at ss_cold), so that boot runs once the CSA can
  settle, and a ramp detector keeps boot high while vdd rises faster than about 0.8 mV/us.
  A latch on boot_b stops the detector from raising boot again after a supply step. The
  feedback boost has since gone with the conductance replica, whose boot holds vgr at vref.
  After a 1 ms ramp the channel is ready within 9 us at every locked corner
  (ready_slow_ramp, 5.1 to 8.4 us with the feedback bias).

Operating point of the startup benches
  With the supply detectors in the bias, Newton, gmin stepping and source stepping all
  failed at ss_cold in the startup bench, whose supply was a ramp from 0 V (and at tt and
  ff_cold with earlier versions of the detectors). ngspice's fallback transient took the
  ramp's value at time zero and returned a channel with no supply. Fix: the startup benches
  hold vdd at its dc value for the operating point and turn it into the ramp with alter
  before the transient.

Supply step through the vref filter
  A step of 20 mV on vdd with the channel idle moved out by -314 mV at tt, and the step back
  down fired a hit at a 1 fC threshold at tt and ss_cold. Cause: the capacitors of the
  shaper's vref filter were PMOS gates with source, drain and well on vdd, so vref_f, and
  with it vg1 and A2's reference, followed vdd and relaxed back over about 20 us. The
  triode string of the filter also had its gates on vdd, and its gate capacitance carried
  about 1.3 mV of a step into vref_f at ff_cold. Fix: the filter is ten res_high_po pieces of
  250 kOhm and two MIM plates of 3.2 pF to vss (12 us at ff_cold), so nothing in it is tied
  to vdd. The supply_step bench holds it. The shaper's own share is now about 0.1 fC, but the
  bench still reads 0.22 to 0.41 fC. The rest comes from csa_out, which steps by about
  0.5 mV because vbp and vcasp follow vdd by only 98 to 99%. In a hand run at the five
  corners, with the CSA's vbp and vcasp pins driven to follow vdd exactly, the same steps
  gave 0.09 to 0.18 fC, so the row stays missed until the bias holds them to vdd.

Overload recovery of A1
  After a 200 fC hit, out dipped 76 mV below its baseline at ss_cold (17.4% of a 20 fC peak)
  and under 1.5 mV at the other corners. Cause: A1 and A2 both sit on a rail for about
  0.3 us. A2's input pair then drags the shared vref_f down by up to 50 mV through the gate
  capacitance of its reference device, and A1's first stage winds up to 1.35 V. At ss_cold,
  A1 came off its rail before A2 did, settled on the dragged reference, and overshot by
  155 mV when vref_f came back, after A2 had already left its rail. Fix: a clamp device
  (nfet_01v8_lvt, W 10 um, L 0.15 um) from a1_first to a1out holds the first stage under
  about 1 V and a1out above 0.24 V while A1 is on its rail. The overshoot is 5 to 16 mV and
  vref_f moves by 13 to 20 mV. The overload bench gives at most 0.49% (fs_hot), all of it a
  blip of 2 mV at the edge of the hit.

Overload tail with the feedback bias
  With the diode replica, out was back within 10 mV of its baseline 1.01 us after a 200 fC
  hit at tt. With the conductance replica it takes 2.07 us: out carries a positive tail, 31
  mV 1 us after the hit. The likely cause is that vgr is now the output of an amplifier
  rather than a diode, so the hit's 0.4 V on csa_out moves Mf's gate through C1 and the
  isolation string and the gate recovers slowly. This is not mended yet and stays in
  signoff/pending.

Threshold spread on the schematic
  The threshold bench gave 0.375 fC on the extracted core, but on every block's schematic
  the same 30 samples at 1.62 V gave 0.511 fC, and the charge that actually fired hit
  spread by 0.658 fC. The extracted core draws other random numbers at the same seeds, and
  the bench divided the static margin by out's gain, which leaves out how much more charge
  the comparator needs. Causes and fixes:

  - out's baseline spread against the reference by 12.2 mV sigma. A1's and A2's offsets
    (pairs and mirror loads, about 1.1 mV each at the input) reach out through R3/R2 (about
    7) and 1 + R3/R2. Fix: stage 1 takes more of the gain (Csh 0.19 pF, Cpz/Csh 8) and
    stage 2 less (R3/R2 4.2), with A1's and A2's compensation retuned, so the spread is
    7.7 mV.
  - The comparator fired at about 1.4 times its static margin over out's gain. The signal
    device of the pair drained into the high-gain node, so near the trip its gate-drain
    capacitance was multiplied by the first stage's gain behind the 60 kOhm isolation
    resistor, and the first stage had to slew from a rail. Fix: both pair drains sit on
    diodes and meet at out1 through mirrors, a clamp holds out1 near its trip at rest, and
    the isolation resistor is 10 kOhm. The ratio is 1.04 to 1.07 at tt, ss_cold and fs_hot.
  - The bench now searches for the smallest firing charge in each sample, and the
    schematic configuration holds the row on every block's schematic: 0.309 fC there and
    0.221 fC with the extracted core (CI run of 2026-12-24).

  On the way:

  - Moving the gain by 1.75 in both stages raised the gain by 8% and took collection to
    96.4% at fs_hot. A1's loop crossed over at 25 MHz in place of 45 MHz, because Csh is a
    smaller share of the capacitance on vg1, and the 0.69 um Rsh string added about 6.6 ns
    of its own delay. Fix: Rsh at 0.35 um, A1's Miller capacitor 0.15 pF with 26 kOhm, and
    a factor of 1.6 in stage 1, which also kept overload_recovery at ff_cold under 2 us.
  - With A1 restored the peaking time per code was still up to 3% short at fs_hot, because
    A2's loop gain rose with the lower R3/R2. Fix: A2's Miller capacitor 0.41 pF with
    11 kOhm.
  - With R2 scaled by 1.65 the supply_step bench found no operating point at ff_cold, not
    even by the transient fallback. Scaled by 1.66 it converges.
  - Without the isolation resistor A2's phase margin fell to 56.6 degrees at ff_cold, and a
    20 mV pulse lifted thr by 1.4 mV through the pair's gate-to-well capacitance while the
    well sat on the tail. Fix: 10 kOhm and the pair's well on vdd.
  - The first mirror version had a systematic offset of 1.5 to 4 mV, because the NMOS copy
    feeding the second stage did not sit at its diode's drain voltage. Fix: the second stage
    is a half copy of the PMOS and NMOS mirror devices, so it trips where both mirrors see
    the same drain voltage.
  - The single output inverter's PMOS at L 0.15 leaked 2.5 uA at ff_hot from out2's rest
    level. Fix: L 0.35.
  - Collection under mismatch at ss_hot went from 96.98 to 97.64% to 96.63 to 97.46% in
    the CI runs before and after. The new device list draws other numbers at the same seeds,
    and the lowest sample, 5, calibrates to the code below the others. Not mended; the row
    stays pending.

Ready after a short supply outage
  The ready row and the plan's 50 us hold from a discharged chip. In hand runs on
  transistors with the supply falling over 1 us, held at 0 V for 20 us and returning over
  10 us, and 20 fC hits every 10 us from 10 us after the return at each corner's calibrated
  code, the hits 60 us after the return were up to 33% off the steady peak (ss_hot) or had
  1.4 to 3.9% undershoot, and fs_hot gave no pulse up to 90 us. Cause: the boot timer's
  capacitor (tcap in bias) keeps about 0.5 V through the drain junction of its charging PMOS
  while vdd is off, so boot does not fire on the return, and the feedback bias's vgr and the
  filters settle through their own long time constants. Not mended: README and the ready
  row's text say that the figure holds from a discharged chip and that after a short outage
  boot does not fire again.

Self-test wait after inj_en at ff_hot
  The selftest bench holds the code at 8 at every corner, the crossings included, and gives
  flag 0. At ff_hot the calibration picks code 13 (doc/crossings.rst). With code 13 and
  start 10 us after inj_en, the same bench at ff_hot (2026-12-24, extracted core) gave
  flag 1 with 3 of 4 injections counted: out was still 99 mV below its level before inj_en
  at the first injection (61 mV with code 8), and that injection's pulse stayed under the
  1 fC threshold. Not mended: doc/selftest.rst says that the 10 us wait holds at the five
  locked corners and not at ff_hot with the code calibrated there.

Recorded runs without the extracted core
  On a fresh checkout ``make collection_table`` stopped at tt: signoff found no
  build/extracted/core_merged.spice. Cause: collection_table and crossings run
  configurations whose core is the extracted one, but the Makefile built only the
  schematic netlists before them. Fix: both targets depend on layout as well.
