# TIA layout: TopMetal1 stubs at the moved CIN_R

## What failed

After CIN_R was moved above the replica, DRC reported TM1.a (TopMetal1 width under 1.64 um),
TM1.b (TopMetal1 space or notch under 1.64 um) and MIM.e (TopMetal1 space to MIM under 0.6 um)
at its lower right corner.

## Cause

The two new stubs met the capacitor's TopMetal1 at its corner. One overlapped the plate by only
0.5 um and stuck out past its side by 0.63 um, which left thin slivers and a notch. The other
started exactly at the edge of the MIM, so its own edges ran beside the MIM at no distance.

## Fix

Each stub crosses one side of the capacitor at a right angle, away from the corners, and overlaps
the plate by at least 0.7 um, as the stubs at the old place did. The in_r stub drops through the
middle of the lower side, and the link to CF_R enters through the middle of the right side.

## Run

`signoff run signoff/tia.toml --only drc,lvs,pex`.
