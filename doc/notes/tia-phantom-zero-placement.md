# TIA phantom zero across part of the feedback resistor

## What failed

With CF across the lower section RF only, the response with a postamplifier stage as load
dipped by 0.6 dB near 700 MHz and peaked near 1.5 GHz. Raising CF could not bring the peaking at
ss_cold below 0.7 dB, and at ss the dip crossed -3 dB, so the bandwidth fell to 0.83 GHz.

## Cause

RSHIFT stays in series with the capacitor, so CF only makes a pole-zero pair in the feedback
factor with a ratio of (RSHIFT + RF) / RSHIFT, about 2.8. That gives at most about 28 degrees of
lead, and the loop without compensation has only 15 degrees of phase margin.

## Fix

CF is placed across the whole feedback resistor, from in to out, where it is a true zero in the
loop gain. With 118 fF the peaking stays below 0.4 dB at every corner, and without it the response
peaks by 6 to 13 dB.

## Run

Hand runs of the tia bench deck at ss, ss_cold and ff with a postamplifier stage as load, and a
loop-gain deck with the MIN gate broken from the pad for ac.
