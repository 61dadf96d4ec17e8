# Logic: calibration sums missed setup at the slow corner

After global routing the flow ended with -0.15 ns of setup slack at the slow corner, on the
calibration's `diff0` and `diff1`, and its repair got no further than -0.13 ns. The endpoints just
behind them (`slicer`, `step_words`, `pass`) had less than 0.3 ns left.

Cause: the compute step did everything in one word clock. It added the four crossings, rounded the
sum to the DAC code, subtracted each slicer's two crossings from that code and clamped the result,
and it took the four-operand trim worth and its size check on the same edge. At 1.08 V and 125 C,
with the 5 % derate, that chain is longer than the 8 ns of clk125.

Fix: the compute step registers the DAC code, its unclamped centre, the worth and the eye check,
and a new state (15, check) takes the distances and makes the decisions from those registers. The
calibration gives the same codes one word clock later. The logic bench still passes all 34 cases,
and after routing the worst setup slack is +0.56 ns, on the PRBS checker.
