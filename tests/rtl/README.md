# Sequencer testbenches

Two Icarus Verilog testbenches check the self-test sequencer (src/rtl/selftest.sv). The
command bench `logic` in signoff/tilpz.toml compiles and runs both through benches/logic.py
(`make logic` does the same into build/logic) and prints `failures` and `unknown_outputs`.

selftest_tb.sv runs the cases below in one simulation, with a reset before each. Every case
also fails if flag reads anything but 1 while done is low. The driven channel raises hit
83.7 ns after each rising edge of inj_sel, for 60.3 ns, with 150.9 ns between edges, so that
no hit edge shares a clock edge.

| Case | Channel | Expected |
|---|---|---|
| reset_state | none | flag 1, done 0, busy 0 and inj_sel 0 in reset and after it |
| no_start | driven hits, no start | flag 1, done 0, no injection |
| model_good_short | model, ith 1 uA, 4 fC | done 1, flag 0, 4 injections of 2.5 us every 5 us |
| model_good_long | model, long burst | done 1, flag 0, 64 injections |
| model_threshold_above_charge | model, ith 8 uA | flag 1 at done |
| driven_good_short, driven_good_long | one edge per window | done 1, flag 0 |
| dead_channel | no edge | flag 1 at done |
| stuck_high | hit high from before start | flag 1 at done |
| stuck_high_from_third_window | hit rises in the third window and stays high | flag 1 at done |
| hit_high_as_window_opens | hit high as the first window opens, then a fresh edge inside it | flag 1 at done |
| edges_2_0_1_1 | 2, 0, 1 and 1 edges in the four windows | flag 1 at done |
| last_window_empty | 1, 1, 1 and 0 edges | flag 1 at done |
| second_edge_in_window | 2, 1, 1 and 1 edges | flag 0 at done |
| false_hit_before_return_step | extra edge 1.7 us after the second injection | flag 1 at done |
| false_hit_after_return_step | extra edge 3.9 us after the third injection | flag 1 at done |
| clock_stops | clock stops in the second period | flag 1 and done 0 for 40 us |
| second_start_rearms | second start after a good burst | flag 1, done 0 right after it, then flag 0 at done |
| reset_during_burst | reset in the second period of a long burst | flag 1, busy 0, done 0, inj_sel 0 at once |
| start_while_busy | start again during a short burst, with long high | 4 injections, flag 0 at done |

reset_tb.sv holds rst_n low with start, long and hit at 0, then at 1, then at X, releases it,
keeps the inputs there for 20 cycles, then runs a four-pulse burst with a driven channel. It
counts every bit of inj_sel, busy, done and flag that is X or Z on either clock edge, from the
assertion of reset to 1200 cycles after its release. Icarus takes the else branch of an `if`
on X, so an X input tests the reset values and the registers' own state, not X propagation
through the sequencer's conditions.

## Channel model

channel.f names the channel model, through its file list src/model/model.f, and its
parameter file. The model cases run on the real-number model with
tests/cases/model_tt.params, the parameters fitted at tt by the model bench. The testbench reads the peaking code from the
line `code` of that file.

## Misses

None in the last run.
