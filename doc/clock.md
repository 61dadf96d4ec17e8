# Clock path

Each of the two clock paths is an interpolator (`pi`), a CML-to-CMOS converter (`c2c`) and a
clock buffer (`clkbuf`). The data path runs at code c and clocks slicers D0 and D1, the demux flops
and div2. The edge path runs at c + 16, a quarter period later, and clocks E0 and E1.

## Interpolator

The bench I and Q clocks are 1 GHz and differential, each side swinging from 0 to vdd with 80 ps
edges through 50 Ohm, and Q lags I by 250 ps. Inside `pi` every input first goes through a divider
towards vdd (6 kOhm from the pin, 4 kOhm to vdd) and a 54 fF cap_cmim. The mixer gates therefore see
0.4 of the swing around vdd - 0.24 V, low-passed with a time constant near 200 ps.

We slow the inputs on purpose. With 80 ps edges, I and Q each switch the mixer completely in well
under the 250 ps between them, so their sum jumps from one to the other instead of blending, and
the steps ranged from a few picoseconds to over 100 (design review finding R2). After the filter
the two inputs overlap for most of the quarter period and the weighted sum moves smoothly.

The mixer is four NMOS pairs on one pair of 400 Ohm rppd loads: I straight, I crossed, Q straight
and Q crossed. A sign pin (`si` or `sq`) picks the straight or the crossed pair of its input, and 1
means inverted. Sixteen unit current cells, mirrored from the 50 uA at `ib`, are each steered to
the I pairs (`s` = 0) or to the Q pairs (`s` = 1). The units carry 58 to 94 uA, 1.2 mA in all. They
are not equal, because equal units gave steps from 11.6 ps at the end of a quadrant to 20 ps at
its start. The first unit is now the smallest, and from the middle of the quadrant on the units
grow, which brings every step between 13 and 19 ps at all four corners.

### Code mapping

Code c gives a phase near c × 5.625 degrees after I. Each quadrant moves the units over one at a
time in the order s0, s1, ..., s15, so a one-code step switches exactly one unit cell. A sign
changes only on the step into a quadrant's first code, where its own pair has just been emptied,
and the wrap from 63 to 0 is such a step. With k = c mod 16:

| codes | units on Q (`s` = 1) | `si` | `sq` | phase |
|---|---|---|---|---|
| 0 to 15 | s0 to s(k-1) | 0 | 0 | I towards Q, 0 to 84 degrees |
| 16 to 31 | sk to s15 | 1 | 0 | Q towards -I, 90 to 174 degrees |
| 32 to 47 | s0 to s(k-1) | 1 | 1 | -I towards -Q, 180 to 264 degrees |
| 48 to 63 | sk to s15 | 0 | 1 | -Q towards I, 270 to 354 degrees |

For example, code 5 sets s0 to s4, code 16 sets all sixteen units with `si` = 1, and code 20 sets
s4 to s15. Code 63 leaves only s15 on the inverted Q pair, and the step to code 0 moves s15 back to
I and clears `sq`. `quelor.picode.pins(code)` returns this table for the benches and the logic,
keyed as the cell's pins.

| port | meaning |
|---|---|
| ip, in, qp, qn | bench I and Q, 0 to vdd through 50 Ohm a side |
| s0 to s15 | unit cells, 1 steers the unit to Q |
| si, sq | sign of the I and Q pairs, 1 inverts |
| outp, outn | differential output, about 0.4 V a side |
| ib | 50 uA sourced into the pin |

## cml2cmos

`c2c` first limits the interpolator output in an NMOS pair with 2.3 kOhm loads, biased at 200 uA
from `ib`, which also keeps the interpolator load small and equal on both sides. Both preamplifier
outputs are AC-coupled (216 fF) into a true and a complement inverter path. The inverters' input
bias comes through 60 kOhm of rhigh from a shorted replica inverter, so each input sits at its
inverter's threshold. The two paths end in cross-coupled inverters, which average their duty
errors, and the buffered clock stays within 1.5 % of 50 % duty at every corner. An earlier
version biased each inverter from its own output and drifted in duty cycle for tens of
nanoseconds (doc/notes/c2c-self-bias-drift.md).

## Clock buffer

`clkbuf` splits `in` into a true path of four inverters and a complement path of a pass gate and
three inverters. Cross-coupled inverters tie the two paths at both inner levels and at the
outputs, so the edges of `ck` and `ckb` line up. The two drivers are equal, because every flop of
the demuxes takes both `ck` and `ckb` (`cells/dff.spice`), so the data clock carries about 120 fF on
`ck` and 116 fF on `ckb`. The edge buffer carries cap_cmim dummy loads up to the data buffer's, and
the two buffers' edges agree within 4 ps at the four corners (`doc/notes/retime-flop.md`).

| cell | port | meaning |
|---|---|---|
| c2c | inp, inn | interpolator output |
| c2c | out | full-swing clock, in phase with inp |
| c2c | ib | 50 uA sourced into the pin |
| clkbuf | in | clock from c2c |
| clkbuf | ck, ckb | clock in phase with `in` and its complement |

The bench loads the buffers with the capacitors below.

| net | load | estimate |
|---|---|---|
| data ck, edge ck | 120 fF | slicer, the clock pins of the four demuxes and div2 with their wire, 150 um of Metal2 at 0.2 fF/um |
| data ckb, edge ckb | 116 fF | slicer, the clock pins of the four demuxes with their wire, 150 um of Metal2 |

In the lane the edge buffer gets the data buffer's load from a dummy cap_cmim on each output (84 fF
on cke, 80 fF on ckeb), sized by a scratch deck of both buffers wired as in the lane. With equal
loads both buffers have the same delay, so the edge slicers decide a quarter period after the data
slicers as the model assumes (doc/notes/edge-clock-load.md, doc/notes/retime-flop.md).

## Bench

`benches/pi.py --rate 2` writes one deck that builds both paths on one pair of bench clocks and
steps the data interpolator through codes 0 to 63, with the edge interpolator 16 codes ahead. Every
code gets its own 2.2 ns transient. The clocks start at mid-level with a shortened first half
period, so that the input filters and the coupling capacitors begin near their steady state
(doc/notes/pi-bench-settling.md). For each code the deck writes a line to `pi_phase.txt` in the run
folder with the pins it set, the last rising and falling crossings of `ck` at vdd/2, the last
rising crossing of `ckb` and the last rising crossing of the I input.

The script then reads that file with `quelor.pimeas`, which rejects a missing or garbled file and
pins that differ from `picode`. A code's phase is its `ck` crossing after the I crossing, modulo
1 ns. The phases are unwrapped along the steps, so the step from 63 to 0 is one step forward, and
INL is taken against the end-point line through code 0 and its repeat one period later. It prints
the worse interpolator's figures:

| figure | meaning | bound |
|---|---|---|
| pi.inl_deg | INL, degrees of the 1 GHz period | at most 20 (row interpolator_inl) |
| pi.reversals | steps that are not positive | 0 (row interpolator_monotonic) |
| pi.min_step_ps, pi.max_step_ps | smallest and largest step | 9 to 25 ps (project rows pi_min_step and pi_max_step) |
| pi.duty_min_pct, pi.duty_max_pct | `ck` duty cycle over all codes | |
| pi.skew_max_ps | `ckb` rising against `ck` falling | |
| pi.delay_code0_ps | I to data `ck` at code 0 | |

The deck also prints `pi_ma`, `c2c_ma` and `clkbuf_ma`, the supply currents of both interpolators,
both converters and both buffers at code 0. A run takes about 3 minutes of one CPU at each corner.
The same script with `--rate 3.2` runs the variant's 128-code interpolator (`doc/pi32.md`).

## Results

Schematic, both interpolators through all 64 codes, with the clock loads of 72 fF on ck and 41 fF
on ckb that the bench had before the edge dummy loads (the runs with the later loads are in
`doc/notes/edge-clock-load.md` and the README):

| corner | INL (deg) | reversals | steps (ps) | ck duty (%) | skew (ps) | I to ck at code 0 (ps) | pi (mA) | c2c (mA) | clkbuf (mA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.8 | 0 | 14.6 to 16.7 | 49.8 to 51.0 | 2.6 | 561 | 2.75 | 0.90 | 1.01 |
| ss | 3.3 | 0 | 13.2 to 17.8 | 49.7 to 51.0 | 3.7 | 706 | 2.53 | 0.76 | 0.92 |
| ss_cold | 3.2 | 0 | 14.2 to 17.8 | 48.8 to 50.2 | 2.5 | 731 | 2.50 | 0.70 | 0.90 |
| ff | 4.2 | 0 | 13.3 to 19.1 | 49.7 to 51.1 | 1.6 | 458 | 2.94 | 1.12 | 1.11 |

The currents are for both paths together. At tt the interpolators take 2.75 mA of their 3.0 mA
budget, and the converters and buffers 1.91 mA of theirs. The buffer current includes charging the
clock loads.

## Decision instants

The C++ model needs to know when each data slicer actually samples for every interpolator code.
That instant is not the interpolator output's crossing. The edge still has to pass cml2cmos and the
clock buffer, and the StrongARM then decides a little after its clock crossing, 350 to 650 ps
(0.7 to 1.3 UI) after the interpolator output in all. `quelor.clockruns.instants(runner)` measures it at the corner of the runner
and returns two lists of 64 values, one for D0 on the rising data-clock edge and one for D1 on the
falling edge. Each value is in ps after a bit boundary of the lane's stimulus, modulo 1 ns. The
bits start at 2 ns and the bench I clock rises at 857 ps, as in `quelor.spicerun`, so the instants
share their time zero with the front-end runs. E0 and E1 use the same lists at code c + 16.

We define the instant as the time at which a data step at the slicer input has to cross zero for
the decision to flip. A step that crosses earlier is seen, and one that crosses later is not.

### Measurement

A slicer run for each code would cost far too much, so the work is split in two.

1. Code sweep. The data clock path (bias, interpolator, cml2cmos, clock buffer with the lane's
   loads as capacitors) steps through codes 0 to 15 in one transient and through 16 to 31 in
   another, each starting from its own operating point. The select lines are PWL sources with
   50 ps edges. Each code is held 2 ns, and we take the last rising and falling crossing of the
   cml2cmos output that lies at least 100 ps before the next change. The second code of each run
   is held 3.5 ns, because a unit then returns to a sign branch that has carried no current and
   takes 2 to 3 ns to settle. Codes 32 to 63 are not swept. Code c + 32 inverts both signs, and
   the inverted bench clocks are the same clocks half a period later, so it is code c delayed by
   exactly half a period. A short run at code 48 checks this against code 16 to within 1 ps at
   the interpolator output, and `instants()` fails when it does not hold.
2. Decision runs. The same clock path at one code drives D0 on ck and D1 on ckb, each with the
   retime flop its q drives and the rest of the lane's clock load as capacitors. Each slicer input
   is driven differentially through 500 Ohm a side with 54 fF per side (the lane's wire and three
   other slicer inputs), and steps between -20 and +20 mV once a period. One operating point,
   solved first, starts every run. Three runs of four probes search where the decision flips. The first run spans 40 ps before to 160 ps after the slicer's
   own clock crossing, ends included, and each later run splits the bracket into five. The last
   bracket is 2.7 ps wide, and we take its middle plus the median lag of the input crossing
   behind the source.

The instant of a code is its cml2cmos crossing from the sweep plus the delay from that crossing to
the flip. We measure from cml2cmos rather than from ck because the buffer's loads barely move its
input, while the sweep carries capacitors where the decision runs carry real slicers. A failed run,
a crossing or decision that is missing, a flip outside the first bracket or a decision that flips
twice in the first run raises `BenchError`. In the later runs the probes lie a few picoseconds
apart, and at ss_cold a slicer's decision there can depend on the one before it, so a late probe
between early ones is taken by the count of early probes.

The figures are printed as `name = number` lines:

| figure | meaning |
|---|---|
| decision_delay_rise_ps, decision_delay_fall_ps | interpolator output crossing to the decision, D0 and D1 |
| decision_after_clock_rise_ps, decision_after_clock_fall_ps | decision after the slicer's own clock crossing |
| instant_rise_step_min_ps, instant_rise_step_max_ps | smallest and largest step of the D0 instants from one code to the next |
| instant_rise_inl_ps | largest distance of the D0 instants from the end-point line |
| instant_fall_... | the same for D1 |
| instant_gap_min_ps, instant_gap_max_ps | D1 instant after the D0 instant of the same code |
| clock_runs_cpu_s | CPU seconds of the runs |

### Results

Schematic, hand runs of `instants()` at each corner through a driver that sets the corner's model
header and the cells as `signoff` does:

| corner | interpolator to decision, D0 / D1 (ps) | after ck, D0 / D1 (ps) | D0 steps (ps) | D0 INL (ps) | D1 steps (ps) | D1 after D0 (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 454 / 449 | 32 / 33 | 14.5 to 16.9 | 3.5 | 13.3 to 17.2 | 493 to 497 | 76 |
| ss | 608 / 595 | 49 / 48 | 13.5 to 18.0 | 8.4 | 13.2 to 18.3 | 489 to 493 | 73 |
| ss_cold | 644 / 616 | 58 / 53 | 13.9 to 18.6 | 8.3 | 13.3 to 17.7 | 475 to 480 | 84 |
| ff | 353 / 351 | 22 / 21 | 12.7 to 19.0 | 10.8 | 11.0 to 18.7 | 492 to 498 | 78 |

The CPU times were taken with all eight cores of the machine busy, and the runs need less on a
quiet one. The smallest and largest D0 steps lie within 0.8 ps of the pi bench's at every corner.
At ss_cold D1 decides 20 ps short of half a period after D0, so the model keeps the two lists
apart.

The first code of each sweep run is read 2.5 ns after its operating point, while cml2cmos's
coupling capacitors are still drifting with their 13 ns time constant. Its crossings can sit up to
2 ps from the settled value, which shows as the smallest D1 step (codes 31 to 32 and 63 to 0) at
ff.

E0 and E1 take the same lists at code c + 16. That holds because the edge clock buffer carries
dummy loads equal to the data clock's demuxes and div2 (`doc/notes/edge-clock-load.md`). Without
them, in a hand run of both buffers at code 5, cke rose 23 ps (tt) and 31 ps (ss_cold) sooner after
the cml2cmos crossing than ck did, and the model's single list for each clock edge would not have
carried that offset.

With the sign pins swapped (`tests/faults/pi_signs_swapped.patch`) the tt sweep gives D0 instants
of 703 ps at code 15 and 215 ps at code 16, 452 ps at code 31 and 968 ps at code 32, so each
quadrant boundary jumps by nearly half a period and quadrants 1 and 3 trade places.
