# A slicer's threshold depends on its neighbour's last decision

## What failed
The first bench on the slicers alone searched every slicer's threshold by a bisection of its own
input, each slicer fed by its own source through one rppd a side. Before trim it agreed with the
photocurrent ramps through the whole front end to 0.004 and 0.029 mV at the TIA output, but after
trim D0 of tt sample 1 flipped 0.073 mV lower than on the ramp at the same trim code. At ss_cold one
bisection also stopped on a decision still at 0.82 V, 600 ps after its clock edge.

## Cause
D1 resets on the falling edge of ck, while D0 evaluates, and the kick of its reset on the shared
postamplifier output depends on which side D1 last decided. With separate inputs no slicer sees its
neighbour. Before trim the two thresholds of that sample lay 4 mV apart at the slicer input, so on
the ramp each slicer flipped with its neighbour's decision steady. After trim both lie near the same
level, and on the ramp D1 flipped within one step of D0, 2 to 4 mV at the slicer input away from
where each flipped on its own input. With one shared source and a slow ramp, the slicers alone
showed the same pull.

## Fix
The slicers alone share one input through one rppd a side, and their input follows the front-end
ramp's photocurrent carried through the front end's DC sweep, one point a clock period. Every slicer
then decides on the same slowly rising input as in the whole front end, with the neighbour's
decisions as they come there. The bisection and its early read are gone.

## Runs
Hand runs of tt sample 1 in build/offset-new-tt1 (bisection), build/offset-sr2-tt1 (shared ramp),
the front-end ramps in build/offset-ramps-tt1, and a hand run of a shared ramp at the codes after
trim (D0 -2.0 mV, D1 -1.9 mV at the slicer input, against -3.7 and -4.9 mV on separate inputs).
