# Offset bench was over its CPU budget, and the bisection that cut it was wrong

## What failed
The offset bench must cost at most 60 CPU seconds a mismatch sample. With the package and the
on-chip supply network it took 203 and 167 CPU seconds for two samples at tt
(build/sim-clock-offset-base-tt), and the last full run of its 32 samples had taken 8560.

## Where the time went
Each sample ran four ngspice processes. In sample 1 at tt, on a loaded machine, the first DC
sweep took 15 s, the ramp before trim (34 ns of transient) 119 s, the second sweep 12 s and the
ramp after trim (18 ns) 68 s. Hand runs of the ramp after trim on a quieter machine gave these
figures.

| part | cost |
|---|---|
| reading the models and netlists, each process | 2.7 s |
| operating point, gmin stepping | 517 iterations, about 2 s, two or three a process |
| 81 points of the DC sweep | about 300 iterations |
| transient | about 90 time points and 370 iterations a ns, 2 s a ns |

Device evaluation is 90 % of the transient's time, and the extracted TIA holds 60 % of the
devices. The time points sit at the clock edges and the slicers' regeneration, and only 14 % of
them are at the 25 ps cap.

## Attempts
All on the ramp after trim of sample 1 at tt (18 ns), against 46 CPU seconds and 6620
iterations for the deck as it was.

| change | CPU (s) | iterations | flips |
|---|---|---|---|
| KLU | 72 | | |
| step cap 50 ps | 64 | 6718 | both 0.05 uA higher |
| reltol 2e-3 | 48 | 4925 | both 0.05 uA higher |
| trapezoidal integration | 51 | 4942 | unchanged |
| retime flops replaced by capacitors | 61 | 6637 | unchanged |
| op with noopiter | | 416 against 517 | |

CPU seconds moved by 30 % with the machine's load, so the iteration counts are the better guide.
None of these comes near a factor of four, because the number of clock periods sets the cost.

## Fix
The ramps are replaced by a bisection inside one transient. The control section stops the run
600 ps after each slicer's clock edge, reads that slicer's decision and alters the DC
photocurrent to the middle of its bracket for its next probe, which the other slicer has already
sampled by then. Each slicer gets one probe a period and 400 ps to settle, and 5 probes over
+-0.8 uA (4 over +-0.4 uA after trim) end on the same 0.05 uA bracket as the ramp. The two
windows take 6.5 and 5.5 ns of transient instead of 34 and 18 ns. A window that held no flip is
searched once more, four times wider to the same bracket. The second sweep runs in the same
process as the search before trim, and the runs use trapezoidal integration with gear as a retry.

A first version read each decision 520 ps after its edge and left 450 ps to settle. At ss_cold
one probe near its flip was still undecided then (q at 0.33 V), so the read moved to 600 ps.

With the transients cut, the operating points cost most at ss_cold, where gmin stepping took
about 1600 iterations and sometimes fell through to source stepping. A first run now solves the
operating point at the reference codes once and prints every node, and each later run starts
from those levels as nodesets. The nodesets of the reference code alone sent the operating
point at another DAC code through gmin and source stepping (3211 iterations at ss_cold), and
leaving out the postamplifier's nodes made the reference code itself need gmin stepping at tt.
The DAC's bit nodes and the trim nodes are therefore left out, and each pair of postamplifier
nodes starts balanced at its mean. Both cases then took about 250 iterations. Every later run
has the same nodesets, so their check values still agree exactly. Skipping plain Newton
iteration (noopiter) saved 20 % of a gmin operating point but made gmin stepping fail from
nodesets, so it is not used.

The bisection gives the flip of a held level. At the codes after trim of sample 1 at tt, it put
both flips between 10.2 and 10.25 uA, and a held 10.15 uA gave zeros on both slicers in every
period. The residuals at tt came out 0.20 to 0.29 mV, against 0.06 to 0.09 mV with the ramps on
other mismatch draws (the supply cells changed between the two runs).

## Result
| run | tt | ss_cold |
|---|---|---|
| ramps, CPU a sample (s) | 203, 167 | |
| bisection and nodesets, CPU a sample (s) | 64.5, 58.9 | 80.8, 65.4 |
| bisection and nodesets, residual (mV) | 0.200, 0.199 | 0.219, 0.169 |

These figures came from a machine with a load near 8 on 8 cores. The ramp deck that took 46 CPU
seconds in the hand runs above took 72 beside them, so the same samples would take about two
thirds as long on a quiet machine. The first operating point of ss_cold sample 1 alone took
27 s, because it started from nothing and went through source stepping.

## Runs
signoff sim of the offset bench with two samples at tt before the change
(build/sim-clock-offset-base-tt), hand runs of its decks in build/clock-exp to build/clock-exp5,
and signoff sim with two samples at tt and at ss_cold after each step (build/sim-clock-offset-tt,
build/sim-clock-offset-ssc, build/sim-clock-offset-tt1, build/sim-clock-offset-ssc1).

## Bisection withdrawn
The first full run of 32 samples with the bisection (the clean-clone run of commit 36d5685) gave
residuals of 0.02 to 1.31 mV at tt and up to 1.14 mV at ss_cold against the 0.8 mV limit, and
seven samples ended with no flip inside the window after trim or an undecided probe. In tt sample 6
it measured the slicers' offsets before trim as -1.1 and +0.6 mV at the TIA output, and the logic
answered with trims of 53 and 2. The ramps on the same netlist, parameter sets and samples gave
trims of 47 and 26 there, and residuals of 0.09 to 0.24 mV over samples 1 to 6 and 8 at tt, each
at 175 to 212 CPU seconds (signoff sim of the offset bench with eight samples at tt, ramps restored
in a worktree). A DC step inside the transient leaves the front end too little time to settle
before the next probe, we think, now that the TIA sits behind its supply filter and the replica's
low-pass capacitor is tied to that filtered node. The bench is back on its ramps, and the offset
bench's cost stays over its limit.

## Slicers alone on the front end's DC sweep
The front end under mismatch is linear near its balance, so the bench now takes the front end from
DC sweeps and runs a transient on the slicers alone. A sample runs these decks:

| run | what it gives |
|---|---|
| operating point of the whole front end, ESD diodes left out | start levels of every later front-end run, supply levels of the slicer runs |
| DC sweep of the photocurrent, 2 to 18 uA in 0.4 uA steps, at the reference code (again at a moved code if the zero lies within 3.4 uA of an end) | TIA level, postamplifier output and its common mode, the postamplifier's zero |
| DC sweep at the second code | the sample's DAC step |
| ramp before trim on the slicers alone | each data slicer's flip photocurrent at mid-code trims |
| DC sweep at the logic's DAC code, unless swept already | postamplifier output at that code |
| ramp after trim on the slicers alone | each data slicer's flip photocurrent at the logic's codes |

The slicers alone are the clock buffers and the data slicers of the whole front end, on ideal
supplies at the operating point's levels, with their shared input fed through one rppd a side and 46
fF (92 fF at 3.2 Gb/s). The source follows the photocurrent ramp of the old bench, 0.05 uA a clock
period over the same windows, carried through the DC sweep at the codes of that ramp, one point a
period. A flip is read as a photocurrent exactly as on the old ramp, and the DC sweep turns it into
a level at the TIA output. Each slicer's first flop is replaced by 11 fF, which moved no flip by
more than 0.0001 mV and takes a quarter of the devices out. The slicers come first in every deck, so
they see the same mismatch on their own as in the whole front end (offset-draw-order.md), and every
run prints the threshold shifts of all data slicers' input transistors, which must agree across the
sample's runs.

Three more changes brought the DC part down. Every run of the front end skips gmin stepping. In tt
sample 4 and ss_cold sample 1, dynamic and true gmin stepping both failed on the first operating
point and source stepping then finished, 30 and 32 CPU seconds in all, where source stepping alone
took 6.8 s at ss_cold and 5.5 s at tt. A sweep at another DAC code starts from the operating point
with the DAC bit and trim nodes left out and every postamplifier pair balanced at its mean, as the
withdrawn bisection did. From the plain operating point, a sweep 19 codes away went through gmin
stepping and took 21.7 CPU seconds, and from the balanced levels it took 7.0. A sweep at the
reference code starts from the plain operating point, because in tt sample 7 the balanced levels
sent it to source stepping (13.3 s against 4.9). The front-end runs no longer solve the reference
codes' operating point as a check value, and print the threshold shifts of the postamplifier's first
and last input pairs instead. These changes took tt sample 7 from 95.7 to 58.7 CPU seconds with the
same codes and residuals.

A bisection of each slicer's own input, with a source for every slicer, was tried first and
withdrawn, because it left out the neighbour's kick that the ramps see (offset-neighbour-kick.md).

## Slicers alone against the ramps
Four mismatch samples at tt and four at ss_cold, each run by the new bench and by the ramps through
the whole front end (`--method front-end`) on the same netlist, parameter sets and draws. Figures
are the new bench's against the ramps'. Levels are at the TIA output, D0 and D1 before trim from the
postamplifier's zero.

| sample | D0, D1 before trim (mV) | trims | residual D0, D1 (mV) | residual difference (mV) | CPU a sample (s) |
|---|---|---|---|---|---|
| tt 1 | -0.3997, -0.3774 against -0.4438, -0.2889 | 37, 36 against 37, 34 | 0.1747, 0.1528 against 0.1748, 0.1970 | 0.0223 | 53.4 against 187.5 |
| tt 2 | -0.0020, 0.0203 against -0.0462, -0.0240 | 40, 41 against 25, 25 | 0.0424, 0.1090 against 0.0019, 0.0684 | 0.0406 | 45.7 against 203.8 |
| tt 3 | 0.1310, 0.1091 against 0.1311, 0.1092 | 31, 31 against 31, 31 | 0.0867, 0.0204 against 0.1754, 0.0648 | 0.0887 | 39.8 against 184.8 |
| tt 4 | -0.3573, -0.3795 against -0.3573, -0.4238 | 30, 31 against 30, 32 | 0.1312, 0.1090 against 0.0868, 0.0685 | 0.0444 | 39.5 against 200.8 |
| ss_cold 1 | -0.2409, -0.2166 against -0.2408, -0.2164 | 24, 25 against 24, 25 | 0.0490, 0.0734 against 0.0491, 0.0736 | 0.0002 | 45.6 against 184.9 |
| ss_cold 2 | 0.0008, 0.0251 against 0.0495, 0.0738 | 38, 33 against 36, 33 | 0.0493, 0.0736 against 0.0009, 0.0253 | 0.0483 | 44.1 against 187.6 |
| ss_cold 3 | 0.0976, 0.0736 against 0.0977, 0.0738 | 29, 29 against 29, 29 | 0.0492, 0.0252 against 0.0493, 0.0254 | 0.0001 | 34.6 against 178.1 |
| ss_cold 4 | -0.2422, -0.2663 against -0.1935, -0.2661 | 26, 26 against 23, 26 | 0.0492, 0.0235 against 0.0492, 0.0719 | 0.0227 | 47.4 against 177.1 |

The new bench took 39.5 to 53.4 CPU seconds a sample at tt and 34.6 to 47.4 at ss_cold in these
runs, against 177 to 204 for the ramps, with two or three other ngspice runs alongside on the 8
cores. In the later runs of eight samples, three at a time beside other jobs, it took 43.7 to 55.1
at tt, with tt sample 7 at 58.7 after the last change, and 44.2 to 55.1 at ss_cold, with the same
residuals at both corners. At ss four samples took 35.2 to 41.5. At ff four samples took 57.9 to
67.0, three of them over 60. There the slicer ramps took about 31 s, and the sweeps at codes other
than the reference code went to source stepping (10 to 12 s each) in three samples, from the
balanced levels and also when a sweep was started at 10 uA. In tt sample 1 the runs took 4.6 s for
the operating point, 5.6 to 6.1 s for each of three sweeps, 19.2 s for the ramp before trim and 10.8
s for the one after. A sample that needs a moved sweep, a second code and a sweep at the logic's
code, and whose slicer misses its window, would still run past 60 s, because the wider ramp and its
fine ramp add about 25 s.

Every flip of the new bench lies on the same 0.05 uA grid as the ramps' (0.044 mV at the TIA output
at tt, 0.049 at ss_cold). The two agreed exactly in 8 of the 16 flips before trim, differed by one
step in 7 and by two in one (D1 of tt sample 1). The residuals differed by at most one step, except
D0 of tt sample 3, where they differ by two steps, 0.089 mV. The ramps read a flip late. In the ramp
after trim of tt sample 3 the TIA level at each decision lay 0.025 to 0.041 mV below the DC sweep's
level at the same photocurrent, and the slicer input about 1.3 mV below, growing along the ramp.
Read from the postamplifier's own output 150 ps before each clock edge and carried through the DC
sweep, the ramp put D0 and D1 at 0.123 and 0.026 mV from the intended level, and the new bench at
0.087 and 0.020, so the two agree to 0.036 mV once that lag is taken out. The new bench measures the
flip of a steady photocurrent, which is what the residual means, so its residuals are measured
correctly. It misses the target of agreement to 0.05 mV with the ramps in that one sample by 0.039
mV.

At 3.2 Gb/s (`--rate 3.2`, four data slicers on ckd, ckq, ckdb and ckqb from two clock buffers a
quarter period apart), tt sample 1 took 152 CPU seconds, 89.6 of them without the wider ramp that D0
and D2 needed after trim, and the ramp before trim alone took 41 s. Before trim it put the flips of
D0 to D2 within one step of the ramps through the whole front end and D3 two steps off, and the
logic returned other codes (DAC 65 against 64, trims 35, 26, 35 and 13 against 43, 35, 42 and 21).
The residuals came out 0.31, 0.01, 0.35 and 0.01 mV on the slicers alone and 0.27, 0.15, 0.25 and
0.10 mV on the ramps (327 CPU seconds). Rerun on the last version beside other jobs, sample 1 took
177 s with the same codes and residuals, and tt sample 2 took 105 s with residuals of 0.05, 0.03,
0.11 and 0.08 mV. The variant's offset bench is therefore still over its cost limit.

## Runs of the slicers alone
signoff sim of the offset bench with four samples at tt and at ss_cold (build/offset-sr-tt,
build/offset-sr-ssc) and with eight (build/offset-final2-tt, build/offset-final2-ssc, and tt sample
7 again by hand in build/offset-h-tt7), the same samples through the whole front end by hand with
`--method front-end` (build/offset-ramps-tt1 to tt4 and ssc1 to ssc4), the ramp after trim of tt
sample 3 rerun with the front end's levels written, four samples at ff (build/offset-final2-ff), and
tt samples 1 and 2 at 3.2 Gb/s by hand on the tt headers with benches/rate3g2.spice
(build/offset32-tt1, build/offset32-fe-tt1, build/offset32-final-tt1, build/offset32-final-tt2).
