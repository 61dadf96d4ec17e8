# TIA shift current starving the common-gate device

## What failed

With the shift current drawn from the output through R2, MCG carried only 0.47 mA at tt, 0.27 mA
at ss and 0.17 mA at ss_cold out of a 1.75 mA tail. The second stage lost most of its gain at the
slow corners.

## Cause

The loop fixes the output level, so the current in R2 is set by vdd, R2 and that level alone. The
0.53 mA shift current came out of that same current, and at 1.14 V with R2 10 % high little was
left for MCG.

## Fix

MSRC, a PMOS from the pbias mirror, supplies the shift current into the output, so R2 carries only
the current of MCG. MCG now runs at 0.7 to 1.3 mA over the corners.

## Run

Hand runs of the tia bench deck at the four corners, printing the drain current of each device.
