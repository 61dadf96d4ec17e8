# Retime, demux and divide-by-two

The back of the lane turns the four slicer outputs into rx_bits, eight bits at 500 MHz, and makes
clk500. Each slicer feeds its own 1:2 demux cell. The cell retimes the bit onto the rising edge of
the data clock `ck`, keeps the bit before it, and loads the pair into an output register once
every two periods. The divide-by-two `div2` runs from `ck`, and its output is both clk500 for the
logic and `en` for the four demux cells. All three cells are sg13g2_stdcell flops, muxes and
buffers. The flops are sg13g2_dfrbp_1 with RESET_B tied to vdd.

| cell | ports | slicers | contents |
|---|---|---|---|
| demux_r | d ck ckb en q0 q1 vdd vss | D0, E0 | retime, shift and enable flops, two load muxes, two output flops |
| demux_f | d ck ckb en q0 q1 vdd vss | D1, E1 | as demux_r, with one more flop on `ckb` in front |
| div2 | ck q qb vdd vss | | toggle flop, buf_8 on `q`, buf_1 on `qb` |

`ckb` has no load in demux_r. The port is kept so that both demux cells have the same port list.
`qb` of div2 has no load in the lane.

The cells carry their own wire loads as capacitors to ground, all at 0.2 fF/um of Metal2. The
rx_bits routes to the logic are in lane.spice, not in the cells.

| cell | net | estimate |
|---|---|---|
| demux_r, demux_f | d | 10 fF, 50 um from the slicer |
| demux_r, demux_f | ck, ckb, en | 6 fF each, 30 um across the cell |
| div2 | q | 80 fF for 250 um of `en` route to the demux cells and 150 um of clk500 to the logic, and 5 fF of logic clock input |

## Retiming

A slicer decides on its clock's rising edge and holds q for one period. The table gives the times
from the `ck` rising edge at which D0 decides, with q settling 400 ps after each decision, which
is later than the slicer's own budget.

| slicer | decides on | q settles | first capture | second capture |
|---|---|---|---|---|
| D0 | ck rising, 0 | 400 ps | ck rising, 1.0 ns | |
| E0 | edge clock, 250 ps | 650 ps | ck rising, 1.0 ns | |
| D1 | ckb rising, 500 ps | 900 ps | ckb rising, 1.5 ns | ck rising, 2.0 ns |
| E1 | edge clock complement, 750 ps | 1.15 ns | ckb rising, 1.5 ns | ck rising, 2.0 ns |

E1 settles near 1.17 ns at ss and misses the `ck` edge at 1.0 ns, so D1 and E1 are captured on
`ckb` first and then on `ck`. Capturing E1 on `ck` at 2.0 ns alone would meet setup but not hold,
because its next decision at 1.75 ns can reach q before 2.0 ns. After the `ck` capture every
stream is a 1 GHz sequence on `ck`.

The `ckb` to `ck` crossing in demux_f has only half a period. The `ckb` flop hands the bit on from
Q_N, one gate sooner than Q, and the `ck` flop takes its own Q_N as the retimed bit. That is worth
about 60 ps of setup at ss.

## Demux and enable

Behind the retime flop a shift flop keeps the previous bit. When the output register loads, q0
takes the previous bit and q1 the newer one, so q0 is always the older sample of the pair.

div2 toggles on every `ck` rising edge. The output register loads on the edge at which clk500
falls, and the logic captures rx_bits on the next edge, where clk500 rises, a full period later.
For example, with clk500 high before edge n:

| ck edge | output register | clk500 after the edge | logic |
|---|---|---|---|
| n | loads | falls | |
| n+1 | holds | rises | captures rx_bits |
| n+2 | loads | falls | |
| n+3 | holds | rises | captures rx_bits |

The load select does not come from `en` directly. Each demux cell registers `en` in a local flop
on `ck` and selects the load with that flop's Q_N. Because `en` alternates every period, Q_N is
high exactly in the periods where `en` is high, and `en` gets a whole period to cross the lane into
a flop input. With `en` on the mux select, the output register missed setup at ss
(notes/demux-enable-path.md). Note that this relies on div2 running. A stopped `en` would not
load the register the way a plain enable would.

div2 has no reset and starts in whatever state power-up leaves it. The start state only decides
whether words load on even or odd `ck` edges, that is, which bit of a pair lands first in a word.

## rx_bits order

A word loaded at `ck` edge n holds the samples below, with decision times counted in `ck` periods
from edge n. rx_bits changes one clock-to-output delay after edge n, and the logic captures it at
edge n+1.

| rx_bits | slicer | sample | decided at | periods to rx_bits | periods to capture |
|---|---|---|---|---|---|
| 0 | D0 | older (q0) | n-3 | 3 | 4 |
| 1 | D0 | newer (q1) | n-2 | 2 | 3 |
| 2 | D1 | older (q0) | n-3.5 | 3.5 | 4.5 |
| 3 | D1 | newer (q1) | n-2.5 | 2.5 | 3.5 |
| 4 | E0 | older (q0) | n-2.75 | 2.75 | 3.75 |
| 5 | E0 | newer (q1) | n-1.75 | 1.75 | 2.75 |
| 6 | E1 | older (q0) | n-3.25 | 3.25 | 4.25 |
| 7 | E1 | newer (q1) | n-2.25 | 2.25 | 3.25 |

D1 and E1 go through one more capture, so each of their bits reaches rx_bits one period after the
D0 or E0 bit decided half a period before it. In serial order a word therefore reads rx_bits 2,
0, 3, 1, one UI apart, and rx_bits[2] follows the previous word's rx_bits[1]. Each edge sample
sits between two data samples: [6] between [2] and [0], [4] between [0] and [3], [7] between [3]
and [1], and [5] between [1] and the next word's [2].

## Timing bench

benches/timing.sp runs the four demux cells and div2 at 1 GHz with the slicer outputs at their
latest. The clock is cells/clkbuf.spice, driven by a bench source with 80 ps edges through 50 Ohm
and an sg13g2_inv_4 in place of the cml2cmos output stage. `ck` and `ckb` carry 15 fF each for the
D0 and D1 slicer clock inputs and 50 fF and 30 fF of route, and each rx_bits output carries 45 fF
(40 fF of route and a 5 fF logic input). Each stream is a PRBS7 fragment from a source with 60 ps
edges behind 1 kOhm, and its transitions land at the "q settles" times of the retiming table,
taken from the first `ck` rising edge of a short first run. The demux cells and div2 have their
own supply, so the bench reads their current apart from the clock buffer's. The flops' clock pins
are charged by the clock buffer and are not in that figure.

A setup margin is the time from a flop input's 50 % crossing to the 50 % crossing of the clock
edge that captures it, less the setup time. A hold margin is the time from the previous clock
edge to the crossing. The bench checks every transition from 3.5 ns to 16.8 ns. Setup comes from
the Liberty of the corner nearest in supply, at the table's smallest slews and the worse of rise
and fall: 188 ps (slow_1p08V_125C) at ss and ss_cold, 115 ps (typ_1p20V_25C) at tt and 73 ps
(fast_1p32V_m40C) at ff. Hold is taken as zero, which is above what the tables give for these
clock edges.

| figure | meaning |
|---|---|
| setup_ps | worst setup margin of the output register flops |
| retime_setup_ps | worst setup margin of the retime flops, the `ckb` flop in demux_f included |
| shift_setup_ps, enable_setup_ps, div2_setup_ps | the same for the shift flops, the enable flops and div2 |
| hold_ps | worst hold margin of all these flops |
| capture_ps | worst time from an rx_bits crossing to the next clk500 rising edge |
| capture_hold_ps | worst time from a clk500 rising edge to the next rx_bits crossing |
| bit_errors | rx_bits samples at clk500 rising that differ from the bits sent |
| bits_checked | rx_bits samples compared |
| demux_current_ua | mean supply current of the four demux cells and div2 over 12 periods |

Every measure starts from a value it cannot return. If one finds nothing, or a flop input has no
transition in the window, the deck prints an error line and none of the figures. On copies of the
deck at tt, delaying E0 by 100 ps took 100 ps off its retime margin (223.6 to 123.8 ps), swapping
the ages of D0's two samples gave 10 bit errors in 48, and a misspelt node gave the error line.

A run costs about 80 s of CPU (18 ns of transient). The deck uses KLU because Sparse doubled the
run time at ss_cold (notes/timing-bench-runtime.md).

## Results

These are hand runs of benches/timing.sp on the schematics, one deck a corner holding the
corner's model lines, `.temp` and `.param vdd`, the sg13g2_stdcell SPICE netlist,
cells/clkbuf.spice, cells/demux_r.spice, cells/demux_f.spice and cells/div2.spice, followed by
the bench below its title line. `signoff sim` with these cells listed gave the same figures at tt
and ss_cold.

| corner | setup_ps | retime_setup_ps | shift | enable | div2 | hold_ps | capture_ps | capture_hold_ps | bit_errors | current |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 428 | 208 | 663 | 545 | 701 | 163 | 994 | 956 | 0 of 48 | 947 uA |
| ss | 168 | 107 | 501 | 339 | 560 | 226 | 994 | 946 | 0 of 48 | 874 uA |
| ss_cold | 176 | 107 | 498 | 343 | 555 | 225 | 998 | 938 | 0 of 48 | 872 uA |
| ff | 607 | 258 | 767 | 674 | 799 | 118 | 1000 | 961 | 0 of 48 | 1025 uA |

At ss the tightest path is the `ckb` to `ck` crossing in demux_f (107 ps), followed by the
capture of E1 on `ckb` (134 ps) and of E0 on `ck` (153 ps). The worst hold is at the shift flop
behind that crossing, 118 ps at ff. The demux cells and div2 draw 0.95 mA at tt, which leaves
about 1.05 mA of the 2.0 mA budget for the four slicers.

The bench drives every slicer output at its latest, so it does not exercise an early slicer. The
retime flops still hold in that case, because a slicer's q moves only after its own clock edge
and the flop's hold time is below zero.
