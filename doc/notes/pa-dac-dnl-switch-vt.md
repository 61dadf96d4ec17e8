# DAC steps off at the major carries

## What failed
With cascoded binary sources and switch widths of 0.3, 0.3, 0.3, 0.3, 0.5, 1, 2 and 4 um, the step at code 127 to 128 came out 12 % large and the step at 15 to 16 5 % small. At the cold corners a 5 % short step breaks the 0.37 mV floor.

## Cause
The switches set the cascode drain voltages, and these spread from 0.38 to 0.59 V between bits (narrow switches run at a higher VT, small bits at a lower density). The 0.5 um cascodes only gain about 15, so the unit sources saw 15 mV of different drain voltage, worth 0.3 % of current, which the MSB multiplies by 128. Longer unit sources and cascodes did not help.

## Fix
The small-bit switches are minimum width and longer (1, 0.5 and 0.26 um), and the large-bit switches are 0.6, 1.05, 1.9 and 3.5 um, so every cascode node sits near 0.4 V. The steps now lie within -1.5 % and +2 % of the mean.

## Runs
DC sweep of pa_dac alone over 256 codes into 0.92 V at tt and ff.
