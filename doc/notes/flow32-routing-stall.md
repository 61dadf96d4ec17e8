# Flow: the quarter-rate build's detailed routing stalled

## What failed

At 45 % core utilisation and a placement density of 0.60, the quarter-rate build left detailed
routing with 4099, 1914 and 1897 violations after its first three iterations, almost all of them
shorts and spacing errors on Metal2. Each iteration took 8 to 10 minutes on two threads, and the
runs were stopped there. After timing repair the cells covered 54 % of the core, against 49 % in
the 2 Gb/s build, which routes in five iterations with the same settings.

## Cause

The cells sat too close together for the detailed router to reach their pins. Global routing
showed no overflow on any layer and left Metal2 at 38 % of its capacity, so the congestion was
local to the cells.

## Fix

The quarter-rate build now leaves more room around each cell: one site of padding on each side
in global and detailed placement, with a lower core utilisation and placement density
(`flow/config32.mk`). At 35 % and 0.50 (run `flow32-a1`) detailed routing went from 3552
violations after the first iteration to 1024, 811 and 8, and reached 0 in the sixteenth. That
placement stretched the calibration's paths, so the build keeps 40 % and 0.58 with timing-driven
placement (run `flow32-a2`), which routed from 2974 through 864, 660 and 10 to 0 in the eleventh
iteration. In both runs the antenna repair added diodes afterwards, and its reroutes ended at 0.
The runs are listed in `doc/flow.md`.

## Hold at the slow corner

The routed run at 35 % ended with -0.02 ns of hold slack at the slow corner, from port
`reg_wdata[7]` into `forced_dac[7]`. The register ports are timed against clk200 at its source,
and the word clock's tree is more than 1 ns longer at the slow corner than at the fast one, so the
hold buffers that repair placed at 50 ps of margin lost it in routing. The quarter-rate flow now
repairs hold to 0.15 ns (`HOLD_SLACK_MARGIN`), and run `flow32-a2` ended with +0.41 ns of hold
slack at the slow corner and +0.14 ns at the fast one.
