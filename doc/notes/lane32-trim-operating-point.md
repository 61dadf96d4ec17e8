# Quarter-rate lane's operating point at unequal trims

With the trims that the logic found on the model at tt (36, 38, 36 and 38), the quarter-rate lane's
operating point did not converge. Dynamic gmin, true gmin and source stepping failed, and the
transient operating point that followed ran for over 20 CPU minutes before it was stopped. The same
deck with every trim at mid-code converged by source stepping. Solving at mid-code first and
handing that solution to the deck with the real trims as nodesets did not help, because the second
solve starts again from the trims' own levels.

The trim sources now hold mid-code at t = 0 and step to their codes at 1 ns with a 100 ps edge
(`trims_from_mid` in `benches/lane.py`). The operating point is therefore solved on balanced
slicers, and the trims reach their codes 1 ns before the photocurrent starts and 9 ns before the
first compared bit. In the first run on the logic's trims at tt the operating point converged by
source stepping and the transient went ahead. The 2 Gb/s lane converges at its own trims and keeps
static trim sources.
