# Flow: clock-tree builder crash on the divided clocks

The first flow run defined clk250 and clk125 on the Q pins of the divider's two flops
(`u_deser.u_div.count[0]` and `count[1]`). The clock-tree step stopped with signal 11 right after
it had found clk500 and its 28 sinks.

Cause: the clock-tree builder fails on a generated clock whose source pin is a register's own
output.

Fix: in synthesis (`ifdef SYNTHESIS`) each divided clock leaves the counter through an
sg13g2_buf_2 (`u_clk250_root`, `u_clk125_root`), and the SDC defines the generated clocks on their X
pins. Simulation, the model and the lint keep the plain assignments. `make lint` reads the kit's
Liberty as blackboxes, because Yosys's slang front end defines SYNTHESIS too. The buffers survive
the flow's buffer removal without a dont_touch, which had stopped placement with RSZ-3006 because
the resizer could then not buffer the counter bit that also feeds `phase`.
