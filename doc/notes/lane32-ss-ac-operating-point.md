# The variant's ss lane stalled in its AC runs' operating point

## What failed
At ss the lane bench runs AC runs of the lane with held clocks on the lane's codes, so that the
model can choose the ripple lane's frequency. On the logic's codes (interpolator 126, trims 39, 39,
37 and 38) the operating point of that deck failed dynamic gmin, true gmin and source stepping and
fell into ngspice's transient operating point, where it sat for over ten minutes
(build/pre32-ss, stopped). The clean-clone CI run of eab173b passed its 120 minutes, and this
stall may have been part of it; the part of its log that was kept does not show where it stood.

## Cause
The held-clock lane at 3.2 Gb/s shares the transient's trouble with unequal trims
(`lane32-trim-operating-point.md`), and the supply bench had already met the held clocks' own
trouble at ff (`supply32-operating-point-ff.md`).

## Fix
At 3.2 Gb/s the AC runs hold the trims at mid-code, which act inside the slicers and move nothing on
the supplies or on sp and sn, and they run on the supply bench's runner, which first brings the
held clocks up from half the supply in a 2 ns transient. The stand-in test of the quarter-rate lane
at ss runs that path. The ripple lane itself keeps the logic's trims.
