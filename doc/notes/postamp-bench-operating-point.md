# Postamp bench: transient operating point in the DAC sweep

## What failed

The postamp bench's window sweep fell back to ngspice's transient operating point 7 times at
ss_cold and twice at ff, and source stepping failed before each of those. The bench still read
every threshold, but signoff notes a bench whose operating point needed that fallback. With ngspice's
`trace` on the sweep index at ss_cold, each of the 36 points where Newton failed in the window sweep
was the first point of a code divisible by four (16, 28, 36, 52 and so on up to 248), that is a code
step that changes three or more bits. No other point of the sweep failed.

## Cause

There were two causes, and the second turned the first into a fallback.

Newton cannot get from one code to the next when several switch pairs of the DAC change state in
one step. The bench moved every changed bit by vdd at once, and the minimum inverter in each bit
turns the other switch gate over with a gain near 12, so even a ramped bit flips its pair within
one step. From such a point Newton cycles, and more iterations do not end it (attempt 1).
A small deck of the bias block, the DAC and stage 1, swept over the 256 codes at a fixed input,
failed 33 times at ss_cold (8 of them ending in the transient fallback). The same deck with the
DAC's outputs tied to fixed voltages ran through without a failure, so the DAC does this only
while it drives the stage-1 loads.

After a failed point, ngspice solves the whole deck again from scratch. That solve is marginal at
ss_cold. Direct Newton and both kinds of gmin stepping fail, and source stepping either ends it
or fails, depending on the solution that the solve starts from. The same holds for the solves
that start each analysis, so the bench's last operating point (code 40, TIA back on) went to the
transient fallback in some runs of the new sweep too.

## Fix

Attempts, each first at ss_cold:

1. More Newton iterations at each sweep point (itl2 = 200) over codes 48 to 127: the same 12
   points failed, now ending in gmin stepping. At a failing point of the small deck even 2,000
   iterations did not converge.
2. The changed bits ramped over 1, 3, 5 or 7 extra points before each code's window: over codes
   48 to 127, ramps of 3 to 7 points failed 0 to 3 times instead of 12, and a single point 6 times.
   On the small deck, five extra points still failed 3 times at ss_cold and 23 times at ff, almost
   always at the step where the inverters crossed their trip point.
3. The ramp over five points of a sixth of vdd, with each inverter output held while the bits
   move, and starting guesses for the bias lines. This is the bench now.

In the third attempt a 10 mS conductance ties each inverter output (`xpa.xdac.dn0` to `dn7`) to
the complement of its bit during the ramp and for one more point that settles the new code, so the
switch gates also move in steps of a sixth of vdd. The conductance is zero at every point where a
threshold is read. On the small deck this ran with no failure at ss_cold and ff, at two input
levels each, where holds over one to three points still failed at ff. The end codes are now read
the same way. One sweep goes up at code 0, takes the DAC to code 255 over six points and comes back
down, in place of the nested sweep whose jump from code 0 to code 255 fell back once at
ss_cold_high. The `.nodeset` guesses for the bias block, the stage and DAC bias lines and the TIA's
bias lines (the PMOS gate lines given below vdd, so they follow the supply) let every solve from
scratch converge by direct Newton, except the first points of the two sweeps, which need dynamic
gmin stepping at some corners. A crossing outside its code's six window points is still counted
as a miss, and now a crossing among the ramp points counts too.

## Result

`signoff sim signoff/quelor.toml postamp` at each corner, before and after:

| corner | transient fallbacks before | after | wall time before (s) | after (s) |
|---|---|---|---|---|
| tt | 0 | 0 | 67 | 77 |
| ss | | 0 | | 74 |
| ss_cold | 7 | 0 | 526 | 82 |
| ff | 2 | 0 | 228 | 75 |

Every DAC figure came out the same to the digits printed (ss_cold: -19.496 and 88.096 mV at the
end codes, smallest step 0.39452 mV), and so did the gain, bandwidth, supply and common modes. The
largest step at ff moved by 0.01 uV and the peaking at tt and ff by 0.01 mdB. ss was not run
before the change, and its figures match those in `doc/postamp.md`.

At the eight crossed corners (`make crossed`, `doc/crossed_corners.md`) no sweep point failed and
no solve needed the transient fallback, including ss_cold_high and fs_cold_low, where the nested
sweep on the schematic TIA had stopped. The solves that start each analysis needed gmin stepping at
most crossings, and source stepping for the two operating points at ss_cold_bcs.

## What is left

The hold reaches into the DAC by net name, so a drawn DAC must keep `dn0` to `dn7` as labelled
nets, or the hold must move with its extracted netlist. The starting guesses are one set for every
corner. Where a corner's bias lines sit far from them, as at ss_cold_bcs, the solves from scratch
fall back to stepping again, which the bench's log shows.

## Runs

Hand runs of the bench's ss_cold deck from signoff's run folder, with `trace` on the sweep index,
over codes 48 to 127 and at single code steps. The small deck at ss_cold and ff at two input levels.
Then `signoff sim signoff/quelor.toml postamp` at the four corners before and after, and
`make crossed`.
