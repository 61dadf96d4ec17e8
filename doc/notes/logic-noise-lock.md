# Calibration that locked on noise alone

## What failed

With no modulation (amplitude 0) and 0.5 uA rms of input noise, the calibration bracketed a span
of 7 DAC codes, found its density crossings and asserted locked in the scratch Verilator harness.

## Cause

Noise alone reads neither all ones nor all zeros over a few codes, so the bracket closes on it, and
random transitions give a vote that balances like a locked loop. Nothing in the sequence asked
whether there was an eye.

## Fix

After the three passes each slicer's 25 % and 75 % crossings must lie at least 4 DAC codes apart,
or the sequencer sets timeout. Noise puts them within about a code and a half of each other, and a
10 uApp signal about 20 codes apart. With amplitude 0 the run now ends in timeout, and 5 uApp
still locks without errors.

## Run

The scratch harness with amplitudes of 0, 3, 5, 10 and 16 uApp at seed 1.
