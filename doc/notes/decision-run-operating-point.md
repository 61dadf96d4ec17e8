# Decision runs of the clock path

## What failed

The decision runs (data clock path, D0 and D1 with their retime flops, stepped inputs) first took
22 s of CPU each at tt and 19 s at ss, two to three times what their 5.5 ns transient needed. Two
further runs stopped with errors. At ff every probe of the first run came late, and at ss a
slicer output was still between the rails 700 ps after the cml2cmos crossing.

## Cause

ngspice's own count showed that the operating point took more time than the transient. The
clocks start at mid-level, so ck and ckb sit near vdd/2 at the operating point, and the flops'
latches are then half open. Gmin stepping failed and source stepping finished the job.

The first search placed its probes inside the window and took the window's ends on trust. At ff
the flip lay between the start of the window and its first probe. At ss the
clock buffer, the latch and the SR latch together can leave q switching 700 ps after the cml2cmos
crossing, where it was read.

## Fix

The retime flops are held in reset until 0.5 ns and a nodeset puts the cml2cmos output low, which
lets gmin stepping finish at tt and ss. At ss_cold it still fell back to source stepping, so the
operating point is now solved once, in a run of its own, and handed to every round as nodesets of
all node voltages. The rounds can share it because they all start from the same levels. Each
round then finds its operating point in a few iterations and takes about 9 s at tt.

The first round probes both ends of its window, so a flip outside it is reported rather than
assumed, and q is read 950 ps after the cml2cmos crossing, which is still ahead of the next clock
edge at every corner.

## Run

Hand runs of `instants()` at all four corners, and the decision decks rerun with `rusage all`.
