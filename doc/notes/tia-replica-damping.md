# TIA replica loop without a photodiode

## What failed

An ac current into the replica input showed 8.4 dB of peaking at tt, 12.0 dB at ss_cold and
9.0 dB at ff. The replica output is filtered before it reaches ref, so the bench rows did not see
it, but a loop that close to oscillation could ring or oscillate once layout parasitics and
mismatch are added.

## Cause

The replica has a quarter of every device and four times every resistor, but no photodiode or pad.
Its input pole therefore sits about three times higher than that of the main loop, among the
amplifier poles.

## Fix

CIN_R, a 12 um by 12 um cap_cmim (about 220 fF) from the replica input to vss, stands in for a
quarter of the photodiode and pad. The replica response is now flat at all four corners.

## Run

Hand runs at tt, ss_cold and ff of the tia deck with an ac current source on the replica input.
