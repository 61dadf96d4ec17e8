# CDR path too slow for one word clock

## What failed

Mapped to the slow Liberty corner of the kit's standard cells (1.08 V, 125 C) by Yosys and timed
with OpenSTA before placement, the path from the word register through the vote to the
interpolator pin registers took 10.1 ns against the 8 ns word clock.

## Cause

The vote was summed by a loop that synthesised as a 16-deep chain, and the phase, rate and pin
mapping were computed after a mux on the vote. Yosys's resource sharing also merges two adders
whose results go through one mux into a single adder behind the mux, so the 16-bit phase add sat
behind the vote even where we had written the candidates apart.

## Fix

The vote is summed as a balanced tree, and every candidate phase, rate and pin image is formed from
registers alone. The vote picks one of them with an AND-OR select, which resource sharing leaves
alone. The same netlist flow now gives 7.3 ns, and the loop delay is still one word clock after the
word register.

## Run

Yosys synth, dfflibmap and abc on the slow Liberty file, OpenSTA with clk500 at 2 ns and clk250 and
clk125 as generated clocks, before and after the change, with the scratch harness rerun on each.
