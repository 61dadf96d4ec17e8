# Flow: no clock tree on clk125

With the clock roots in place, the clock-tree step built trees for clk500 and clk250 but skipped
clk125 with CTS-0105 ("already has clock buffer output32"). All 635 clk125 flops hung on one net,
and the worst hold slack after the clock tree was -8.3 ns.

Cause: clk125 is also an output port. Global placement buffers every port, and the buffer it put
on the clk125 port sat on the word clock's net with a source type that the clock-tree builder takes
for a tree already built. A buffer cell of our own in front of the port did not help, because the
flow's buffer removal took it out and the port buffer came back in its place.

Fix: the flow buffers input ports only (`BUFFER_PORTS_ARGS = -inputs`). The tree for clk125 then
has 635 sinks, and the output ports are driven by their flops, with the resizer's usual repair.
