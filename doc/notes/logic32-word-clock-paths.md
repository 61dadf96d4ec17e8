# Logic: quarter-rate paths that missed the 200 MHz word clock

## What failed

The first flow run of quelor_logic32 on the straight parameterised RTL ended its clock-tree repair
at -1.32 ns of setup slack at the slow corner, with 631 failing endpoints on clk200. Timed before
the clock tree, the path from `pair` through the group votes into the word register needed 2.8 ns
of its 2.5 ns. After the clock tree, before repair, the worst paths ran into the calibration's
crossings, pair sums and probe code and into the CDR's pin and phase registers, at up to -3.4 ns.

## Cause

Four things did not fit 5 ns (or 2.5 ns) at 1.08 V and 125 C with the 5 % derate:

- the group votes, which formed the transitions and both ones counts after `pair` was written;
- the calibration's four-operand sums of the shifted pass, summed over two slicers at once;
- the slicer index, which selects among four slicers' figures at every bit of the divider's
  inputs and of the crossings, and the choice of the widest of four brackets in front of the DAC;
- the sequencer's state decode and step time-out compare, which reached the CDR's selects through
  the loop enables and gated every register of the sequencer;
- the CDR's two adders in series from the rate to each phase candidate;
- the lock detector, which summed the word's vote as soon as it was formed and reset the step
  count from that sum.

## Fix

All in the quarter-rate build only, so the 2 Gb/s build stays cycle for cycle as it was:

- each group's transitions are marked early or late as the group is captured on clk400, and the
  counts are formed from those marks in the clk400 period before the word register;
- the compute step takes three words (per slicer, per pair, totals);
- the slicer's figures and the widest bracket's midpoint are registered, and a division or a probe
  starts one or two words later;
- the CDR's enables come from registers, and each step's count is compared with its limit a word
  ahead;
- the CDR keeps the early and late steps of its rate in registers beside the rate, adds only the
  10-bit fractions, and picks among the pin images of the present code and its two neighbours,
  because no step moves the code by more than one;
- the lock detector counts each vote a word after the CDR has used it.

## Run

Flow runs of the quarter-rate build into build/flow32 on two threads, and a clock tree built on the
placed netlist by hand in OpenROAD to list the failing endpoints before repair. The scratch Icarus
runs of the quarter-rate logic with a simple four-slicer model still lock with the expected
centres after each change.
