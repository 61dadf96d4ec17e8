# Code sweep for the decision instants

## What failed

The first sweep stepped all 64 codes through one transient of the data clock path, 2 ns a code,
with D0, D1, their demuxes and div2 on the clock. It took 630 s of CPU at tt. With capacitors in
place of the latches it took about 95 s, but its steps at tt still ran from 11.5 to 19.3 ps,
against 15.4 to 15.7 ps from runs that held codes 47 to 49 from their own operating points. The
odd steps sat at codes 16, 17, 48 and 49.

## Cause

The run time came from the latches. Two slicers, two demuxes and div2 cost about eight times as
much a nanosecond as the clock path alone.

The odd steps come from the interpolator's sign branches. At the first code of a quadrant one pair
carries no current, and the tail node of its sign switch is left to drift, which moves that code's
phase for tens of nanoseconds. At the next code a unit returns to a branch that has been idle, and
its node first has to come back down, so the phase moves nothing for about 0.7 ns and settles
over 2 to 3 ns. A plain code step settles with a time constant near 160 ps (0.4 ps off after
0.75 ns).

## Fix

The sweep carries the clock path alone with capacitors for the loads, and the real slicers move
to the decision runs. Each pair of quadrants is swept from its own operating point, so the
first code of a quadrant starts settled, and the code after it is held 3.5 ns. Codes 32 to 63 are
taken from codes 0 to 31 half a period later, which the circuit's symmetry makes exact at the
interpolator output (0.1 ps in a 30 ns run at codes 0 and 32), and one short run checks it. The
sweep now takes about 35 s of CPU at tt and its steps lie within 0.8 ps of the pi bench's.

## Run

Hand runs of the sweep at tt: all codes in 2 ns holds, codes 13 to 18 and 45 to 50 in 3 ns holds,
single code steps with the change 0.15 to 0.75 ns ahead of the measured edge, and codes 0 and 32
held 30 ns from their operating points.
