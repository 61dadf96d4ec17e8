# Slicer

The slicer is a StrongARM latch with an SR latch behind it and a 6-bit trim, one cell used four
times in the lane (D0, D1, E0 and E1). It decides on the rising edge of its clock and holds q until
the next decision, one nanosecond later.

| port | meaning |
|---|---|
| inp, inn | postamplifier outputs, common mode 0.84 to 0.99 V over the corners |
| clk | ck or ckb of a clock buffer |
| t0 to t5 | trim code, t0 the LSB, code 32 is zero offset, a larger code raises the threshold |
| q, qb | decision, q = 1 when inp exceeds inn by more than the trim offset |

## Latch

The clocked tail is 16 um wide so the common mode falls quickly at ss. The input pair is 6 um,
about 6 mV of offset sigma, and the cross-coupled NMOS of 3 um set the regeneration time constant
near 50 ps at ss. PMOS precharge devices return both the outputs and the pair's drains to vdd in
the low half of the clock, because a drain left partly discharged keeps a residue of the last
decision. Two 1.8 um cap_cmim from each input to the opposite drain turn most of the kickback into
common mode, which halves the differential kick seen through the postamplifier's load resistors.

## Trim

A step of 0.65 mV at the input would need fractions of a femtofarad of imbalance on the drains, so
the trim adds width to one side of the input pair instead. Binary units from 0.15 um (the LSB made
by length) to 2.4 um sit beside the inn device and are switched on the tail side, so both drains
see the same junctions at every code. t0 to t4 add width on the inn side and raise the threshold.
The inp side carries a copy of every unit for symmetry, and only its largest one is switched, by
t5 low, which lowers the threshold by 32 steps. Code 32 leaves every unit off.

## SR latch

Small isolation inverters on the StrongARM outputs keep the latch state from steering the next
decision, and NAND gates built from transistors hold q. Extra pull-downs from the isolation
inverters clear q and qb one stage ahead of the NAND path. q drives the retime flop of its demux
and about 10 fF of wire.

## Status

The slicer's own bench (decision time for 5 mV at ss, trim step and span, kickback) is not in the
project yet, so its figures are not measured by any run of the project. In the lane at tt, ss and
ff every slicer carried the pattern with no error (see the README).
