# Flow: false hold misses between clk500 and the divided clocks

After the clock tree, the flow found 180 endpoints with hold misses and could not repair them all.
The worst slack was -1.39 ns, about the difference between the divided clocks' latency and
clk500's.

Cause: by default a hold check is made against the capture edge at the same instant as the launch.
`pair` is written only on the clk500 edges where clk250 falls, and the divided domains leave reset
while the counter still holds their clocks low, so that check does not exist in the circuit. The
divided clocks also carried a `-divide_by` waveform, which put clk125 in phase with clk250 instead of
on the falling clk250 edge where the counter makes it rise.

Fix: clk250 and clk125 are defined with `-edges {1 3 5}` and `-edges {3 7 11}` of clk500, and
`set_multicycle_path -hold 1 -start` from clk500 to both moves the hold check one clk500 period back.
The setup checks are unchanged. After routing the worst hold slack is +0.07 ns.
