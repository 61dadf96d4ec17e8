# Slicer ramps were too slow, then too coarse in time

## What failed
The first slicer bench found each threshold on a ramp of 1 mV a period across +-24 mV with the
whole demux_r on q and the time step capped at 5 ps. One ramp took over two minutes of CPU at tt,
so three trim codes alone were past the bench's budget and far past what the model's parameter
runs can spend. With the cap raised to 25 ps, the threshold at trim code 63 read 0.5 mV high at
tt, and at ff the end codes read 2 to 3 mV further out than at 5 ps, so the mean step came out
10 % high there.

## Cause
ngspice spends nearly all its time evaluating the PSP devices, every device at every step. The
demux's standard cells were about 60 % of the deck's devices, although only the retime flop loads
q. A longer step integrates the unbalanced discharge of the drains at the end codes less
accurately. Gear integration at 25 ps did not remove the error at tt.

## Fix
q is loaded by the retime flop and its 10 fF of wire alone, and every run caps the step at 5 ps,
which costs about what the whole demux did at 25 ps (1.2 CPU seconds a period). 2 ps gives the
same threshold as 5 ps. Coarse ramps of 2 mV a period cover windows that hold every step from 0.4
to 1.2 mV a code, and the bench follows with fine ramps of 0.4 mV a period over 4.4 mV, moved
along by most of a window when they miss. The model's trim step uses the coarse ramps of codes 0
and 63 alone.

## Runs
signoff sim of the slicer bench at tt, ss, ss_cold and ff (build/sim-slicer*), hand runs of one
ramp at code 63, tt, with caps of 25, 10, 5 and 2 ps and with gear at 25 ps, and of code 0 at ff
at 25 and 5 ps.
