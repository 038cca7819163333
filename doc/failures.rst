Design failures
===============

Each note gives what was seen, its cause and the fix. They come from hand runs of single
blocks and from the channel benches, all on the schematic netlists; nothing is extracted yet.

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

Charge collection with the detector (open)
  With calibration, the peak with 10 pF on in was 95.4% of the peak without it at tt and
  91.5% at ss_cold, against 97%. Cause: ballistic deficit. The CSA settles with a time
  constant near 16 ns with 10 pF, because its output carries Cpz, Cf, the wells and the Mf
  gates (about 5.7 pF), and the op-amps' delays make calibration choose short RC codes.
  Attempt 1: the 2 pF capacitor on vgf returns to out in place of vss, so the Mf gates follow
  out during a pulse and leave the CSA's load. The pole-zero match does not depend on vgf's
  dynamics, because the copies share Mf's gate and source. Collection rose by about 1%,
  to 96.3% at tt and 92.6% at ss_cold.
  Not met yet, and listed in signoff/pending.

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
  The DC check of the comparator pair gave |Vds| - |Vdsat| of -0.05 V at fs_hot and -0.03 V
  at ff_hot, and about 0.12 V at tt and ss_hot. Cause: the pair ran deep in weak inversion
  (W/L 2457), so its Vsg fell to about 30 mV when hot, while the NMOS load diode still needed
  0.54 V. Fix: the pair at W 215 um, L 1.4 um (the same 301 um2, W/L 154) and loads of twice
  the width. The pair now keeps 0.175 V at fs_hot and at least 0.4 V at the other locked
  corners.

A bench parameter that signoff cannot raise
  shaper_loop run with --at ten=1 gave the same phase margin as with ten low. Cause: signoff
  writes its parameters ahead of the deck, and the deck's own .param ten=0 came later and won.
  Fix: shaper_loop runs A2's loop a second time with ten high itself, and pm_deg is the lowest
  of the three loops.
