# Lane simulation cost

The whole transistor lane is one transient of 142 ns that carries 280 bits of PRBS7, of which the
bench compares 262. The deck runs `tran 1.0e-11 STOP`, so ngspice never takes a step longer than
10 ps. With the extracted TIA this costs 4.6 CPU seconds a bit at tt and at ss_cold, and the lane
must cost at most 2.

## What failed

We tried the levers that the analysis offers, one at a time against the present run at tt and
ss_cold: the largest time step, the tolerances, the integration method and ngspice's KLU solver.
None of them, nor either of the two combinations we ran, brings the lane to 2 CPU seconds a bit while keeping the
data clock's instants within 1 ps of the present run. A 20 ps step gives 3.3 CPU seconds a bit but
moves the instants late by 0.8 to 1.9 ps. A 50 ps step costs more than 10 ps. The tolerances move
the cost by 2 % or less. KLU saves no time on the whole lane at tt, and at ss_cold its
operating point fails.

## Where the time goes

ngspice's own split of the baseline transient, from `rusage all` after the analysis:

| part | tt | ss_cold |
|---|---|---|
| time points, all accepted | 17625 | 17625 |
| rejected time points | 0 | 0 |
| Newton iterations | 68713 | 67768 |
| iterations a point | 3.9 | 3.8 |
| device load, share of the transient | 87 % | 86 % |
| matrix factor and solve, share | 9 % | 10 % |
| truncation error, share | 2 % | 2 % |

Nearly all the time is spent evaluating the PSP transistors, every device at every iteration. No
point was rejected, so the 10 ps cap and not the truncation error sets the step. The 142 ns need
14200 points at 10 ps, and the other 3400 or so sit on the breakpoints of the PWL
sources (2344 points in the photocurrent and 8 corners a nanosecond in the bench clocks).

The lane holds 1967 MOS devices:

| cell | instances | MOS devices |
|---|---|---|
| demux_r and demux_f | 4 | 844 |
| tia, extracted | 1 | 478 |
| pi | 2 | 194 |
| slicer | 4 | 220 |
| postamp | 1 | 85 |
| clkbuf, c2c, div2, bias | 6 | 146 |

The four demuxes, built from the kit's standard cells, hold 43 % of the devices and the extracted
TIA a quarter.

At the same settings the transient costs the same at tt and at ss_cold (1293 and 1300 CPU s), with
the same number of points and nearly the same number of iterations. Both operating points fail
gmin stepping and finish by source stepping. The lane bench at ss_cold therefore costs more than
at tt because of the block runs ahead of the transient (the model bench alone took 150 to 409 CPU s
a corner in the release run), not because of the lane's own transient. We did not rerun the block
runs here.

## Trials

Full runs are the lane bench with fixed codes (`--codes`, which skips the block runs), tt on
dac=62, pi=10, trim0=31, trim1=33 and ss_cold on dac=69, pi=63, trim0=37, trim1=36. CPU seconds are
the bench's own `cpu_s` (getrusage of the bench and every process it waited for) divided by the 280
bits simulated. The shift is the largest difference of any crossing of `v(xlane.ckd)` at vdd/2,
rising or falling, from the baseline's, over the compared window from 10 ns to 141 ns (131 rising
and 131 falling edges). The eye is the bench's `eye_mv`, taken at those crossings.

| setting | corner | CPU s a bit | eye_mv | eye change | largest shift (ps) | errors |
|---|---|---|---|---|---|---|
| baseline, `tran 1.0e-11 STOP` | tt | 4.62 | 197.19 | | | 0 |
| baseline | ss_cold | 4.64 | 286.98 | | | 0 |
| step at most 20 ps | tt | 3.30 | 197.15 | -0.02 % | 1.58 | 0 |
| step at most 20 ps | ss_cold | 3.22 | 287.80 | +0.29 % | 1.95 | 0 |
| step at most 50 ps | tt, ss_cold | over 4.7, stopped | | | | |
| step at most 50 ps, trtol=1 | tt, ss_cold | over 4.3, stopped | | | | |
| KLU | tt | 5.36 | 197.19 | 0.00 % | 0.00 | 0 |
| KLU | ss_cold | no transient, operating point failed | | | | |
| step at most 15 ps | tt, ss_cold | over 4.7, stopped | | | | |
| step at most 15 ps, KLU | tt | over 5.6, stopped | | | | |

The 50 ps and 15 ps runs were stopped after 22 CPU minutes, more than the whole baseline, the 50 ps
run with trtol=1 after 20 CPU minutes and the 15 ps run with KLU after 26. The KLU runs at ss_cold stopped before the transient. Dynamic and
true gmin stepping, source stepping and the transient fallback all failed, with singular matrices
at clk500 and inside the demux output flops.

The 20 ps shift is systematic. At tt the rising edges come 1.27 ps late on average (spread
0.12 ps) and the falling edges 0.79 ps, and at ss_cold 1.90 and 1.50 ps. A longer step slows the
simulated clock path a little, so the lane's decision instants move as a whole.

Screens, at tt only, ran the first 22 ns of the tt baseline deck (the start and 40 bits) with one change each,
by hand with `ngspice -b`. Their CPU seconds (from `/usr/bin/time`) include the operating point.
The shift is over the 11 rising and 11 falling edges from 10 ns to 21 ns.

| setting | CPU s | points | rejected | iterations | largest shift (ps) |
|---|---|---|---|---|---|
| baseline | 341 | 2745 | 0 | 10670 | |
| abstol=1e-10 | 342 | 2745 | 0 | 10536 | 0.00 |
| reltol=2e-3 | 335 | 2745 | 0 | 10466 | 0.00 |
| method=gear | 335 | 2745 | 0 | 10748 | 1.07 |
| klu | 302 | 2745 | 0 | 10670 | 0.00 |
| step at most 15 ps | 351 | 3050 | 0 | 11266 | 0.74 |
| step at most 20 ps, trtol=1 | 444 | 4267 | 585 | 15379 | 0.43 |
| step at most 50 ps | 335 | 2759 | 145 | 10578 | 3.98 |

The tolerances that set Newton's convergence (abstol, reltol) save at most 2 % of the iterations,
which is within the spread of CPU seconds on the shared machine, and leave the instants where they
were. The Newton loop needs close to four iterations a point whatever they are. Gear integration
costs the same and moves the instants by 1.07 ps. A tighter trtol brings the 20 ps step back within
0.43 ps, but the truncation control then rejects points and the run costs more than the 10 ps cap.
A larger cap pays only near 20 ps, and 15 ps cost more than 10 ps in both the screen and the full run. Beyond that the truncation error holds the step near
10 ps on every clock edge, and the rejected points and breakpoints eat the rest. The first 22 ns
hold the start-up, so the screens judge the instants well but the cost of a larger step poorly.

KLU gives the same waves to the last digit (identical iterations, eye and instants). On the whole
tt lane it cut the factor and solve time from 124 s to 54 s by ngspice's count, but the device load
rose from 1139 s to 1336 s and the bench took 1500 CPU s against 1293. The 20 ns screen had shown
it 11 % cheaper, so the gain on the matrix (at most the 9 % it takes) is lost in the load and in the
spread of the shared machine. At ss_cold KLU could not find the operating point at all, as in
lane-op-ss-cold.md.

## Fix

We keep the present analysis, `tran 1.0e-11 STOP` with the default solver and tolerances. It is the
only setting tried that keeps the instants where they are and runs at ss_cold, and none of the
others is cheaper by more than the 20 ps step, which fails the 1 ps limit.

The 2 CPU seconds a bit must come from the circuit that each point evaluates and from the number of
points, not from the analysis. We did not try either here. The candidates we see are the four
demuxes (43 % of the devices, most of them standard cells whose internal nodes the lane does not
measure) and the breakpoints of the photocurrent PWL, about 2300 of the 17625 points.

## Run order in signoff

signoff's spec check makes one list of runs, a bench at a corner or a mismatch sample each, in the
order of the rows that first name each bench. It hands the list in that order to a pool of as many
threads as cores (`Job.each`), and each command bench takes one core. The configuration merges the
locked limits file ahead of the project's file, so the locked rows always come first. With
quelor.toml the list holds 66 runs. The four lanes lead, followed by tia, noise, the 32 offset
samples, pi and model at every corner and the logic bench. The flow is the 54th run, ahead only of
timing, postamp and slicer, whose rows are the project's own. On 8 cores it starts once 46 runs
have ended.

Nothing in quelor.toml can move it. A project row that names the flow still comes after every
locked row, no bench key (minutes, no_corners, cell) sets an order or a priority, and `-j` changes
only how many runs go side by side. The flow would start beside the lanes only if the locked file
listed the flow rows right after the lane rows, which is a change to the lock. Note that the flow
runs OpenROAD on four threads while signoff counts it as one core, so started beside four lanes it
would load the machine with three threads more than signoff allows for.

## Runs

Full lane runs with `signoff sim signoff/quelor.toml lane --corner CORNER -D lane_case=--codes=...`
in a clone of the signed-off lane (the transient analysis set from the environment for each trial),
and the screens above. Other benches shared the eight cores throughout, so a run's CPU seconds
vary by a few percent with the load.

## Further attempts

These runs changed the circuit that each point evaluates and the number of points, as the fix
above proposed. They used the same lane bench, codes and comparison as the trials above, in the same
clone. The run-to-run spread of CPU seconds on the shared machine turned out larger than we had
assumed, so the counts of points and iterations are the firmer measure. The run with a coarser
photocurrent did 1 % more points and iterations than the baseline and still took 19 % more CPU
seconds.

| setting | corner | CPU s a bit | points | iterations | eye_mv | eye change | largest shift (ps) | errors |
|---|---|---|---|---|---|---|---|---|
| baseline | tt | 4.62 | 17625 | 68713 | 197.19 | | | 0 |
| baseline | ss_cold | 4.64 | 17625 | 67768 | 286.98 | | | 0 |
| photocurrent thinned to 100 nA | tt | 5.52 | 17808 | 69234 | 194.64 | -1.29 % | 0.11 | 0 |
| photocurrent thinned to 100 nA | ss_cold | 5.54 | 17808 | 68290 | 283.07 | -1.36 % | 0.19 | 0 |
| TIA fingers merged with ng | tt | 4.10 | 17625 | 68771 | 187.09 | -5.12 % | 0.01 | 0 |
| TIA fingers merged with ng | ss_cold | stopped | | | | | | |
| TIA fingers merged with m | tt | 4.48 | 17625 | 68712 | 197.19 | 0.00 % | 0.00 | 0 |
| TIA fingers merged with m | ss_cold | 4.47 | 17625 | 67769 | 286.98 | 0.00 % | 0.00 | 0 |
| merged with m, clocks without breakpoints | tt | 3.78 | 14214 | 58788 | 197.28 | +0.05 % | 0.36 | 0 |
| merged with m, clocks without breakpoints | ss_cold | 2.92 | 14214 | 57719 | 286.85 | -0.05 % | 0.13 | 0 |
| the same, step at most 20 ps | tt | 1.82 | 7306 | 35518 | 197.34 | +0.08 % | 2.97 | 0 |
| the same, step at most 20 ps | ss_cold | 1.75 | 7119 | 34192 | 287.98 | +0.35 % | 2.00 | 0 |
| the same, step at most 20 ps, trtol=3 | tt | over 2.1, stopped | | | | | | |
| the same, step at most 20 ps, reltol=5e-4 | tt | over 2.1, stopped | | | | | | |

### Breakpoints

The photocurrent is not what adds the points. Only 141 of the 2344 points of the present
photocurrent PWL fall on a time point of the baseline, while 1134 of the 1144 corners of the bench
clocks do, and 1144 steps shorter than 1.5 ps follow them. ngspice stops on each corner of a clock
PWL and then restarts at a tenth of the step, so every corner costs about three points. Thinning
the photocurrent to 100 nA left 1025 of its points and changed nothing in the step pattern, while the
eye moved by 1.3 %. We keep the 20 nA tolerance.

A pulse source sets the same breakpoints as the PWL, so it would cost the same. We instead wrote the
four clock sources as behavioural sources whose voltage is the same trapezoid as a function of time
(levels 0 and vdd, 80 ps edges, the same start at mid-level, the same 357 ps first half period and the
same 250 ps for Q), each still behind its 50 Ohm. Such a source sets no breakpoint. In a short check
of the clock sources alone the two forms agreed within 10 fV at every time point. In the lane the
points fell from 17625 to 14214, which is the 142 ns at 10 ps and little more, and the iterations by
14 %. The instants moved by at most 0.36 ps at tt and 0.13 ps at ss_cold, because ngspice now samples the
corners of the ramps on its own 10 ps grid instead of stopping on them. The two corners ran the same
number of points, yet ss_cold took 23 % fewer CPU seconds than tt, which is the spread of the machine
again.

### Merged TIA fingers

Magic extracts the TIA as 478 MOS devices, almost every one a single finger. A small script merges
the devices that are exactly parallel (same model, gate, bulk, l and w, and the same two channel nets
in either order) into one device and keeps every capacitor and resistor as extracted. The TIA then
holds 29 MOS devices and the lane 1518 instead of 1967. signoff accepts the file through the cell's
`extracted` key. It compares it with the schematic by netgen ("Circuits match uniquely", no property
error) and runs the lane on it with the title "tia, extracted by the project".

The first version summed w and the areas and perimeters and gave the device ng fingers. That cost the
eye 5 % at tt. The kit's PSP does not treat ng fingers as the same number of separate devices. For
four fingers of 4 um by 0.13 um at 0.6 V, four devices give 19.6 fF from the gate and 10.8 fF from
the drain at 1 GHz, while one device with ng=4 gives 14.8 fF and 8.4 fF. With that netlist the TIA
alone in an AC check had a bandwidth of 1.80 GHz against 1.89 GHz for Magic's netlist. We stopped its
ss_cold run. Note that the schematic (cells/tia.spice) is written with ng, so it has the same lower
capacitance against the extraction.

The fix keeps each finger a finger and counts them with m. The merged device has the finger's w and
l and the mean of the fingers' areas and perimeters, so the junctions add up to the same totals. m
is exact in the kit's model. Four devices and one device with m=4 give the same gate and drain
current to the last digit, the TIA alone gives the same bandwidth (1.888 GHz) and the same operating
point, and the lane gives the same eye and instants as the baseline at both corners. The device load
time fell from 1139 s to 1041 s at tt by ngspice's count, less than the 23 % fewer MOS devices would
suggest, and the whole run cost 3 % less.

### Combination with a 20 ps step

Thinning the photocurrent brought nothing, so the combination is the merged TIA (with m) and the
clocks without breakpoints. With the step at most 20 ps as well, the points fall to 7306 at tt and
7119 at ss_cold and the lane costs 1.82 and 1.75 CPU seconds a bit, below the limit of 2. The eye
stays within 0.35 %, but the instants move late by 2.3 to 3.0 ps at tt and 1.7 to 2.0 ps at ss_cold,
as a whole (all within 0.7 ps of each other). That is more than the 20 ps step moved them with the PWL clocks at tt
(0.6 to 1.6 ps), because ngspice then stopped on every clock corner and now crosses each 80 ps ramp
in about four steps. It fails the 1 ps limit.

With trtol=3 or reltol=5e-4 added, the two tt runs had used 10 CPU minutes each when we stopped
them, already more than 2 CPU seconds a bit for the transient alone, so neither can meet the limit.
Their instants were not measured, and neither was run at ss_cold.

### What to adopt

The merged TIA with m and the clocks without breakpoints both keep the waves, and together they cut
the points by 19 % and the iterations by 14 % at the 10 ps step. The lane then costs 2.9 to 3.8 CPU
seconds a bit on the shared machine, so still above 2. Only the 20 ps step brings it below 2, and with
these clocks it moves the instants by up to 3 ps. The remaining levers are the demuxes, which we have
not tried, and a clock edge that the 20 ps step can follow, for example a longer or smoother edge,
which changes the bench stimulus and must then be judged against the lane's own limits rather than
against the present run.

### Runs of these attempts

Every row is one full lane bench by `signoff sim` with fixed codes, in a clone of the signed-off lane
whose signoff/quelor.toml pointed the tia cell's `extracted` at the merged file. The merged netlists
came from Magic's netlist of `signoff extract`. The capacitance and device checks of the fingers
and of the TIA alone were small ngspice decks at tt, by hand.

## Step cap against a 5 ps reference

The trials above judged each step cap by how far it moved the data clock from the 10 ps run, which
is not converged either. Here the reference is the same lane at a 5 ps cap (`tran 5.0e-12 STOP`), run
at tt and ss_cold. A larger cap is adopted if, at both corners, the decision instants stay within
0.01 UI (5 ps at 2 Gb/s) of the reference and the inner eye within 2 %, with no error. Otherwise the
cap stays at 10 ps.

The decision instants are the crossings at vdd/2 of the data clock at the data slicers (`ckd`, which
clocks D0 on its rising and, as `ckdb`, D1 on its falling edge) and of the data slicers' outputs
(`qd0` and `qd1`, the SR latches, which switch whenever a decision differs from the one before).
Every crossing of the reference in the bench's settled window (10 ns to 2 UI before the end) is
matched with the nearest crossing in the same direction in the run. A partner farther than a
quarter UI, or a crossing left without one, counts as unmatched. No run left a crossing unmatched,
with 262 of `ckd` and 131 of `qd0` and `qd1` together at each corner. `tools/stepcompare.py` reads
the runs' folders and prints the table below.

| cap (ps) | corner | errors | bits | eye_mv | eye change | ckd, largest shift (ps) | qd0/qd1, largest shift (ps) | points | CPU s a bit | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| 5 | tt | 0 | 262 | 188.97 | reference | | | 35434 | 9.16 | 2643 |
| 10 | tt | 0 | 262 | 189.07 | +0.05 % | +0.77 | +1.38 | 14214 | 4.55 | 1344 |
| 15 | tt | 0 | 262 | 188.84 | -0.07 % | +2.00 | +3.35 | 16656 | 4.63 | 1362 |
| 20 | tt | 0 | 262 | 189.68 | +0.38 % | +3.52 | +7.95 | 7174 | 2.89 | 888 |
| 5 | ss_cold | 0 | 262 | 271.50 | reference | | | 35434 | 9.11 | 2630 |
| 10 | ss_cold | 0 | 262 | 271.72 | +0.08 % | +0.59 | +1.11 | 14214 | 4.19 | 1252 |
| 15 | ss_cold | 0 | 262 | 271.34 | -0.06 % | +1.79 | +2.61 | 16656 | 4.74 | 1398 |
| 20 | ss_cold | 0 | 262 | 272.35 | +0.31 % | +2.75 | +5.11 | 7117 | 2.57 | 799 |

Every shift is late, so a longer step slows the simulated clock path and the latches alike. The
slicer outputs move about twice as far as the clock, and their rising crossings most (at 20 ps and
tt, 5.1 to 8.0 ps rising against 2.9 to 4.8 ps falling). We take it that the latches'
regeneration, the fastest edge in the lane, suffers most from a coarse step. At 10 ps the shift is
nearly a constant offset (every `ckd` crossing within 0.15 ps of the mean at tt). At 15 ps it wanders from crossing to
crossing, between 0.1 and 3.4 ps for the latches at tt.

The 20 ps cap fails. Its decisions come up to 7.95 ps late at tt and 5.11 ps at ss_cold, though the
clock alone (3.5 ps) and the eye would pass. The 15 ps cap meets the rule at both corners, with the
decisions within 3.35 ps and the eye within 0.07 %. It saves nothing, however. It takes 17 % more
time points than 10 ps and as many CPU seconds or more (4.63 against 4.55 a bit at tt, 4.74 against
4.19 at ss_cold). At 15 ps every one of the photocurrent's 2344 PWL corners fell on a time point, and the
run took 2347 steps shorter than 2 ps. At 10 ps 1349 corners fell on a time point, at 20 ps 5, and
neither run took more than 9 such steps. We have not found out why ngspice treats the caps so
differently. We keep the 10 ps cap. It holds the decisions within 1.4 ps and the eye within 0.1 %
of the reference, and a larger cap that met the rule would have to avoid the photocurrent's
breakpoints to cost less.

None of the caps brings this lane to 2 CPU seconds a bit. The TIA here is Magic's netlist with
every finger a device, not the merged one of the attempts above, and the 20 ps cap, which failed,
gave 2.6 to 2.9.

The runs were made on the lane with the kit's sg13g2_dfrbp_1 flops in the demuxes, and the retime
and demux flops are being replaced by a flop of our own. The flops load `ckd`, `ckdb` and the slicer
outputs but drive none of the compared nets, and the step's error comes from the analog and clock
edges, which the new flop keeps, so the choice of cap carries over. A pair of runs at 5 and
10 ps with `tools/stepcompare.py` will confirm it on the new lane.

### Runs of the step comparison

Every row is one lane bench, `signoff sim signoff/quelor.toml lane --corner CORNER --out
build/sim-step-CORNER-CAP -D lane_case="--codes CODES --time-step CAPe-12"`, on commit b3f39dc with
a `--time-step` option added to `benches/lane.py` and two more saved vectors (`xlane.qd0`,
`xlane.qd1`), working tree on 2026-12-21. The TIA was extracted by signoff from its layout and the
other blocks were schematics, with the breakpoint-free bench clocks. The codes were held at tt on
dac=62, pi=10, trim0=33, trim1=33 and at ss_cold on dac=69, pi=63, trim0=37, trim1=37. The table
comes from `python3 tools/stepcompare.py build/sim-step-CORNER-5 build/sim-step-CORNER-10 ...`.
Points are the rows that ngspice wrote, one a time point. CPU seconds are the bench's own `cpu_s`
and `cpu_s_per_bit`. Three lanes ran side by side with other benches on the eight cores, so they
vary by several percent with the load. The figures belong to this commit and are not comparable
with the tables above, which came from an earlier lane.

### The 3.2 Gb/s lane

The quarter-rate lane takes the same test at its own UI of 312.5 ps, so its decisions must stay
within 3.1 ps of the 5 ps reference and its eye within 2 %, with no error. Its four data slicers
sample D0 to D3 on the rising edges of `ckd`, `ckq`, `ckdb` and `ckqb`, so the clock columns below
cover the crossings of all four clocks (542 in the settled window) and the decision columns those of
`qd0` to `qd3` (137). A partner must lie within a quarter of the 312.5 ps UI. With fixed codes the
bench takes its eye at the clocks' own crossings, without the decision delay that the code search
adds, so `eye_mv` here is lower than the eye in doc/lane32.md.

| cap (ps) | corner | errors | bits | eye_mv | eye change | clocks, largest shift (ps) | qd0 to qd3, largest shift (ps) | points | CPU s a bit | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| 5 | tt | 0 | 268 | 166.69 | reference | | | 29834 | 9.49 | 2950 |
| 10 | tt | 0 | 268 | 167.01 | +0.19 % | +0.80 | +1.58 | 9530 | 3.88 | 1268 |
| 5 | ss_cold | 0 | 268 | 72.53 | reference | | | 29834 | 13.99 | 4321 |
| 10 | ss_cold | 0 | 268 | 72.90 | +0.51 % | +0.88 | +1.28 | 9530 | 5.82 | 1886 |

The 10 ps cap stays. Its decisions come at most 1.58 ps late (0.005 UI), the eye moves by 0.19 %
and no crossing is left unmatched. As at 2 Gb/s the shift is late and nearly constant. Every clock
crossing is 0.42 to 0.80 ps late, and the latches' rising crossings (1.0 to 1.6 ps) move further than
their falling ones (0.6 to 0.9 ps). The 5 ps reference took 3.1 times the points and 2.3 times the
CPU seconds of the 10 ps run. At ss_cold the 10 ps cap holds too. Its decisions come at most
1.28 ps late and 0.78 ps on average, the clocks at most 0.88 ps, and the eye moves by 0.51 %, with
no error and no unmatched crossing. The eye is low there because these runs hold the codes that
the block runs found at ss_cold and take the eye at the clocks' crossings.

The two runs were `signoff sim signoff/quelor32.toml lane --corner tt --out build/sim-step32-tt-CAP
-D lane_case="--codes dac=62,pi=14,trim0=32,trim1=32,trim2=32,trim3=32 --time-step CAPe-12"` with
CAP 5 and 10, working tree on 2026-12-21 (commit da8ed7e with the bench's `--time-step` option and
the saved `qd` vectors added, as later committed in 097c21c). The codes are those that the variant's
code search found at tt. The TIA was Magic's netlist from its layout and the other blocks were
schematics. The table comes from `python3 tools/stepcompare.py --rate 3.2 build/sim-step32-tt-5
build/sim-step32-tt-10`. The two runs went side by side with other benches on the eight cores, so
their CPU seconds vary with the load.

The ss_cold pair was `signoff sim signoff/quelor32.toml lane --corner ss_cold --out
build/sim-step32-ss_cold-CAP -D lane_case="--codes dac=69,pi=25,trim0=32,trim1=32,trim2=32,trim3=32
--time-step CAPe-12"` with CAP 5 and 10, on a clean worktree of commit e1fb0cb (the lane's clock
dummies were still cap_cmim then), with the codes of the block runs at ss_cold. The two ran side by
side with other work on the eight cores, so the CPU seconds are high and vary with the load.
