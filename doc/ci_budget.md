# CI budget

CI signs off every configuration at once on the eight cores, so its wall time is set by the CPU
seconds of all the benches together and by how well they pack. We budget each configuration in
core-minutes from the CPU seconds that each bench prints, count every unmet cost target at today's
cost, and give each configuration the cores that its share asks for (`.ci/run`). The limit is
90 minutes on a clean clone with both rates whole as far as they are built, against the 120-minute
cut-off, and the project aims at 45 (`signoff/pending`, simulation:ci_wall_minutes).

The clean-clone CI run of eab173b did not finish inside the 120 minutes. Its benches held about
44,000 CPU seconds, of which the lanes' own block runs (about 5,500, a second copy of the model
benches' runs), the offset bench's ramps (7,300 for 32 samples) and the variant's spacing runs
(about 2,600 of the pi bench's 3,700, mostly failed gmin stepping) were the parts that could go.

## What changed

- The lane benches take the logic's codes from the corner's committed parameter set, which now
  carries the data slicers' decision delays, and no longer run the block runs. The tests tie every
  committed set to the present cells and scripts by a hash of their sources, and the model bench
  still runs the block runs at every corner (signoff takes a bench's figures only from the circuit
  it netlists).
- The offset bench takes the front end from DC sweeps and ramps only the slicers
  (`doc/notes/offset-bench-cost.md`).
- The variant's spacing runs start each code from code 0's levels without gmin stepping
  (`doc/notes/pi32-spacing-operating-point.md`).
- `.ci/run` runs the tests beside the sign-off instead of before it.

## Estimate for this tree

The figures are CPU seconds a corner. The lanes at tt, the pi bench at tt and ss_cold, the offset
samples and the block runs come from single-bench runs of this tree while other work loaded the
machine to about nine processes on eight cores. The other figures are those of the CI run of
a0d5389 or earlier ones, as the budget of each bench says. The faults rerun their bench at the
corners of the row that they fail.

| configuration | bench | corners | CPU s a corner | CPU s |
|---|---|---|---|---|
| quelor | lane | tt, ss_cold, ff | 1250 | 3750 |
| quelor | lane, quiet and ripple lanes | ss | 2500 | 2500 |
| quelor | model, block runs included | 4 | 400 | 1600 |
| quelor | offset, 8 samples | 4 | 35 to 67 a sample | 1600 |
| quelor | flow | one | 2700 | 2700 |
| quelor | pi, postamp, slicer, supply, timing, noise, tia | 4 | 520 | 2100 |
| quelor | logic | one | 60 | 60 |
| quelor | faults: phantom zero, supply, vote, interpolator signs (model at tt) | | | 950 |
| quelor | total | | | 15,300 |
| quelor32 | lane | tt, ss_cold, ff | 1700 to 2100 | 5700 |
| quelor32 | lane, quiet and ripple lanes | ss | 3600 | 3600 |
| quelor32 | model, block runs included | 4 | 1100 | 4400 |
| quelor32 | pi, code sweep and spacing at eight codes | 4 | 610 | 2440 |
| quelor32 | picodes | tt | 270 | 270 |
| quelor32 | noise, postamp, supply | 4 | 365 | 1460 |
| quelor32 | logic | one | 90 | 90 |
| quelor32 | faults: interpolator unit (picodes), deserialiser order (logic), quadrature inputs (model at tt) | | | 1460 |
| quelor32 | total | | | 19,400 |
| tia | DRC, LVS, extraction and its fault | | | 300 |
| tests | lint, model build, C++ and pytest tests | | | 700 |
| all | | | | 35,700 |

At full packing 35,700 CPU seconds take 74 minutes on eight cores. `.ci/run` gives quelor four
slots, quelor32 five and the TIA one, because the variant's share is the larger, and the model
bench's block runs and the ss lanes run several ngspice processes of their own. The longest single
benches are the variant's ss lane (its quiet and ripple lanes side by side, about 30 minutes of
wall time) and the 2 Gb/s flow, which starts late in its configuration.

Two costs stay out of CI, and their rows stand in `signoff/pending`: the quarter-rate build's routed
flow (about 4,200 CPU seconds and 39 minutes on two threads, `make flow32`, which now routes and
meets both clock budgets) and the variant's offset bench (105 to 177 CPU seconds a sample at tt, so
about 4,500 for its 32 samples, `make offset OFFSET_RATE=3.2`). Either one would take CI past
80 minutes at full packing.
