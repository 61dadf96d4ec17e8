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
