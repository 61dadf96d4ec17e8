# Mismatch samples that stopped the offset bench

## What failed
In the first run of eight samples at tt, sample 2 stopped in its ramp after calibration with a
time step too small at the pad's ESD diode (diodevdd_2kv), and sample 3 found no zero crossing
of the postamplifier output in the DC sweep from 2 to 18 uA. With that fixed, sample 8 at
ss_cold found no point of its sweep within the 200 mV that the first fix took as linear.

## Cause
The ramps used trapezoidal integration with a 25 ps cap, which failed to converge at a clock
edge with that sample's operating point. In sample 3 the TIA level at 10 uA sat 2.6 mV above
nominal and the postamplifier's own offset added to it, so at the reference DAC code the output
crossed zero near -1 uA of photocurrent, below the sweep. At ss_cold the gain from the TIA
output to the slicer input is 40 rather than 28, so the whole sweep of sample 8 lay above
200 mV.

## Fix
The ramps use gear integration, which ran the failing deck of sample 2 through. When the sweep
finds no crossing, a line through the eight points nearest zero gives the distance to the zero,
and the sweep is repeated at the DAC code that moves the zero back near 10 uA, up to three
times.

## Runs
signoff sim of the offset bench with eight samples at tt and at ss_cold (build/sim-offset-tt,
build/sim-offset-ssc), and the failing deck of sample 2 rerun by hand with gear.
