# Logic and model rules

Three rules bind the logic (`doc/logic.md`) and the C++ model (`doc/model.md`) together, and the
lane bench decodes rx_bits by the same order. The logic bench and the offset bench hold them.

## Calibration with the loop closed

Calibration first steps the postamplifier DAC up and down from mid-range until it finds the two
codes at which the data slicers' output becomes constant (all ones below the eye, all zeros above
it). The threshold is then set to the middle of those two codes and the CDR locks there with both
paths of its loop filter running. The 25 % and 75 % density searches follow. During each density
count of 64 words the integral path's value is frozen and the proportional path held, and between
counts the threshold returns to the middle so the loop can relock. This keeps an unlearnt frequency
offset of 100 ppm (one UI in 5 us) from walking the phase away while the counts run.

## rx_bits order

| rx_bits | slicer | sample |
|---|---|---|
| 0 | D0 | older |
| 1 | D0 | newer |
| 2 | D1 | older |
| 3 | D1 | newer |
| 4 | E0 | older |
| 5 | E0 | newer |
| 6 | E1 | older |
| 7 | E1 | newer |

D1 and E1 are retimed once more than D0 and E0, so their bits reach rx_bits one data-clock period
later. In serial order a word therefore reads D1 older, D0 older, D1 newer, D0 newer, one UI
apart, and the first of them follows the previous word's D0 newer bit. The logic bench
replays rx_bits captured from the transistor lane on clk500 through the Verilated deserialiser and
checks the data words, and checks every edge sample whose two neighbouring data bits are equal.

## Slicer trims under mismatch

The model runs with unequal offsets in all four slicers (for example D0 at +15 mV and D1 at
-15 mV, and the reverse), and the codes that the logic finds there are applied to the same
mismatched transistor circuits, where the residual offset and the error count are held to their
limits. A trim whose sign is reversed then doubles the offsets instead of removing them and fails.
The trim correction is computed from the difference of postamplifier DAC codes, scaled by the
trim step measured at the corner, because one DAC code is worth 11 to 24 trim steps depending on
the corner's gain (ff and ss_cold, from the DAC step, gain and trim step in `model/params`).
