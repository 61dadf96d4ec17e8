# Held-clock quarter-rate lane at ff

After the clock section moved to its own level with gate dummies, the supply bench of the 3.2 Gb/s
lane stopped at ff. Its held-clock operating point failed dynamic gmin, true gmin and source
stepping and then sat in ngspice's transient operating point for over half an hour (the clean-clone
CI run of a0d5389, where the bench ran into its time limit). The front end's guesses and low
cml2cmos outputs, which start the lane bench, did not help either. The lane bench converges because
its bench phases start balanced at half the supply.

The supply bench of the variant therefore first runs 2 ns of transient from that balanced start,
with the bench phases ramped to their held levels in 100 ps, and hands the last node voltages to
the held-clock deck as nodesets (`QuarterRunner` in `benches/supply.py`). At ff the balanced start
converged by dynamic gmin stepping, and the held-clock operating point then converged at once.
The 2 Gb/s supply bench keeps its own start.
