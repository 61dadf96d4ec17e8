# Decap unit larger than its estimate

## What failed

The first decap cell took its unit, three 100 um by 3 um NMOS gates, as 9.9 pF from the 11 fF/um2
of the kit notes, and the supply network was counted in those units. An AC run of one unit through
a large inductor gave 11.4 pF at tt, 11.1 pF at ss_cold and 11.9 pF at ff, so every decap of the
network was 14 % larger than its comment said, and the first impedance figures belonged to a
larger network than the one intended.

## Cause

The 11 fF/um2 in the kit notes comes from a comment in the TIA cell (200 um by 3 um as 6.5 pF),
not from a run of this geometry. With 1.1 V to 1.2 V across the gate the kit's model gives
12.6 fF/um2 for the unit, its area counted as width times length.

## Fix

The unit is now stated as 11.4 pF at tt, and the counts were redone on it: 9 units for vdda
(100 pF), 4 and 10 for vddc (45 pF fast and 114 pF damped), 105 for the TIA's filter (1.2 nF) and
4 for the photodiode bias (45 pF). The damping was tuned again on the new counts.

## Runs

A scratch deck of one unit behind a 1 H inductor from vdd, with an AC current into its top, at tt,
ss_cold and ff, and the impedance runs of the whole network at the four corners.
