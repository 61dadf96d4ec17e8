# Logic: the group counts missed the word clock's budget

## What failed

After global routing of the quarter-rate build at 45 % core utilisation, the worst clk200 path ran
from `group_marks` (written on clk400 where clk200 falls) into `group_votes` at the word register,
with +0.06 ns of slack at the slow corner. The path has half a word clock, 2.5 ns, so the flow's
report put clk200 at 208 MHz against the 213 MHz (4.7 ns) budget.

## Cause

Each group's early-minus-late count was formed in that half period: two 8-input ones counters
and a 5-bit subtraction behind them, about 2.4 ns of cells and wire on the slow corner.

## Fix

The deserialiser now hands the four ones counts (early and late of each group, 4 bits each) to the
word register, and the CDR adds the two early counts and the two late counts and compares the
totals on clk200. The subtraction moved from the 2.5 ns path into the CDR's 5 ns path, where the
vote had about 2.4 ns of cells before the flow's repair buffers. No register was added, so the
loop delay stays at 1.5 words (`make logic-bench32` prints loop_delay_words = 1.5). The 2 Gb/s
build does not use the counts, and its Yosys netlist is unchanged.

## Run

OpenSTA on the globally routed database of the 45 % run, with parasitics estimated from placement,
for the paths out of `group_votes`, then `make lint`, `make logic-reset`, `make logic-reset32`, `make logic-bench` (34 of 34) and
`make logic-bench32` (34 of 34, loop_delay_words 1.5) on the changed RTL. Routed at 40 % with
timing-driven placement (run `flow32-a2`), the path has +0.29 ns at the slow corner and clk200
reaches 224 MHz. The run at 35 % on the old RTL (`flow32-a1`) had already brought the old path to
+0.34 ns, with a placement of its own, so the routed runs do not measure the gain of the change
alone. The runs are listed in `doc/flow.md`.
