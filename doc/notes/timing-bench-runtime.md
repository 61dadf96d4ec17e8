# Timing bench run time

## What failed

The first timing deck had not finished after ten minutes at tt, with 30 of its 42 ns done. Once
that was mended, ss_cold still took twice as long as the other corners.

## Cause

The transient print step was 2 ps, and with no maximum step given ngspice never steps further
than that, so the bench's 900 or so PSP transistors were evaluated every 2 ps. Every node was also
saved, which made each of the several hundred measures in the control block slow (17 s in all). At
ss_cold the Sparse solver's pivot order filled the matrix in (about 35,000 fill-ins against 285
with KLU), and factoring took 93 s of a 177 s transient.

## Fix

A 50 ps print step (the figures moved by 3 ps at most against a 20 ps step), 18 ns of transient,
a `save` of the measured nets only, `alter` of the stream sources' delay instead of a reset and a
second parse, and `.options klu`. A corner takes 70 to 90 s of CPU. KLU and Sparse give the same
figures.

## Run

Hand runs of benches/timing.sp at tt and ss_cold with ngspice's `rusage`, ss_cold once with Sparse
and once with KLU.
