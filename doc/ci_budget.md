# CI budget

CI signs off every configuration at once on the eight cores, so its wall time is set by the CPU
seconds of all the benches together and by how well they pack. We budget each configuration in
core-minutes from the CPU seconds that each bench prints, count every unmet cost target at today's
cost, and give each configuration the cores that its share asks for (`.ci/run`). The limit is
90 minutes on a clean clone with both rates whole as far as they are built, against the 120-minute
cut-off, and the project aims at 45 (`signoff/pending`, simulation:ci_wall_minutes).

## Estimate for this tree

The figures are CPU seconds a corner. The 2 Gb/s lane, pi, postamplifier, slicer, supply, timing,
noise, TIA and flow figures are those printed in the clean-clone CI run of 097c21c. The model
benches, the 3.2 Gb/s block runs, the 2 Gb/s ss lane and the quarter-rate logic bench come from
single-bench runs of this tree while other work shared the cores, so they run high. The faults
rerun their bench at the corners of the row that they fail.

| configuration | bench | corners | CPU s a corner | CPU s |
|---|---|---|---|---|
| quelor | lane | tt, ss_cold, ff | 1300 | 3900 |
| quelor | lane, quiet and ripple lanes | ss | 2900 | 2900 |
| quelor | model | 4 | 350 | 1400 |
| quelor | offset, 8 samples | 4 | 1200 | 4800 |
| quelor | flow | one | 1950 to 2700 | 2700 |
| quelor | pi, postamp, slicer, supply, timing, noise, tia | 4 | 470 | 1900 |
| quelor | logic | one | 60 | 60 |
| quelor | faults: phantom zero, supply, vote, interpolator signs (model at tt) | | | 720 |
| quelor | total | | | 18,400 |
| quelor32 | lane, block runs included | tt, ss_cold, ff | 2500 | 7500 |
| quelor32 | lane, quiet and ripple lanes | ss | 4000 | 4000 |
| quelor32 | model, block runs included | 4 | 1000 | 4000 |
| quelor32 | pi, code sweep and spacing at eight codes | 4 | 800 | 3200 |
| quelor32 | picodes | tt | 270 | 270 |
| quelor32 | noise, postamp, supply | 4 | 210 | 840 |
| quelor32 | logic | one | 90 | 90 |
| quelor32 | faults: interpolator unit (picodes), deserialiser order (logic), quadrature inputs (model at tt) | | | 1460 |
| quelor32 | total | | | 21,400 |
| tia | DRC, LVS, extraction and its fault | | | 300 |
| all | | | | 40,100 |

At the last run's packing (6.5 of 8 cores busy on average) 40,100 CPU seconds take about 103
minutes, and at full packing 84. So `.ci/run` now gives quelor four cores, quelor32 five and the
TIA one, ten slots on eight cores, which keeps the cores busy through each configuration's tail.
The two longest single benches are the ss lanes (the quarter-rate one about 45 minutes of wall
time, its quiet and ripple lanes side by side) and the flow.

Two costs are left out of CI to stay inside 90 minutes, and their rows stand in `signoff/pending`:
the quarter-rate build's routed flow (about 4,500 CPU seconds on two threads, `make flow32`), and
the variant's offset bench, which is not built yet (32 samples at today's 92 to 217 CPU seconds
would add about 4,800). The offset bench at its 60-second target would save about 2,900 in the
2 Gb/s configuration alone.
