# Lane operating point at ss_cold

In the first whole-lane run at all four corners, the lane at ss_cold stopped before its transient:
dynamic gmin stepping, true gmin stepping, source stepping and the transient fallback all failed
("Timestep too small; initial timepoint", at the pad's ESD diode). The same deck converged at tt,
ss and ff, and the front-end and clock-path decks of the code search converged at ss_cold.

Cause: the operating point of the whole lane, with its latches and flip-flops and the cold
corner's high thresholds, has nodes that no DC path defines well enough for the solver. We did
not find a single floating node. Operating points of the ss_cold deck with a larger gmin, with
more gmin and source steps, and with KLU all failed as well.

Fix: the lane decks set `.options rshunt=1e12`. One teraohm from every node to ground draws about
a picoampere and moves no figure of the lane, and with it the ss_cold operating point converged
(op of the ss_cold lane deck with each option).
