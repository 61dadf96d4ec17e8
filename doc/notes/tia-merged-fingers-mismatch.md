# Merged TIA fingers and mismatch

Magic extracts each finger of the drawn TIA as a device of its own, 478 MOS devices against the
schematic's few dozen, and in the offset bench the TIA holds about 60 % of all devices. We tried
signing off on our own extraction, Magic's netlist with every set of exactly parallel fingers
written as one device with `m` equal to their count, through the `extracted` key of the tia cell.
On the nominal netlist this changed nothing (the lane's eye and data-clock instants came out the
same to 0.01 %, and the tia bench gave 58.93 dBOhm and 1.73 GHz at tt). One offset sample fell from
59 to 25 CPU seconds.

It is wrong under mismatch, though. The kit's MOS subcircuit scales its threshold mismatch with
`m`, but draws the width and length deltas once for the instance, so a hundred merged fingers move
together where a hundred real ones average out. The TIA's offset against its replica then comes out
about ten times too large in those terms, and in the second offset sample at tt slicer D0 no longer
flipped within the bench's 1.6 uA window after trim.

The lane's configuration therefore keeps Magic's netlist as it is. The merge would have saved only
about 3 % of the lane transient, whose cost lies in device evaluations at every 10 ps step
(`lane-simulation-cost.md`).
