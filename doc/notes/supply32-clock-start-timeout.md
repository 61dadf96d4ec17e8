# The variant's supply bench ran past its time-out at ss

## What failed
In the clean-clone CI run of 5c67548 the supply bench of signoff/quelor32.toml did not finish at ss
within its 30 minutes, so the row supply_rejection had no value there and the configuration failed.
The bench was still in its clock start, the short transient that brings the held clocks up from
half the supply before the held-clock operating point (`supply32-operating-point-ff.md`). That
run's operating point needed source stepping (about 12 minutes under a load of 11 on 8 cores), and
the transient then stepped at 1 ps over 2 ns of the whole lane.

## Fix
The clock start steps at most 10 ps, since its levels are only the next deck's starting guesses,
and the bench has 60 minutes. At ss on a quiet machine the bench then took 516 CPU seconds and
gave 0.115 uA/mV (build/fix-supply32-ss), as in the CI run of 097c21c before the clock start.
