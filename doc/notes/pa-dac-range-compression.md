# DAC steps grew with code and ran out of range

## What failed
With an undegenerated stage 1, the threshold step rose from 0.44 mV near code 0 to 0.59 mV at code 255 at tt, and at tt and ss the stage-1 pair could not balance the DAC current above about 85 mV, so the top 30 codes had no threshold at all.

## Cause
At threshold the pair must carry the whole DAC differential current, which is gm times the threshold. With gm/Id near 10 that is 45 % of the tail current at 80 mV, where the pair is well into compression. A fixed unit current also gives larger steps at the hot corners, where gm is lower, which pushes the top code further out.

## Fix
Stage 1 is degenerated with 50 Ohm between two split tails. The transconductance falls to about 9 mS, the DAC current falls with it (1.72 uA a unit), and the linear range roughly doubles. Steps now stay within 0.39 and 0.53 mV over all codes and corners.

## Runs
Threshold sweeps of the postamplifier bench at tt and ss, before and after the change.
