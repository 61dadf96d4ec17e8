# Logic through the OpenROAD flow

The logic (`rtl/`) goes through the stock ihp-sg13g2 flow of OpenROAD-flow-scripts in
`$FLOW_HOME`, unchanged, from SystemVerilog to a routed and filled GDS, once for each build: the
2 Gb/s top `quelor_logic` and the quarter-rate top `quelor_logic32` of the 3.2 Gb/s variant. The
design folder `flow/` holds what the flow needs and nothing else:

| file | contents |
|---|---|
| config.mk, config32.mk | design, Verilog, SDC, corners and the few settings below, for each build |
| constraint.sdc, constraint32.sdc | clocks, derate, port delays, for each build |
| tracks.tcl | routing tracks on the cells' grid |
| fastroute.tcl | global-routing layer adjustment |
| flow.sh | runs the flow's Makefile with one of the configurations as DESIGN_CONFIG, in a work folder of its own |

`make flow` runs `flow/flow.sh` on the 2 Gb/s build into `build/flow` through `benches/flow.py`,
and `make flow32` runs the quarter-rate build into `build/flow32` (`benches/flow.py --build 32`).
The bench then prints the figures below from the flow's own reports, including each clock's fmax
(`fmax_clk500_mhz` and so on). In CI the same bench runs as the `flow` bench of
`signoff/quelor.toml` and of `signoff/quelor32.toml`, in its signoff run folder.

## Settings

Synthesis reads the RTL with Yosys's slang front end, which defines SYNTHESIS, and keeps Yosys's
own adder mapping (`SYNTH_ARGS = -noabc`). The flow repairs and times both Liberty corners,
slow_1p08V_125C and fast_1p32V_m40C (`CORNERS = slow fast`), with a hold margin of 50 ps. Core
utilisation is 45 % and the placement density 0.60. The clock tree uses clusters of at most 8
sinks, because the Liberty fanout limit of 8 binds the tree too, with a buffer every 100 um.
Routing tracks follow the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5), since the
platform's tracks miss it, and global routing keeps back 30 % of each layer, so detailed routing
converges in a few iterations. Fill uses sg13g2_fill_1 and _2 only, because the decap cells break
rule M1.b. Only inputs get port buffers (`BUFFER_PORTS_ARGS = -inputs`), as explained under
clocks. OR_SEED is 1. The quarter-rate build differs in the settings below.

| setting | 2 Gb/s | quarter rate | reason |
|---|---|---|---|
| CORE_UTILIZATION, PLACE_DENSITY | 45 %, 0.60 | 40 %, 0.58 | detailed routing stalled on Metal2 at 45 % (notes/flow32-routing-stall.md) |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, CELL_PAD_IN_SITES_DETAIL_PLACEMENT | 0, 0 | 1, 1 | the same |
| SETUP_SLACK_MARGIN | 0 | 0.3 ns | every clk200 path has a budget of 4.7 ns at the slow corner |
| HOLD_SLACK_MARGIN | 0.05 ns | 0.15 ns | the register ports' hold at the slow corner dropped below 0 in routing with 0.05 ns |

Global placement is timing-driven in both builds, as the flow's default. OpenSTA aborted inside the
timing-driven placement of the quarter-rate netlist of commit 7d1178e
(notes/flow-placement-sta-abort.md), so the early quarter-rate runs placed by wirelength alone.
The netlist of commit 4a8f4af places without the abort.

## Clocks and constraints

clk500 comes from div2 in the lane. The logic divides it into clk250 and clk125 with its own
2-bit counter (`u_core.u_deser.u_div`), and clk125 also leaves the block as a port. In synthesis
each divided clock leaves the counter through a buffer cell (`g_half.u_half_root` for clk250,
`u_word_root` for the word clock), and the SDC defines the generated clocks on those cells'
outputs. A generated clock on the register's own output crashed the clock-tree builder
(notes/flow-clock-root.md). The quarter-rate build divides clk400 by two in the same way and has
no half clock.

| clock | defined at | waveform (ns) |
|---|---|---|
| clk500 | port clk500 | period 2.0, rising at 0 |
| clk250 | u_core.u_deser.u_div.g_half.u_half_root/X | clk500 edges 1, 3, 5: period 4.0, rising at 0 |
| clk125 | u_core.u_deser.u_div.u_word_root/X | clk500 edges 3, 7, 11: period 8.0, rising at 2 |
| clk400 (quarter rate) | port clk400 | period 2.5, rising at 0 |
| clk200 (quarter rate) | u_core.u_deser.u_div.u_word_root/X | clk400 edges 1, 3, 5: period 5.0, rising at 0 |

The counter starts from 0 out of reset, so clk250 rises on every other clk500 edge and clk125
rises where clk250 falls. That places each clk125 edge 2 ns after the clk250 edge that loads
`quad`, which is the path the deserialiser is built around. A plain `-divide_by 4` would put
clk125 in phase with clk250 and time that path against the wrong edge.

`pair` is written only on the clk500 edges where clk250 falls, and the reset release reaches the
divided domains while the counter still holds their clocks low. No clk500 edge therefore launches
data into a divided clock's edge of the same instant, and the SDC moves the hold check from clk500
to clk250 and clk125 one clk500 period back (`set_multicycle_path -hold 1 -start`). Without it the
flow saw false hold misses of about a nanosecond on every `pair` bit (notes/flow-divided-clocks.md).
The quarter-rate build writes `pair`, its group marks and the held D2 sample only on the clk400
edges where clk200 falls, and its SDC moves the hold check from clk400 to clk200 in the same way.

| constraint | value | reason |
|---|---|---|
| clock uncertainty | 50 ps on every clock | |
| timing derate | 0.95 early, 1.05 late, on cells and nets | specification |
| rx_bits input delay | 0.90 min, 1.10 max against clk500 | the demux output register changes rx_bits 0.94 to 1.01 ns after a clk500 rising edge (timing bench at the four corners, `doc/demux.md`) |
| reg_addr, reg_wdata, reg_we input delay | 0.2 min, 2.0 max against clk125 | register block on the word clock |
| codes, word and status output delay | -0.2 min, 2.0 max against clk125 | leaves 6 ns of the word clock for the interpolator decoders, DAC and trims, and the reader of word |
| rst_n | false path | asserted asynchronously, released through the reset synchronisers |
| port drive and load | sg13g2_buf_2, 20 fF | |
| rx_bits input delay, quarter rate | 1.09 min, 1.36 max against clk400 | the same demux cells load on the ck edge where clk400 falls, so we take half a clk400 period plus the 2 Gb/s bench's -0.06 to +0.01 ns, widened by 0.1 ns each way, until a timing bench of lane32 measures it |
| word-clock port delays, quarter rate | 0.2 min and 1.25 max in, -0.2 min and 1.25 max out, against clk200 | a quarter of the word clock, as at 2 Gb/s |

The clk125 port is not buffered by the flow. A port buffer there sits on the word clock's own net,
where the clock-tree builder takes it for a finished tree and builds none, which left 635 flops on
one unbuffered net (notes/flow-word-clock-tree.md).

## Results, 2 Gb/s build

From `flow/flow.sh build/flow config.mk` on one thread, on the RTL of commit 7d1178e, which the CI
run of the `flow` bench of `signoff/quelor.toml` repeats (`benches/flow.py --read-only` printed
the figures). The slacks are the flow's final report after routing, with parasitics from OpenRCX,
at both Liberty corners with the 5 % derate.

| figure | value | row |
|---|---|---|
| worst setup slack | +0.58 ns (slow corner, clk500, the divider's count into the `pair` enables) | flow_setup, at least 0 |
| worst hold slack | +0.06 ns (fast corner, the clk500 reset synchroniser) | flow_hold, at least 0 |
| violations after detailed routing | 0 | flow_routing, 0 |
| derate applied | 5 % early and late, read back from the flow's final SDC | flow_derate, at least 5 |
| cells, fill left out | 6915 | |
| standard-cell area | 103323 um2 | |
| utilisation | 49 % | |
| flops | 721 | |
| clock buffers and inverters | 212 and 61 | |
| timing-repair buffers | 589 | |
| CPU time | 2688 s (48 minutes on one thread) | |

| clock | fmax in the flow's report (MHz) |
|---|---|
| clk500 | 706 |
| clk250 | 513 |
| clk125 | 138 |

The clk125 figure is the word clock's own paths, 7.26 ns against its 8 ns period, and its
tightest path runs from `data_word` through the vote and the lock detector into the step count.
The calibration's final sums were tighter still before they got a word clock of their own
(notes/logic-compute-timing.md). Detailed routing took 35 of the 48 minutes in five iterations
(2301 violations after the first, none after the last).

## Results, quarter-rate build

From `FLOW_CORES=2 python3 benches/flow.py --build 32 --work build/flow32-a2` (the same command as
`make flow32`) on the RTL of commit 4a8f4af with the settings above, run `flow32-a2`. The figures
are the flow's final report after routing, with parasitics from OpenRCX, at both Liberty corners
with the 5 % derate. The slacks at each corner come from OpenSTA on the run's `6_final.odb`,
`6_final.sdc` and `6_final.spef`.

| figure | value | row |
|---|---|---|
| worst setup slack | +0.29 ns (slow corner, the group marks into the counts at the word register) | flow_setup, at least 0 |
| worst hold slack | +0.14 ns (fast corner, the compute step's held shift on clk200 and the group marks on clk400) | flow_hold, at least 0 |
| violations after detailed routing | 0 | flow_routing, 0 |
| derate applied | 5 % early and late | flow_derate, at least 5 |
| cells, fill left out | 11072 | |
| standard-cell area | 173847 um2, 46 % utilisation | |
| CPU time | 4173 s (39 minutes on two threads) | |

| corner | setup clk400 | setup clk200 | hold clk400 | hold clk200 |
|---|---|---|---|---|
| slow | +0.35 ns | +0.29 ns | +0.41 ns | +0.41 ns |
| fast | +0.80 ns | +2.05 ns | +0.14 ns | +0.14 ns |

| clock | fmax in the flow's report (MHz) | budget |
|---|---|---|
| clk400 | 464 | 426 (2.35 ns) |
| clk200 | 224 | 213 (4.7 ns) |

The clk200 figure is still set by the counts of the group votes, which are launched on clk400
where clk200 falls and taken by the word register half a word clock later, so OpenSTA scales that
2.5 ns path to the word clock's period. The deserialiser now hands the word register the early and
late counts of each group and the CDR takes their difference on clk200, so only the ones counters
sit on that path (notes/logic32-group-count-path.md). Detailed routing took 29 of the 39 minutes.

### Runs

Every run is `benches/flow.py --build 32` with `FLOW_CORES=2`. Violations are the detailed
router's count after each iteration. The antenna repair after routing adds diodes and reroutes
around them, and the counts after those reroutes follow a slash.

| run | RTL | settings | routing violations | setup (slow, fast) | hold (slow, fast) | fmax clk400, clk200 (MHz) | CPU, wall |
|---|---|---|---|---|---|---|---|
| flow32 | 7d1178e | 45 %, 0.60, no padding, wirelength-driven placement, hold margin 0.05 ns | 4099, 1914, 1897, then stopped | +0.06 ns slow after global routing | +0.05 ns slow after global routing | 456, 208 after global routing | 796 s to the end of global routing |
| flow32-a1 | 7d1178e | 35 %, 0.50, one site of padding, wirelength-driven placement, hold margin 0.05 ns | 3552, 1024, 811, 8, then 1 until 0 in the 17th / 9, 2, 3, 0 / 7, 0 | +0.15, +0.80 ns | -0.02, +0.06 ns | 465, 206 | 5765 s, 57 minutes |
| flow32-a2 | 4a8f4af | 40 %, 0.58, one site of padding, timing-driven placement, hold margin 0.15 ns | 2974, 864, 660, 10, 3, 3, then 1 until 0 in the 11th / 4, 0 | +0.29, +0.80 ns | +0.41, +0.14 ns | 464, 224 | 4173 s, 39 minutes |

In flow32-a1 the word clock was set by the calibration's paths from the step count (+0.15 ns at
5 ns), which the wider placement had stretched, and the hold of port `reg_wdata[7]` into
`forced_dac[7]` missed by 0.02 ns at the slow corner. Its global routing stage alone took 15
minutes, most of it in timing repair. The group-count path had +0.34 ns there, so the two routed
runs do not separate the RTL change from the change in placement.

![Routed logic block](flow_routed.png)

The picture is the flow's `6_final.gds`, drawn by `tools/plot_layout.py` (`make flow-plot`). The
flow's own LVS target fails as installed, so no LVS of the routed block was run, and the kit's
KLayout DRC was not run on it either. The routing violations above are the detailed router's own
count.
