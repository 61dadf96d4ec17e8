# Threshold servo settled on false states

## What failed
The first bench closed a DC loop from the output back to the input to read each code's threshold. At ss the operating point came out with stage 1 railed and the output still balanced, and at tt single codes jumped by 10 to 25 mV. With the loop on the photocurrent instead, the TIA itself saturated.

## Cause
The loop gain through three stages was near 30 000. Once a stage saturates on both sides the output is balanced again, so the servo has a second, false solution, and the Newton steps between codes could land on it.

## Fix
The bench has no loop. A source in series with the TIA output is swept inside a sweep of the code, and the threshold is read where the output rises through zero. One nested DC sweep also solves the operating point once, which took ss_cold from over 20 minutes (one sweep a code) to 8.5.

## Runs
Hand runs of the servo bench at tt and ss, and of the nested sweep at all four corners.
