Sequencer flow
==============

The self-test sequencer (module selftest) goes from RTL to GDS through the stock
OpenROAD-flow-scripts flow on the kit's sky130hd platform, unchanged, at 40 MHz. After the
flow we time the routed block again at a slow and a fast corner, each in its own OpenSTA
session, and count the router's violations. ``bash flow/run.sh`` (or ``make flow``) does
all of it and prints three figures, which the bench ``flow`` hands to the rows flow_route,
flow_setup and flow_hold. The flow's work folder is build/flow, and it is emptied at every
run.

.. image:: selftest_layout.png
   :alt: Routed sequencer

The picture is the flow's own view of the routed block (final_routing in its reports),
reduced by ``make flow_png``.

Flow settings
-------------

flow/config.mk sets only what differs from the platform's defaults.

======================  ==============================  =====================================
Variable                Value                           Why
======================  ==============================  =====================================
SYNTH_HDL_FRONTEND      slang                           the RTL is SystemVerilog
CORE_UTILIZATION        40 %                            gives a die of 62.03 um square
CORNERS                 slow fast                       repair at both corners, not one
SLOW_LIB_FILES          ss_100C_1v60                    below 1.62 V, above 70 C
FAST_LIB_FILES          ff_n40C_1v95                    high supply, below -20 C
HOLD_SLACK_MARGIN       0.1 ns                          hold repair leaves some margin
ABC_CLOCK_PERIOD_IN_PS  25000                           see below
NUM_CORES               2                               the machine is shared
======================  ==============================  =====================================

The two Liberty corners are the kit's nearest to the supply range of 1.62 to 1.98 V and
the temperature range of -20 to 70 C, each on the pessimistic side. The flow takes
synthesis's delay target from the SDC's text and finds none where the period is held in a
Tcl variable, so it is given in config.mk.

Constraints
-----------

flow/constraint.sdc is read by every step of the flow and again by the timing sessions.

==================  ======================================================================
Item                Setting
==================  ======================================================================
clk                 25 ns, 0.1 ns uncertainty, propagated after the clock tree
Derate              0.95 early and 1.05 late, on cell and on net delays
start, long, rst_n  input delay 5 ns max and 0 ns min against clk
Outputs             output delay 5 ns max and 0 ns min against clk, 10 fF load each
Input drive         sky130_fd_sc_hd__buf_2 on every input but clk
hit                 input delay 0 ns, max delay 5 ns without clock latency, no hold check
==================  ======================================================================

Port delays are 20% of the period. start and long are sampled directly by the burst logic,
so they are synchronous inputs. rst_n is asynchronous at assertion, but its release must
come from logic on the same clock, so its recovery and removal are timed like an input.

hit comes from the comparator and is asynchronous to clk. It passes two flops (hit_meta,
hit_sync) before any logic sees it. Its path to hit_meta is given a max delay of 5 ns
rather than a false path, so that the wire stays short and checked, and its hold check is
dropped because no clock relation exists. The path from hit_meta to hit_sync is an
ordinary register path and keeps both checks.

Measurement
-----------

Each corner is timed in a session of its own: the corner's Liberty, 6_final.odb,
flow/constraint.sdc and the flow's extracted 6_final.spef, with clocks propagated. The
worst slack ``max`` covers setup, recovery and the max delay of hit; ``min`` covers hold and
removal. setup_slack_ns and hold_slack_ns are the worst of the two corners. The flow
extracts one set of parasitics, with the platform's OpenRCX rules, and both corners use it.
Minimum and maximum RC are not separated.

route_violations is the number of entries in the detailed router's DRC report
(5_route_drc.rpt). The router writes an empty report when nothing is left, so the count
must also equal the last violation count in the router's log (5_2_route.log).
flow/report.py reads the reports and fails on a missing, empty or garbled one, a slack
that is not a finite number, a time unit other than 1 ns, or an error in a timing session.
tests/test_flow_report.py checks it on reports from this block.

Results
-------

The figures below come from ``signoff sim signoff/tilpz.toml flow --out build/sim_flow``
on the RTL of commit 2b1ca48. Three more runs of flow/run.sh, one of them with an empty
HOME and no FLOW_HOME, PDK_ROOT or TERM set, gave the same figures, and so did the two runs
of ``.ci/run`` on commits 7d12b5a and abef5e8.

================  ==========  ======  ==================================================
Figure            Value       Corner  Worst path
================  ==========  ======  ==================================================
route_violations  0                   the router left 30, 8, 8 and 0 after its passes
setup_slack_ns    4.4005 ns   slow    hit to hit_meta, against the 5 ns bound
hold_slack_ns     0.0955 ns   fast    removal, rst_n to pulse[2]
================  ==========  ======  ==================================================

==================================  ==========  ==========
Worst slack (ns)                    slow        fast
==================================  ==========  ==========
setup, register and port paths      16.5741     18.8556
recovery of rst_n                   17.6568     19.0294
max delay of hit                    4.4005      4.8116
hold, register and port paths       0.6006      0.1171
removal of rst_n                    0.2837      0.0955
==================================  ==========  ==========

The block has 27 flops and 203 cells (46 of them taps), 300 fill cells, and a clock tree
of three clock buffers. Hold repair put four delay cells (sky130_fd_sc_hd__dlygate4sd3_1) on
rst_n, start and long, because their 0 ns minimum input delay meets a clock that reaches
the flops 0.18 ns late at the fast corner (0.45 ns at the slow one). The flow's own final report, with both corners in one
session, gives a hold slack of 0.088 ns, a little below ours.

We also timed the same routed block by hand, in the same way, with two more of the kit's
views. At 1.60 V the cold slow view (ss_n40C_1v60) is the slower one for the hit path, with
a setup slack of 4.2971 ns and a hold slack of 0.1338 ns. ff_100C_1v95 gives 4.8161 ns and
0.0974 ns. Neither comes near zero, so the two corners of the bench stand for the range.

The flow took 81 to 88 s on an 8-core machine with NUM_CORES = 2, and the whole script
85 to 92 s. On a 2-core machine it should take two to three times as long.

Needs
-----

The flow uses OpenROAD-flow-scripts in $FLOW_HOME (/opt/orfs/flow when unset), with the
Yosys, OpenROAD and KLayout on PATH, and /usr/bin/time (Debian's time, installed by CI when
missing). TMPDIR is set to /tmp for the run, because Yosys's abc can hang under a long one.
