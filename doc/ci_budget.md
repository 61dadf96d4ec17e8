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

## The clean-clone CI run of 5c67548

It took 6,160 seconds (103 minutes) and about 40,900 CPU seconds, against the 90 minutes allowed.
quelor and tia signed off (SIGNOFF PASS). quelor32 failed on one item outside `signoff/pending`: the
supply bench at ss did not finish in its 30 minutes, in the short transient that brings its held
clocks up (1 ps steps over 2 ns on the whole lane). That transient now steps at most 10 ps and the
bench has 60 minutes. A single-bench run of it at ss on a quiet machine then took 516 CPU seconds
and met supply_rejection at 0.115 uA/mV (build/fix-supply32-ss), and CI was not run again. The spec
checks took 88 minutes in both configurations, because the 2 Gb/s flow started after the offset,
pi and model benches and the variant's model benches ran their block runs late, and the planted
faults added 7 and 12 minutes after them.

| configuration | bench | runs | CPU s |
|---|---|---|---|
| quelor | lane (ss with its ripple lane) | 4 | 7,267 |
| quelor | flow | 1 | 3,311 |
| quelor | offset | 32 | 1,914 |
| quelor | model | 4 | 1,712 |
| quelor | pi | 4 | 1,159 |
| quelor | slicer, supply | 8 | 985 |
| quelor32 | lane (ss with its ripple lane) | 4 | 10,806 |
| quelor32 | model | 4 | 4,402 |
| quelor32 | pi | 4 | 2,784 |
| quelor32 | supply (ss timed out) | 3 | 1,507 |
| quelor32 | picodes, logic | 2 | 432 |

The lane transients cost 4.7 to 5.3 CPU seconds a bit at 2 Gb/s and 6.0 to 6.6 at 3.2 Gb/s in this
run, against 3.1 to 4.1 on a quieter machine, so the estimate below ran about 15 % low.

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
