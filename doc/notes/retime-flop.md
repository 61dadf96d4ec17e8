# Retime flop and the edge clock's dummy loads

The demux cells and div2 now use our own flop, `dff` in cells/dff.spice, in place of the kit's
sg13g2_dfrbp_1. It is a static master-slave flop without reset, 18 MOS devices against the kit
flop's 34. Master and slave are transmission gates, each followed by an inverter and held by a
clocked inverter while its gate is shut, and `qb` is an inverter on `q`. The flop has no clock
inverter of its own and takes `ck` and `ckb` from the clock buffer, so every flop loads both
clocks alike. The clock buffer's two drivers are therefore equal now. Before, the `ck` driver was
a third stronger, because the kit flops loaded only `ck`.

## What failed

The first dummy loads on the edge clock were sized by counting every flop clock pin at 3.5 fF,
which gave 114 fF of cap_cmim on `cke` and 112 fF on `ckeb`. With these the edge buffer ran late
against the data buffer at tt, by 8.4 ps on `cke` and 9.0 ps on `ckeb`. The edge slicers would
then have sampled that far after the quarter period that the model and the CDR assume.

The timing bench's first version measured the flop's clock-to-q in a run where the hold pair's
`d` returned at a fixed 1.78 ns. At ss the second `ck` edge comes at 1.79 ns, so that run sat at
the hold limit, `q` came late (193 ps against 180 ps) and the bisection's pass level moved with
it (hold -57 ps against -48 ps).

## Cause

A `dff` clock pin is two transmission-gate gates and two keeper gates, 1.66 um of gate in all,
and a transmission gate's channel is not inverted for the whole edge. The pin loads the buffer
like about 2 fF, not 3.5 fF. The hold pair's timing was tied to an absolute time, while the clock
edge comes about 90 ps later at ss than at tt.

## Fix

The dummy loads were sized by measuring the buffer delays rather than by counting pins. A scratch
deck holds both clock buffers as wired in the lane, each behind an sg13g2_inv_4 from one 1 GHz
source with 80 ps edges through 50 Ohm. The data buffer drives slicers D0 and D1, the four demux
cells, div2 and 30 fF of wire on each clock, and the edge buffer slicers E0 and E1, 20 fF of wire
and the dummies. The slicers take a slow square wave, so the demux cells see data. A run at
86.6 and 84.4 fF left the edge 0.6 and 1.1 ps late, which gives about 0.28 ps/fF, and the
dummies became 84 fF (7.5 um square) on `cke` and 80 fF (7.3 um square) on `ckeb`. The demux
cells and div2 thus load `ckd` like 74 fF and `ckdb` like 70 fF, their clock wire included.

The hold pair's `d` now returns at 1.98 ns in the first run, at least 150 ps after the edge at
every corner.

## Results

Edge buffer minus data buffer at vdd/2 on the rising edges, mean over seven periods after 4 ns
(the spread over those periods is at most 0.8 ps), and the data buffer's `ckb` rising edge minus
its `ck` falling edge, from the scratch deck on the schematic (working tree of 2026-12-21, the
corner's model lines as signoff writes them). The deck is not in the repository.

| corner | cke - ckd | ckeb - ckdb | ckdb - ckd |
|---|---|---|---|
| tt | -0.1 ps | -0.1 ps | 3.9 ps |
| ss | 4.0 ps | 3.9 ps | 5.5 ps |
| ss_cold | 3.6 ps | 3.4 ps | 3.3 ps |
| ff | -2.1 ps | -2.0 ps | 1.7 ps |

The 4 ps at ss and the -2 ps at ff come from the dummies, because cap_cmim is 10 % high at
cap_wcs and 10 % low at cap_bcs while the flop gates follow the MOS corner. With the unequal
drivers and the older loads the pi bench gave 5.0 to 9.2 ps of `ckb` against `ck`
(notes/edge-clock-load.md).

The flop itself, from the timing bench (`signoff sim signoff/quelor.toml timing --corner C --out
build/sim-flop-timing-C`, working tree of 2026-12-21, schematic), with a next-stage flop and 6 fF
of wire on `q`:

| corner | clock-to-q | setup | hold | demux_setup row |
|---|---|---|---|---|
| tt | 128 ps | 79 ps | -37 ps | 656 ps, met |
| ss | 181 ps | 107 ps | -49 ps | 512 ps, met |
| ss_cold | 182 ps | 107 ps | -48 ps | 525 ps, met |
| ff | 92 ps | 61 ps | -29 ps | 757 ps, met |

The lane at tt on the new flop (`signoff sim signoff/quelor.toml lane --corner tt --out
build/sim-flop-lane-tt`, working tree of 2026-12-21, TIA extracted and the other blocks schematic)
carried 262 bits of PRBS7 without an error and met its rows at tt. Against the kit flops in the
clean-clone CI run of 36d5685 it compares as follows:

| figure | kit flops | dff |
|---|---|---|
| MOS devices in the lane | 1967 | 1539 |
| CPU seconds a bit, lane transient | 3.93 to 4.20 (four corners) | 3.08 to 3.33 (four corners, CI run of 097c21c) |
| energy at tt | 11.15 pJ/bit | 10.89 pJ/bit |

The device counts are the MOS instances of the flattened lane netlist without the supply's decap
units, 1967 at commit 0808f04 as in notes/lane-simulation-cost.md and 1539 on the working tree.
The CPU figure of the new run shared the machine with other simulations, so the two compare only
roughly.

The lane at ss_cold (`--out build/sim-flop-lane-ss_cold`) stopped in its block runs, where the
decision search saw a slicer's decision flip more than once across the probes (L E L L). That
search now holds a `dff` on each slicer output, whose `d` pin is a transmission gate and loads the
slicer differently in each clock phase, unlike the kit flop's gate input. The search's later
rounds, whose probes lie a few picoseconds apart, now take a late probe between early ones by the
count of early probes, and only the first round fails on a second flip (`doc/clock.md`). With that
the lane carried 262 bits without an error at all four corners in the clean-clone CI run of commit
097c21c.
