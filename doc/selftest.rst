Self-test sequencer
===================

The sequencer (src/rtl/selftest.sv) tests the channel with its own injector. On a start it
sends a burst of test charges through inj_sel and expects exactly one comparator edge in a
window after each injection. With tp_hi - tp_lo at 40 mV the injector gives 4 fC, and the
threshold is set near 1 fC through ith. The channel passes when done is high and flag is low.
A four-pulse burst is the short test, and long selects 64 pulses.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 40 MHz clock
   * - rst_n
     - input
     - asynchronous reset, active low
   * - start
     - input
     - a rising edge while busy is low begins a burst; must be synchronous to clk
   * - long
     - input
     - read with an accepted start: 1 gives 64 injections, 0 gives 4; synchronous to clk
   * - inj_sel
     - output
     - to the channel's injector; a rising edge injects the test charge, a falling edge
       returns it
   * - hit
     - input
     - the channel's comparator output, asynchronous
   * - busy
     - output
     - high during a burst
   * - done
     - output
     - high from the end of a complete burst to the next start or reset
   * - flag
     - output
     - 0 only with done high after a burst in which every window passed, 1 otherwise

Parameters and registers
------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Meaning
   * - PERIOD_CYCLES
     - 200
     - injection period, 5 us
   * - RETURN_CYCLES
     - 100
     - phase of the return step, 2.5 us
   * - WINDOW_CYCLES
     - 40
     - window length, 1 us
   * - SHORT_BURST
     - 4
     - injections with long low
   * - LONG_BURST
     - 64
     - injections with long high

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Reset
     - Function
   * - hit_meta, hit_sync
     - 1 each
     - 0
     - two-flop synchroniser of hit
   * - hit_last
     - 1
     - 0
     - hit_sync one cycle earlier, for its rising edge
   * - start_last
     - 1
     - 0
     - start one cycle earlier, for its rising edge
   * - phase
     - 8
     - 0
     - cycle within the injection period, 0 to 199
   * - pulse
     - 6
     - 0
     - injection number within the burst
   * - last_pulse
     - 6
     - 0
     - number of the last injection, 3 or 63
   * - window_open
     - 1
     - 0
     - the window of the current period is open
   * - window_hit
     - 1
     - 0
     - the open window has seen an edge
   * - failed
     - 1
     - 0
     - a rule was broken during the burst
   * - inj_sel, busy, done
     - 1 each
     - 0
     - outputs
   * - flag
     - 1
     - 1
     - output

Test mode
---------

In use the channel's inj_en is low. The bottom plate of the injection capacitor then sits on
the channel's own vss, and the switches to tp_hi and tp_lo are off, so that noise on these
lines, which every channel of a chip shares, stays out of the input. The injection_line row
holds a 10 mV step on either line to 0.05 fC at out. A test starts by raising inj_en, which
moves the plate from vss onto tp_hi, and ends by lowering it again.

Each of these edges moves Cinj tp_hi into the input (50 fC of holes for tp_hi at 0.5 V on
the way in, the same charge as electrons on the way out). out goes to a rail for about 2 us
and may give one hit as it recovers, so the readout ignores hits for 10 us after either edge
of inj_en, and start is raised no earlier than 10 us after inj_en. This holds at the five
locked corners. At ff_hot, with the code calibrated there, a burst started 10 us after inj_en
flags a good channel, because out has not returned to its baseline. In the selftest bench
inj_en rises at 200 ns and start at 10.3 us. In its run at tt (``signoff sim
signoff/tilpz.toml selftest --corner tt``, extracted core and schematic blocks, CI run of
2026-12-24) one hit rose 1.18 us after the edge, and out was back within 5 mV of its earlier
baseline 1.9 us after it.

Timing
------

Each injection period is 200 cycles of the 40 MHz clock (5 us). inj_sel rises at phase 0,
and the window opens with it. The window covers phases 0 to 39 (1 us). inj_sel falls at
phase 100 (2.5 us), which returns the test charge with the opposite sign, so the channel
gives no hit there. A burst takes 4 or 64 periods, and done rises at the end of the last one.
busy rises at the first clock edge with start high, and the first injection follows one
cycle later.

The synchroniser adds two to three clock cycles (50 to 75 ns) to the channel's own delay. A
hit must therefore rise within 900 ns of the injection to be counted in its window, against
a peaking time near 100 ns.

Rules
-----

- flag is 1 after reset and at every accepted start. It is written once per burst, together
  with done, so it never reads 0 while done is low.
- The first rising edge of the synchronised hit in a window marks the window as seen.
  Further edges in the same window are ignored.
- A window that closes without an edge fails the burst (a dead channel, or a threshold above
  the test charge).
- A synchronised hit already high as a window opens fails the burst (a comparator stuck
  high, or a threshold below the baseline).
- A rising edge outside every window during a burst fails it (a false hit).
- A start edge during a burst is ignored, and long is read only with an accepted start.
- If the clock stops or reset is asserted during a burst, done stays low and flag stays 1.

Verification
------------

The command bench logic checks the sequencer in Icarus Verilog and compiles the RTL
from source on every run. Its self-checking testbench drives the sequencer with the channel
model and with driven hit sequences that are not aligned to the clock, and its reset test
counts unknown output bits after reset with the inputs at 0, 1 and X. tests/rtl lists the
cases.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - logic.failures
     - 0
     - 0 of 20 cases
   * - logic.unknown_outputs
     - 0
     - 0 of 29588 output bits read

The results come from ``signoff sim signoff/tilpz.toml logic``. The three model cases run
on the channel model (src/model/) with the parameters fitted at tt
(tests/cases/model_tt.params). A planted fault that counts edges over the whole burst in
place of one per window (fault_logic) must make logic.failures rise above 0, among them
the 2, 0, 1, 1 sequence.

On the model
------------

The model bench runs the 64-pulse burst on the channel model at each corner's own
parameters, with ith set for 1 fC from the transistors' 4 fC peak and Rth. burst_flag was 0
at all five corners, with 64 hits counted, in the runs of ``signoff sim signoff/tilpz.toml
model`` that doc/model.rst lists. Sign-off judges it at tt.

On transistors
--------------

The selftest bench (benches/selftest.sp) runs the four-pulse burst on the extracted core and
the schematics of the other blocks. The sequencer runs in ngspice's d_cosim with Icarus
(simulation "ivlng", build/rtl/selftest_cosim.vvp from ``make rtl``), and each of its
outputs passes a sky130_fd_sc_hd__buf_2 on vdd, so that inj_sel has the edges of a real
driver. inj_en rises at 200 ns and start at 10.3 us. tp_lo is 0.46 V for 4 fC, ith is 1 uA
(about 1 fC) and the code is 8 at every corner, the crossings included. flag is read 25 ns
after done rises, and the bench gives no figure if done never rises.

.. list-table::
   :header-rows: 1

   * - Corner
     - flag
     - Hits
     - Hit delay after inj_sel rises, first injection
   * - tt
     - 0
     - 4
     - 46.7 ns
   * - ss_hot
     - 0
     - 4
     - 56.3 ns
   * - ss_cold
     - 0
     - 4
     - 54.3 ns
   * - ff_cold
     - 0
     - 4
     - 55.8 ns
   * - fs_hot
     - 0
     - 4
     - 61.4 ns

These come from the selftest bench in the CI run of 2026-12-24. The delay is nearly the same
for the four injections, except at ff_cold, where it falls to 39.4 ns by the fourth as out
returns to its baseline after inj_en. The crossings, run once by ``signoff sim
tools/crossings.toml selftest`` on 2026-12-24, also gave flag 0 with 4 hits: sf_cold
(53.7 ns), ff_hot (76.9 ns, falling to 45.4 ns by the fourth injection), tt with passives
high (55.6 ns) and low (38.2 ns). These runs held the code at 8. At ff_hot with its own
calibrated code the burst started 10 us after inj_en fails (doc/failures.rst, Self-test wait
after inj_en at ff_hot). A hand run with ith at 20 uA, far above the test charge, gave flag 1
at tt, as a dead channel must.
