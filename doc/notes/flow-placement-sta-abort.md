# Flow: timing-driven placement aborts on the quarter-rate build

The first flow run of quelor_logic32 stopped in global placement (3_3_place_gp) with signal 6.
OpenSTA failed a bounds check on a vector of delays in `RequiredCmp::requiredsSave`, called from
the resizer's slack estimate that timing-driven placement runs. It failed the same way with one
thread, so it is not a race. The 2 Gb/s build had passed this step with the same settings.

Cause: a fault in the installed OpenSTA, reported upstream for another IHP design as
OpenSTA issue 398, which is still open. We did not find which part of our netlist provokes it.

Fix: the quarter-rate flow sets `GPL_TIMING_DRIVEN = 0` in `flow/config32.mk`, so global
placement is driven by wirelength alone. Timing is still repaired after placement, after the clock
tree and after global routing, as in the 2 Gb/s flow. Placement then finished in 40 s.

The netlist of commit 4a8f4af passed timing-driven placement, so the quarter-rate flow uses the
flow's default again. The setting goes back to 0 if the abort returns.
