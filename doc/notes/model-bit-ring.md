# Model bit stream lost its first boundary

## What failed

The first closed-loop run stopped after 2040 clk500 periods with "bit stream asked for bit 0,
which has left its ring".

## Cause

Bits and their boundaries are kept in a ring of 8192, and the search for the bit at a given time
first compared the time with the boundary of bit 0. Once 8192 bits had been made, bit 0 had left
the ring.

## Fix

A boundary that has left the ring is worked out again from its formula, because it depends only
on k, the frequency offset and the SJ. Only the bits themselves must still be in the ring.

## Run

A debug loop of 20000 clk500 periods on the development parameter set, printing codes and lock
state every 500 periods.
