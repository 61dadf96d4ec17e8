# Short pi bench transients that had not settled

## What failed

A bench of 64 codes of the interpolator core alone took 14 minutes with a 2 ps step limit. With a
10 ps limit and 2.6 ns transients the whole clock path fit in about five minutes, but with the
clocks starting at mid-level the phases of codes 1 to 3 at tt were up to 4 ps away from 4.6 ns and
6.6 ns runs. A first fix, a shortened first half period of 357 ps, left single steps of 12.5 ps
(tt) and 12.3 ps (ss) among steps near 15.6 ps.

## Cause

The input filters start at mid-level, one filter swing away from where they sit when a steady
clock crosses the middle, and settle with their 200 ps time constant. The measured edge of a code
is the last ck rising edge of the run, so it lies anywhere in the last nanosecond. The odd steps
sat where the measured edge jumps from the end of the run to its start, and for the code just
after the jump the edge came from the first falling edge of Q, which the 357 ps half period landed
3 ps early.

## Fix

The first half period is 378 ps. That lands the filters within 1.5 ps of their steady state at the
first falling edge at tt, ss and ff, and the transients stay at 2.2 ns. The tt steps are now 14.6
to 16.7 ps. A 10 ps step limit keeps every phase within 0.5 ps of a 2 ps run.

## Run

Hand runs of the pi bench at tt and ff with 4 to 8 codes and transients of 2.0 to 6.6 ns, then
one-code runs at tt, ss and ff with the filter nodes written out, the first half period swept from
330 to 390 ps.
