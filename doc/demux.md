# Retime, demux and divide-by-two

The back of the lane turns the four slicer outputs into rx_bits, eight bits at 500 MHz, and makes
clk500. Each slicer feeds its own 1:2 demux cell. The cell retimes the bit onto the rising edge of
the data clock `ck`, keeps the bit before it, and loads the pair into an output register once
every two periods. The divide-by-two `div2` runs from `ck`, and its output is both clk500 for the
logic and `en` for the four demux cells. Every flop is our own `dff` (cells/dff.spice), clocked by
both `ck` and `ckb` from the clock buffer. The load muxes are transmission gates, and div2 drives
its outputs with the kit's sg13g2_buf_8 and sg13g2_buf_1.

| cell | ports | slicers | contents | MOS devices |
|---|---|---|---|---|
| demux_r | d ck ckb en q0 q1 vdd vss | D0, E0 | retime, shift and enable flops, two load muxes, two output flops | 98 |
| demux_f | d ck ckb en q0 q1 vdd vss | D1, E1 | as demux_r, with one more flop on `ckb` in front | 116 |
| div2 | ck q qb vdd vss | | local clock pair, toggle flop, buf_8 on `q`, buf_1 on `qb` | 30 |
| dff | d ck ckb q qb vdd vss | | master-slave flop on the rising edge of `ck` | 18 |

`qb` of div2 has no load in the lane.

## Flop

`dff` is a static master-slave flop without reset. The master is a transmission gate, open while
`ck` is low, followed by an inverter, and the slave is a transmission gate open while `ck` is high,
followed by the inverter that drives `q`. Each latch holds its level through a clocked inverter
that is on while its gate is shut. `qb` is an inverter on `q`. We did not take `qb` from the slave's
storage node, because in div2's toggle loop that node would meet the opposite level stored in the
master each time the master opens, and the charge sharing glitches `q`.

The flop has no clock inverter, so it needs `ckb` from the clock buffer. A flop on the rising edge
of `ckb` (the first flop of demux_f) takes `ckb` on its `ck` pin and `ck` on its `ckb` pin. div2
has no `ckb` port and makes its own pair from `ck`, an inverter against an always-on pass gate,
as at the input of the clock buffer. Every flop loads `ck` and `ckb` alike, about 2 fF each. To
the clock buffer the four demux cells and div2 look like 74 fF on `ck` and 70 fF on `ckb`, their
clock wire included, which is what the edge clock's dummy loads in lane.spice stand for
(notes/retime-flop.md).

The master and slave gates are 0.42 um NMOS and 0.64 um PMOS, which keeps the clock load low, and
the keepers are 0.3 um. The `q` inverter is 0.74/1.12 um, enough for 45 fF of rx_bits route in an
output register.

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

The `ckb` to `ck` crossing in demux_f has only half a period. The retime flops, this crossing
included, keep at least 225 ps of setup margin at every corner (see Results).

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
on `ck` and selects the load with that flop's `qb`, with `q` on the other gate of each
transmission gate. Because `en` alternates every period, `qb` is high exactly in the periods where
`en` is high, and `en` gets a whole period to cross the lane into a flop input. With `en` on the
mux select, the output register missed setup at ss (notes/demux-enable-path.md). Note that this
relies on div2 running. A stopped `en` would not load the register the way a plain enable would.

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

## Lane

On the new flop the 2 Gb/s lane carried PRBS7 at tt with 0 errors in 262 bits, and the replay
through the logic compared 264 bits without an error (`signoff sim signoff/quelor.toml lane
--corner tt --out build/sim-flop-lane-tt`, working tree of 2026-12-21, TIA extracted and the other
blocks schematic). The eye was 190.3 mV against the model's 201.6 mV (5.9 %). In the clean-clone
CI run of commit 097c21c the lane on this flop carried 262 bits without an error at all four
corners and met every row of the 2 Gb/s configuration (README).

| figure | kit flops | dff |
|---|---|---|
| MOS devices in the lane | 1967 | 1539 |
| MOS devices in the demux cells and div2 | 886 | 458 |
| CPU seconds a bit, lane transient | 3.93 to 4.20 | 3.08 to 3.33 (CI run of 097c21c) |
| energy at tt | 11.15 pJ/bit | 10.89 pJ/bit |

The kit-flop figures are from the clean-clone CI run of commit 36d5685 (four corners, eight runs
side by side), and the device count is that of doc/notes/lane-simulation-cost.md. The dff figures
are from the run above, which shared the machine's eight cores with other simulations. The device
counts are the MOS instances of the flattened lane netlist, the kit cells' devices included and
the supply's decap units left out, as in that note, and the same count of commit 0808f04 gives
1967. The two CPU figures come from differently loaded machines, so they compare only roughly.

## Timing bench

benches/timing.sp runs the four demux cells and div2 at 1 GHz with the slicer outputs at their
latest. The clock is cells/clkbuf.spice, driven by a bench source with 80 ps edges through 50 Ohm
and an sg13g2_inv_4 in place of the cml2cmos output stage. `ck` and `ckb` carry 15 fF each for the
D0 and D1 slicer clock inputs and 42 fF each of route, which with the flops under test below makes
about 250 um of Metal2 a clock, and each rx_bits output carries 45 fF
(40 fF of route and a 5 fF logic input). Each stream is a PRBS7 fragment from a source with 60 ps
edges behind 1 kOhm, and its transitions land at the "q settles" times of the retiming table,
taken from the first `ck` rising edge of a short first run. The demux cells and div2 have their
own supply, so the bench reads their current apart from the clock buffer's. The flops' clock pins
are charged by the clock buffer and are not in that figure, and neither is div2's local clock pair.

The setup and hold times come from four more flops on the same `ck` and `ckb`. Each takes its
`d` through 1 kOhm and 10 fF, as a slicer output reaches the retime flop, and drives a flop of the
next stage, held with its master open, and 6 fF of wire. Two of them see one transition of `d`
towards the second `ck` edge of a short run (rising and falling), and eight bisection runs move
it towards the edge. A probe fails when `q` crosses vdd/2 more than 10 % later than its
clock-to-q with ample setup, or leaves its new level before 450 ps after the edge. The other two
see `d` change well ahead of the edge and return after it, and the bisection moves the return
towards the edge in the same way. Each time is the `d` crossing of the last passing probe, the
worse of rise and fall, and clock-to-q is the worst of the four with ample setup and hold.

A setup margin is the time from a flop input's 50 % crossing to the 50 % crossing of the clock
edge that captures it, less the setup time. A hold margin is the time from the previous clock
edge to the crossing, less the hold time. The bench checks every transition from 3.5 ns to
16.8 ns.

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
| dff_clk_to_q_ps | clock-to-q of the flop with ample setup and hold, worst of rise and fall |
| dff_setup_ps, dff_hold_ps | setup and hold time of the flop, worst of rise and fall |

Every measure starts from a value it cannot return. If one finds nothing, or a flop input has no
transition in the window, the deck prints an error line and none of the figures. On copies of the
deck with the kit flops at tt, delaying E0 by 100 ps took 100 ps off its retime margin (223.6 to 123.8 ps), swapping
the ages of D0's two samples gave 10 bit errors in 48, and a misspelt node gave the error line.

A run costs 89 to 102 s of CPU, 18 ns of main transient and nine runs of 2.4 ns for the flop.
The deck uses KLU because Sparse doubled the run time at ss_cold (notes/timing-bench-runtime.md).

## Results

These figures are from the schematic, `signoff sim signoff/quelor.toml timing --corner C --out
build/sim-flop-timing-C` at each corner on the working tree of 2026-12-21. The demux_setup row
(setup_ps at least 0) is met at every corner.

| corner | setup_ps | retime_setup_ps | shift | enable | div2 | hold_ps | capture_ps | capture_hold_ps | bit_errors | current |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 656 | 251 | 809 | 637 | 703 | 137 | 1035 | 937 | 0 of 48 | 358 uA |
| ss | 512 | 228 | 733 | 497 | 588 | 191 | 1056 | 917 | 0 of 48 | 334 uA |
| ss_cold | 525 | 225 | 732 | 499 | 589 | 189 | 1062 | 917 | 0 of 48 | 332 uA |
| ff | 757 | 274 | 858 | 737 | 785 | 101 | 1032 | 954 | 0 of 56 | 378 uA |

| corner | clock-to-q | setup | hold |
|---|---|---|---|
| tt | 128 ps | 79 ps | -37 ps |
| ss | 181 ps | 107 ps | -49 ps |
| ss_cold | 182 ps | 107 ps | -48 ps |
| ff | 92 ps | 61 ps | -29 ps |

The cells built from the kit's sg13g2_dfrbp_1, checked against its Liberty setup times, kept
168 ps on the output register and 107 ps on the retime flops at ss, and drew 0.95 mA at tt (the
hand runs of this bench that this document gave for the kit flops, schematic). Our flop is faster
from clock to `q` and needs less setup, so the output register now keeps 512 ps at ss and the
retime flops 225 ps at ss_cold. The worst hold margin is 101 ps at ff. The supply current fell to
0.36 mA because the kit flop's own clock inverters ran from this supply, while our flops' clock
pins are charged by the clock buffer.

The bench drives every slicer output at its latest, so it does not exercise an early slicer. The
retime flops still hold in that case, because a slicer's q moves only after its own clock edge
and the flop's hold time is below zero.
