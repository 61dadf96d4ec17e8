# Timing bench flagged good samples as missing

## What failed

The first complete run of the timing bench printed "error: 40 measures found no value" at tt,
though every measure had found one.

## Cause

Each measure starts from a value of -1 and counts as missing if it is still below zero. That is
right for times, but an rx_bits output or a stream read at a low level can sit a few millivolts
below ground.

## Fix

Voltage samples start from -10 and count as missing only below -5. Times keep -1.

## Run

Hand run of benches/timing.sp at tt.
