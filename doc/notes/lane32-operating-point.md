# Quarter-rate lane's operating point

## What failed

Two tt runs of the 3.2 Gb/s lane bench were started from the same cells but for the
postamplifier's last stage, whose drive went from 1.5 to 1.25 in between, and the code search
then chose interpolator code 14 instead of 13. The first lane's operating point converged only by
source stepping, after dynamic and true gmin stepping had failed. In the second every method
failed, the transient operating point included, and ngspice gave up with every node at NaN
(build/sim-lane32-tt-opfail, working tree of 2026-12-21).

## Cause

The operating point is solved with the bench phases at mid-level, as the transient begins. Every
interpolator, cml2cmos and clock buffer then sits at its balance, and so do the eight slicers and
the 44 flops behind them, so the solver starts among many high-gain nodes with no clear state. The
2 Gb/s lane has half of these and converges, and the quarter-rate lane is close to the edge.

## Fix

The quarter-rate lane's operating-point deck gets the front end's starting guesses, as the block
runs use them (`frontend.GUESSES` on the lane's own node names), and `.nodeset` of 0 V on the four
cml2cmos outputs, as the 2 Gb/s decision runs do. With these, the failing deck converged by source
stepping in about 4.5 minutes. Holding the bench phases at their levels at time zero in place of
mid-level did not help, as the deck still needed source stepping.
