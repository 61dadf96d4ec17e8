# pi bench with its select lines left open

## What failed

The first full pi bench gave the same clock phase, to 0.01 ps, for codes 0, 1 and 2, and its
operating point only converged by source stepping.

## Cause

The interpolator instances were wired to select nets with an extra letter in their names (dss0
for ds0), so the select pins floated while the sources set other nets. No code reached the
interpolators, and the floating select inverters made the operating point hard to find.

## Fix

The instances now use the nets that the sources drive. A bench whose phases do not move with the
code now shows up in pi_post as 64 reversals.

## Run

Hand run of the pi bench at tt with three codes.
