# A slicer's flip fell outside the DC sweep

## What failed
Sample 4 at ss_cold stopped with "the output rises through -8.95 0 times" once the slicers'
thresholds were carried through the front end's DC sweep.

## Cause
The sweep from 2 to 18 uA held the postamplifier's zero, but so near its lower end that D0's
threshold, 9 mV below zero at the slicer input, lay below the sweep's first point. The DAC was moved
only when the sweep held no zero at all.

## Fix
A zero within 3.4 uA of either end of the sweep is treated as outside it, and the sweep is repeated
at the DAC code that brings the zero near 10 uA. That keeps the before-trim ramp's wide window
(+-3.2 uA, four times +-0.8 uA) inside the sweep.

## Runs
signoff sim of the offset bench with four samples at ss_cold (build/offset-new-ssc, sample 4
failing, and build/offset-sr-ssc after the fix).
