# pi32 sweep: the first unit into an empty pair settles slowly

The first code sweep of the 3.2 Gb/s interpolator (`signoff sim signoff/quelor32.toml pi --corner tt`,
run `build/sim-pi32-tt-a`, schematic) changed code once a clock period. Its steps were 9 to 11 ps
inside each quadrant, but the first step of every quadrant came out at 0.4 to 6 ps and the next two
at 11 to 16 ps, in both interpolators of the data pair alike.

The cause is the tail node of the pair that has just been emptied. With no unit on it, that node
and the 32 steering drains on it float up towards the mixer's sources, about 300 fF in all. The
first unit that enters must pull it down by about 0.4 V on its own 29 uA, which takes a few
nanoseconds, so one period after the change that unit still carries part of its current into the
node and the clock is late. An operating point, as the 2 Gb/s bench computes for every code, does
not see this.

The bench now holds the two codes after each quadrant boundary for six and three periods
(`hold_periods` in `benches/pi.py`), which adds 28 periods to the sweep. In the lane the CDR moves
the code once a 5 ns word, so a step into an empty pair arrives a few picoseconds short for part
of a word, which the model does not yet carry.

## Remaining lag of the one-period sweep

The same tail nodes also lag while the walk moves a unit every period inside a quadrant. At ss_cold
we ran 15 codes from their own operating points, each with a 4.95 ns transient whose last two
periods agree within 0.3 ps (working tree on 2026-12-21, schematic, by hand from the run folder of
`signoff sim signoff/quelor32.toml pi --corner ss_cold --out build/sim-pi32-ss_cold-b`). Against
them the sweep's phases are early by 0.8 ps at code 1, 4.8 ps at code 16 and 6.7 ps at code 31, and
the sweep comes back to within 3 ps of them after each quadrant boundary. The steps across a boundary are
therefore read too large, 15.0 to 17.4 ps in the sweep against 10.7 ps (code 31 to 32) and 11.3 ps
(code 127 to 0) from operating points, and the steps just before it too small. At tt the same
two steps are 9.5 and 9.9 ps from operating points (run folder `build/sim-pi32-tt-d`) against 12.0
and 14.1 ps in the sweep. The sweep's INL
and extreme steps at 3.2 Gb/s carry this error of up to about 7 ps (2 degrees), well inside the
10 degree INL limit. Inside a quadrant the lag changes by less than 1 ps a code, so a unit that steps
back (about -10 ps, as the planted fault gives) still shows as a reversal. The largest step that the
bench prints is a boundary step and is read too large.

A sweep that holds every code for a 5 ns word, as the CDR does, or that averages a sweep up and a
sweep down (the lag changes sign with the direction) would remove most of it, at two to four times
the sweep's 3 CPU minutes. Neither has been run yet.
