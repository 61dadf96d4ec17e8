# pi32: the 3.2 Gb/s interpolator

pi32 is the leaf cell of the quarter-rate lane that makes its sampling clocks. It is pi's
current-steering mixer with twice the units: 32 unit currents are steered between an I pair and a
Q pair, and each pair has a sign switch, so 128 codes cover the 800 MHz period in 9.77 ps steps
(0.031 UI, the same fraction of a UI as pi's 64 codes at 2 Gb/s). The lane uses four of them, all
on one code, and each drives cml2cmos and a clock buffer.

## Ports

| port | direction | meaning |
|---|---|---|
| ip, in | in | first input pair, full-swing bench phase |
| qp, qn | in | second input pair, 90 degrees after the first |
| s0 to s31 | in | unit selects, 1 steers the unit to the second pair |
| si, sq | in | sign of the first and second pair, 1 inverts |
| outp, outn | out | CML output, 0.4 V single-ended swing, to cml2cmos |
| ib | in | bias line, 25 uA into the cell's own diode |
| vdd, vss | supply | vddc in the lane |

The subcircuit line is

```
.subckt pi32 ip in qp qn s0 s1 ... s31 si sq outp outn ib vdd vss
```

## Circuit

Every input is divided to 0.4 of its swing and low-passed to about 250 ps (2.4 kOhm into 74 fF of
cap_cmim and 30 fF of mixer gates) before the mixer. At 800 MHz adjacent inputs are 312 ps apart,
and sharp edges would step from one to the other instead of blending. The time constant is pi's
200 ps scaled by the period, so the filtered inputs have the same shape in fractions of a period as
in pi. The mixer, the sign switches and the 400 Ohm loads are pi's, at the same 1.2 mA.

The units are not equal. pi's 16 units were fitted so that the steps are even against the bench at
all four corners, and each of them is split here into two units of half its current (29 to 47 uA),
because the inputs have the same shape. The walk over the units is pi's (`quelor.picode.pins(code,
32)`): each quadrant moves one unit a code from unit 0 up, and a sign changes only at the quadrant
boundary where its own pair has just been emptied. Codes 0, 32, 64 and 96 sit on the I, Q, -I and
-Q inputs.

The four interpolators share two bias outputs of the bias block: data and data-Q share `ib_pid`,
edge and edge-Q share `ib_pie`. Each cell's diode is half of pi's (25 uA), so the two diodes on one
line form pi's gate line and every unit mirrors it at pi's current density. Each cell draws 1.2 mA
in its units, 4.8 mA for the four, which is the variant's budget.

A quadrature interpolator is the same cell with its inputs rotated by 90 degrees: the later phase
on its first pair and the earlier one inverted on its second. With the bench phases at 0, 45, 90
and 135 degrees:

| interpolator | first pair | second pair | slicers on ck, ckb |
|---|---|---|---|
| data | 0 | 90 | D0, D2 |
| data-Q | 90 | 180 (0 inverted) | D1, D3 |
| edge | 45 | 135 | E0, E2 |
| edge-Q | 135 | 225 (45 inverted) | E1, E3 |

## Testbench

`benches/pi.py` is the interpolator bench of both rates (`--rate 2` in signoff/quelor.toml,
`--rate 3.2` in signoff/quelor32.toml). At 3.2 Gb/s the bench clocks are four 800 MHz phases with
80 ps edges through 50 Ohm, and the bias comes from the bias block and its 50 uA reference. At
2 Gb/s the script writes the deck that `benches/pi.sp` used to be, both 64-code interpolators with
the edge code 16 ahead and an operating point for every code, and reads it with the same `pimeas`
functions (doc/clock.md).

At 3.2 Gb/s the bench has two parts, the code sweep and the spacing runs, and bench pi runs both
because the variant's three locked rows all read it. Bench picodes (`--codes-only`) runs the code
sweep alone, in about a quarter of the time. Its row interpolator_monotonic_codes holds at tt only
and exists for the planted interpolator fault, so that a fault does not repeat the spacing runs at
four corners.

The code sweep holds the data interpolator with cml2cmos and a clock buffer, loaded with 200 fF
on ck and 183 fF on ckb (the data clock's demuxes, div2 and wire) and a slicer's clock pin, and a
copy of the quadrature interpolator's bias diode on its bias line. A first run at code 0 finds where the clock
rises, and one transient then steps the code a little after each rising edge, so that the next
edge has more than 900 ps to settle. The two codes after each quadrant boundary are held for six
and three periods, because the first unit that enters an empty pair takes a few nanoseconds to pull
its tail node down (doc/notes/pi32-sweep-tail-settling.md). A code's phase is its ck rising
crossing of vdd/2 after the 0 degree input, and INL is taken as at 2 Gb/s, against the end-point
line through code 0 and its repeat one period later.

The spacing runs hold lane32's own clock section, `cells/clocks32.spice`, which lane32 includes.
It contains the four paths, each interpolator through cml2cmos and a clock buffer, the clock route
and the dummies of the three other buffers. The data clock's demux and div2 clock pins are stood
in for by the same gate pair as those dummies (below), and the eight slicers (trim at mid-code) sit
on their clock pins. The slicer inputs come
from 0.29 V below vdd through 520 Ohm, as from the postamplifier's loads, with 10 mV between them.
Eight codes (0, 16, ..., 112) each get their own operating point and a 3.7 ns transient, because
a code stepped in from its neighbour has not settled a period later (doc/notes/pi32-bench-cost.md).
The deck carries a 1 TOhm shunt on every node, as the lane does, without which the operating point
fails at ss_cold. A slicer
decides on the rising edge of its own clock pin, so its decision instant is taken as that pin's
rising crossing of vdd/2. The StrongARM's aperture after that crossing is the same for the eight
slicers and drops out of the spacing. The instants are taken in the order D0, E0, D1, E1, D2, E2, D3,
E3, and each is compared with a grid of half a UI (156.25 ps) whose offset is the mean of the eight
errors, so a delay common to all eight does not count.

| figure | meaning | bound |
|---|---|---|
| pi.inl_deg | INL of the data interpolator, degrees of the 800 MHz period | at most 10 (row interpolator_inl) |
| pi.reversals | steps that are not positive | 0 (row interpolator_monotonic) |
| pi.min_step_ps, pi.max_step_ps | smallest and largest step | budget 5.5 to 15 ps |
| pi.spacing_ps | largest error of the eight decision instants, worst of the eight codes | at most 16 (row sampling_spacing) |
| pi.spacing_code | the code where it was found | |
| pi.duty_min_pct, pi.duty_max_pct | ck duty cycle of the four paths at the eight codes | |
| pi.skew_max_ps | ckb rising against ck falling | |
| pi.delay_code0_ps | 0 degree input to data ck at code 0 | |
| pi.pi_ma, pi.c2c_ma, pi.clkbuf_ma | supply currents of the four interpolators, converters and buffers at code 0 | |

Bench picodes prints the same step figures as picodes.*, and its row interpolator_monotonic_codes
allows no reversal at tt.

The spacing bench (`benches/spacing.py`, run by `make spacing32` outside the sign-off, because the
model bench's block runs measure the same skews) takes the decision instants themselves, at
codes 18 and 82, with `python/quelor/spacingruns.py`. It runs the same clock section and loads on
the package and the on-chip supply network, as the lane does, and gives each slicer its own stepped
input. A search of three rounds with four probes each finds, for all eight slicers at once, where
each decision flips after the rising crossing of the slicer's own clock. The search runs at the
first code, and its last round gives that code's crossings. A run with held inputs gives the second
code's crossings. An instant is a crossing plus its slicer's delay. One operating point, solved at
the first code, starts every run as node sets, because the circuit's operating point fails gmin
stepping at ss and the source stepping that follows costs more than a transient.

A slicer's skew is its instant less the data interpolator's instant and its place. The slicers on
true clocks (D1, E0, E1) are taken against D0 and those on complement clocks (D3, E2, E3) against
D2, because the model takes D0 and D2 from the data interpolator's rising and falling tables, so
D0 and D2 are zero by definition. `spacingruns.skews(runner, codes)` returns the mean of the two
codes in the order D0 D1 D2 D3 E0 E1 E2 E3, in ps, for the model's `slicer_skew_ps`, and prints
its CPU seconds as skew_runs_cpu_s.

| figure | meaning |
|---|---|
| spacing.skew_SLICER_codeCODE_ps | each slicer's skew at each code, D0 and D2 left out |
| spacing.decision_after_clock_SLICER_ps | delay from the slicer's own clock crossing to its decision |
| spacing.spacing_code18_ps, spacing.spacing_code82_ps, spacing.spacing_ps | spacing error of the eight decision instants at each code, as pi.spacing_ps takes it, and the worse code |
| spacing.skew_runs_cpu_s, spacing.cpu_s | CPU seconds of the runs |

The measurements are in `python/quelor/pimeas.py` and `python/quelor/spacingruns.py`, tested in
`tests/test_pimeas.py` and `tests/test_spacingruns.py`. The planted fault
`tests/faults/pi32_unit_steering_swapped.patch` exchanges the steering gates of unit 20, so the
phase steps back wherever the walk reaches that unit, and the row interpolator_monotonic_codes must
fail. The planted fault `tests/faults/clocks32_quadrature_not_rotated.patch` gives the data-Q
interpolator the data interpolator's inputs, so ckq runs with ckd, D1 and D3 get a skew of one UI,
and the variant's model must fail the row model_jitter_tolerance.

## Results

Schematic, each corner run alone. The runs with lane32's clock section (named `clock-*`) were
made with the bench and cells of commit 7f1204f, by
`signoff sim signoff/quelor32.toml pi --corner CORNER --out build/clock-pi-CORNER`. The earlier
runs (named `sim-pi32-*`) had equal ideal capacitors on the four buffers and are kept for
comparison. The machine carried a load of 9 to 12 on its 8 cores during the `clock-*` runs,
which inflated their CPU seconds by about 1.6 against the earlier runs.

| corner (run) | clock loads | INL (deg) | reversals | steps (ps) | spacing (ps, code) | ck duty (%) | skew (ps) | 0 deg to ck at code 0 (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt (clock-pi-tt) | lane32's | 2.46 | 0 | 6.9 to 14.1 | 5.96 (48) | 49.1 to 50.1 | 10.3 | 642 | 1028 |
| ss (clock-pi-ss) | lane32's | 2.58 | 0 | 7.8 to 16.6 | 6.07 (32) | 48.7 to 49.8 | 14.2 | 817 | 955 |
| ss_cold (clock-pi-ss_cold) | lane32's | 3.19 | 0 | 6.9 to 17.4 | 5.50 (112) | 48.2 to 49.4 | 11.2 | 836 | 787 |
| ff (clock-pi-ff) | lane32's | 5.20 | 0 | 6.2 to 13.5 | 6.68 (48) | 49.4 to 50.6 | 5.6 | 515 | 820 |
| tt (sim-pi32-tt-d) | ideal | 2.46 | 0 | 6.9 to 14.1 | 4.6 (48) | 49.1 to 50.1 | 7.8 | 642 | 628 |
| ss (sim-pi32-ss-b) | ideal | 2.58 | 0 | 7.8 to 16.6 | 4.0 (32) | 48.6 to 49.8 | 10.9 | 817 | 620 |
| ss_cold (sim-pi32-ss_cold-b) | ideal | 3.19 | 0 | 6.9 to 17.4 | 7.4 (16) | 48.2 to 49.4 | 7.7 | 836 | 648 |
| ff (sim-pi32-ff-b) | ideal | 5.20 | 0 | 6.2 to 13.5 | 5.8 (48) | 49.5 to 50.6 | 3.6 | 515 | 615 |

The code sweep is the same in both sets, so its figures repeat exactly. With lane32's clock section
the spacing error grows by 0.9 to 2.1 ps at tt, ss and ff, falls by 1.9 ps at ss_cold, and stays
within 6.7 ps at every corner against 16 ps. Of the 1028 CPU seconds at tt, the code sweep took
about 300 and the spacing runs about 720.

All three rows are met at every corner run. The largest step is a quadrant boundary step, which the
one-period sweep reads up to 6 ps too large, so the 15 ps budget is exceeded by the bench figure at
ss and ss_cold but not by the cell. From their own operating points, codes 31 to 32 and 127 to 0 step
10.7 and 11.3 ps at ss_cold (doc/notes/pi32-sweep-tail-settling.md).

The spacing error comes mostly from the complement clocks. In the earlier run at ss_cold, ckb rises
up to 15 ps (code 16) before the place half a period after ck, so D2, E2, D3 and E3 sit early
against D0, E0, D1 and E1, while at codes 64 to 96 they agree within 1 ps. The data and edge
instants of one code agree within 0.9 ps at tt and ss_cold, because the edge paths are the data
paths 45 degrees later. The last two rises of a pin differ by up to 1.4 ps from one period to the
next, which is about the settling error of the figure.

The supply currents of the four paths at code 0, with the clock loads of the earlier runs, are
below. The `clock-*` runs give the same within 0.06 mA at tt and ss.

| corner | four pi32 (mA) | four cml2cmos (mA) | four clock buffers (mA) |
|---|---|---|---|
| tt | 5.53 | 1.66 | 3.22 |
| ss | 5.01 | 1.39 | 2.97 |
| ss_cold | 4.94 | 1.27 | 2.91 |
| ff | 6.04 | 2.07 | 3.48 |

The pi32 current includes the inputs' dividers (sixteen 4 kOhm resistors from vdd) besides the
units. The buffers' current includes charging the clock loads and the slicers' clock pins.

Bench picodes at tt (`signoff sim signoff/quelor32.toml picodes --corner tt --out
build/clock-picodes-tt`, commit 3f9a71a) repeats the code sweep's figures above and took 268 CPU
seconds, a quarter of bench pi's 1028 at the same load. The planted fault
`pi32_unit_steering_swapped` in a copy of the tree with the patch applied (same command, run
`clock-fault-pi32-tt` in that copy) gives 4 reversals, one a quadrant, with the smallest step at
-10.8 ps and INL at 7.3 degrees in 250 CPU seconds, so the row interpolator_monotonic_codes fails.

The spacing bench with the search as committed in 20817f6 (`signoff sim signoff/quelor32.toml
spacing --corner CORNER --out build/clock-spacing-CORNER4`) gives each slicer's skew in ps:

| corner (run) | code | D1 | D3 | E0 | E1 | E2 | E3 | spacing (ps) | decision after clock (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (clock-spacing-tt4) | 18 | 3.02 | -1.80 | -0.12 | 4.10 | 1.69 | -1.46 | 4.80 | 35.8 to 37.5 | 217 |
| | 82 | -0.84 | 1.42 | 0.10 | -4.65 | 1.11 | 4.92 | 4.92 | | |
| ss (clock-spacing-ss4) | 18 | 1.06 | -3.91 | -0.35 | 4.12 | -0.10 | -5.34 | 5.06 | 55.7 to 57.4 | 213 |
| | 82 | -4.33 | 0.44 | -1.09 | -3.31 | 0.24 | 3.10 | 3.29 | | |
| ss_cold (clock-spacing-ss_cold4) | 18 | 2.15 | 0.24 | 0.39 | 3.14 | -0.10 | -4.66 | 5.93 | 66.4 to 70.7 | 232 |
| | 82 | -3.15 | 4.43 | -0.15 | -6.75 | -0.80 | 4.16 | 7.43 | | |
| ff (clock-spacing-ff4) | 18 | 3.58 | -1.72 | -1.56 | 4.58 | -2.62 | -3.12 | 5.84 | 22.0 to 25.8 | 287 |
| | 82 | 0.12 | 2.52 | -1.32 | -1.94 | -2.62 | 5.56 | 5.47 | | |

The decision instants give a spacing of 4.9 to 7.4 ps at the worse of the two codes, against 5.5 to
6.7 ps from the clock crossings of bench pi over eight codes. The skews of D1, D3, E1 and E3 change
sign between codes 18 and 82, which are the same units with both signs inverted, so they come from
the duty error of each path rather than from its load. The mean over the two codes, which `skews`
returns, stays within 2.7 ps of zero for every slicer at every corner. The decision delays repeat
within about 3 ps from one run to the next (E0 at tt read 39.7 ps in run `clock-spacing-tt3` and
36.5 ps here). The probes fall in successive periods, and the clocks move by a few picoseconds from
one period to the next, which the search cannot tell from a later decision. A first version of the
search, with a crossing run at each code and every run solving its own operating point, took 306
CPU seconds at tt and 428 at ss, and a window starting at 0 ps missed the flip at ff (run
`clock-spacing-ff3`).

With the quadrature fault applied to a copy of the tree (commit 17fa7f4 and
`clocks32_quadrature_not_rotated.patch`, same command at tt, run `clock-fault-quad-tt` in that
copy), D1 and D3 read -312.5 ps at both codes, exactly one UI early, and the other skews stay within
6.3 ps. Whether the model then fails model_jitter_tolerance depends on the model bench at the
quarter rate and was not run here.

The 2 Gb/s rows through `benches/pi.py --rate 2` (`signoff sim signoff/quelor.toml pi`, runs
`build/sim-pi32-pi2g-tt` and `build/sim-pi32-pi2g-corners`, same tree as the earlier runs) repeat
the figures of doc/clock.md. After the split, run `clock-pi2g-tt` gave 1.79 degrees, no reversal
and steps of 14.68 to 16.64 ps at tt in 173 CPU seconds, with all four rows of that bench met.

| corner | INL (deg) | reversals | steps (ps) | CPU (s) |
|---|---|---|---|---|
| tt | 1.80 | 0 | 14.66 to 16.70 | 171 |
| ss | 3.21 | 0 | 13.19 to 17.63 | 180 |
| ss_cold | 3.13 | 0 | 14.09 to 17.68 | 180 |
| ff | 4.24 | 0 | 13.32 to 19.11 | 211 |
