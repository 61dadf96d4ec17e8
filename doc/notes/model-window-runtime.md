# Model run time of the slicer window

## What failed

The first `run` of 10^6 bits at 12 uApp with 100 ppm and 0.3 UIpp of SJ took 46 s of CPU on the
hand-made development parameter set, close to the minute that a run may take at most.

## Cause

Every decision evaluates the signal over the pole's memory, 55 taps 5 ps apart. The first version
called the signal function once per tap, and each call searched the bit stream for the bits in
reach and interpolated the pulse at a fresh fraction of a grid step.

## Fix

The window is filled bit by bit. Taps lie exactly one grid step apart, so a bit's pulse is read
at one fixed fraction for all of them, and the search for bits runs once per decision. A last
stage curve on an even grid is looked up directly instead of by bisection. The same run takes
7.5 s and gives the same lock time, codes and error count.

## Run

`quelor_model run --amplitude-ua 12 --ppm 100 --sj-ui 0.3` on the development set before and after
the change.
