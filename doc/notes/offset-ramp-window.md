# Offset ramp window was too narrow

## What failed
The first offset bench ramped the photocurrent over +-0.3 uA around the postamplifier's zero and
found no flip of D0 in the first mismatch sample at tt, so the bench fell back to a wide ramp
and a second fine one, which doubled its run time.

## Cause
The window was sized for a gain of about 100 from the TIA output to the slicer input. The DC sweep
of the bench gives 28 at tt, so a slicer offset of 6 mV (one sigma) is 0.22 mV, or 0.25 uA of
photocurrent, away from the postamplifier's zero.

## Fix
The ramp before trim spans +-0.8 uA at 0.05 uA a period (0.045 mV at the TIA output), three
sigma of a slicer's own offset, and the one after trim +-0.4 uA. A slicer that still misses gets
a ramp four times wider and then the usual one around what it found.

## Runs
signoff sim of the offset bench at tt with two mismatch samples, before and after the change
(build/sim-slicer-off).
