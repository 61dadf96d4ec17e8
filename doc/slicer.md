# Slicer

The slicer is a StrongARM latch with an SR latch behind it and a 6-bit trim, one cell used four
times in the lane (D0, D1, E0 and E1). It decides on the rising edge of its clock and holds q until
the next decision, one nanosecond later.

| port | meaning |
|---|---|
| inp, inn | postamplifier outputs, common mode 0.84 to 0.99 V over the corners |
| clk | ck or ckb of a clock buffer |
| t0 to t5 | trim code, t0 the LSB, code 32 is zero offset; the threshold rises with the code over steps of four codes but not within them (Trim) |
| q, qb | decision, q = 1 when inp exceeds inn by more than the trim offset |

## Latch

The clocked tail is 16 um wide so the common mode falls quickly at ss. The input pair is 6 um,
about 6 mV of offset sigma, and the cross-coupled NMOS of 3 um set the regeneration time constant
near 50 ps at ss. PMOS precharge devices return both the outputs and the pair's drains to vdd in
the low half of the clock, because a drain left partly discharged keeps a residue of the last
decision. Two 1.8 um cap_cmim from each input to the opposite drain turn most of the kickback into
common mode, which halves the differential kick seen through the postamplifier's load resistors.

## Trim

A trim step of under a millivolt at the input would need fractions of a femtofarad of imbalance
on the drains, so the trim adds width to one side of the input pair instead. Units drawn binary,
from 0.15 um (the LSB made by length) to 2.4 um, sit beside the inn device and are switched on the
tail side, so both drains see the same junctions at every code. t0 to t4 add width on the inn side
and each raises the threshold. The inp side carries a copy of every unit for symmetry, and only its
largest one, drawn as 32 LSB units, is switched, by t5 low, which lowers the threshold. Code 32
leaves every unit off.

The two narrowest units are not binary in weight: in the kit's models the 0.15 um units of t0 and
t1 do not scale with their drawn width, and each carries about as much current as t2. So the
threshold is not monotonic in the code. It rises over steps of four codes, but falls at each step
into a multiple of four, and code 31 sits above code 32. The units from t2 up weigh about as
drawn.

The mean step over the 63 codes follows the pair's overdrive, so it moves with the corner: 0.68 mV
a code at ss_cold and 1.05 mV at ff, against the 0.65 mV that the sizes were first drawn for. We
kept the sizes. The smallest span (-21.6 to +21.2 mV at ss_cold) still covers three sigma of half
the difference of two slicers' offsets (13 mV) plus the half DAC code that the trims take out, and
the mean step at its largest (ff) is still under a tenth of one DAC code at the slicer input (12 mV
at ff).
The model takes the mean step of its own corner from `python/quelor/slicerruns.py`, and the logic
measures a trim's worth on live data anyway.

## SR latch

Small isolation inverters on the StrongARM outputs keep the latch state from steering the next
decision, and NAND gates built from transistors hold q. Extra pull-downs from the isolation
inverters clear q and qb one stage ahead of the NAND path. q drives the retime flop of its demux
and about 10 fF of wire.

## Bench

The slicer bench (`benches/slicer.py`, signoff bench `slicer`) runs one slicer with the load that
q has in the lane, the first flop of demux_r (`cells/dff.spice`) and 10 fF of wire. The clock is a
1 GHz source with 80 ps edges through 50 Ohm into the clock buffer, and ck and ckb carry the rest
of their lane load as capacitors. Each input comes through one rppd of the postamplifier's load
geometry (520 Ohm) with 62 fF, from a source at the postamplifier's output common mode, which an
operating point of TIA and postamplifier at 10 uA gives at the start of every run.

| figure | how it is measured |
|---|---|
| trim_step_mv | (threshold at code 63 - threshold at code 0) / 63 |
| trim_span_low_mv, trim_span_high_mv | threshold at codes 0 and 63 minus the one at code 32 |
| threshold_mid_mv | threshold at code 32, the nominal cell's own offset |
| decision_ps, decision_min_ps | clk to q at vdd/2, with 5 mV at the input that changes sign every period, worst and best of five decisions after the first two periods |
| kickback_mv | largest departure of sp - sn from the source's constant 5 mV, over three and a half periods after the first two |
| input_cm_v | the common mode used |

The bench runs codes 0, 32 and 63 alone, so it gives the ends and the mean step, not the weight of
each bit.

A threshold is found on a differential ramp with the clock running. Each decision is paired with
the source's value at its clock edge, and the threshold is taken halfway between the last input
with the old decision and the first with the new one. A coarse ramp of 2 mV a period covers every
step from 0.4 to 1.2 mV a code, and a fine ramp of 0.4 mV a period follows around it, so each
threshold is known to 0.2 mV and the step to 0.01 mV. Every run caps the time step at 5 ps,
because at 25 ps the end codes' thresholds moved by 0.5 mV at tt and 3 mV at ff, while 2 ps gave
the same threshold as 5 ps. The model's parameter runs call `trim_step_mv()` in
`python/quelor/slicerruns.py`, which uses the coarse ramps of codes 0 and 63 alone (under a CPU
minute) and knows the step to 0.03 mV. The measurement code is tested in
`tests/test_slicerruns.py`.

## Results

From `signoff sim signoff/quelor.toml slicer --corner CORNER` on the schematic, one run a corner
(build/sim-slicer*).

| figure | tt | ss | ss_cold | ff | row |
|---|---|---|---|---|---|
| trim step (mV a code) | 0.927 | 0.819 | 0.679 | 1.054 | 0.4 to 1.2 |
| threshold at code 0 (mV from code 32) | -28.0 | -26.0 | -21.6 | -30.0 | at most -20 |
| threshold at code 63 (mV from code 32) | 30.4 | 25.6 | 21.2 | 36.4 | at least 20 |
| threshold at code 32 (mV) | 0.05 | -0.19 | 0.18 | -0.07 | |
| decision time for 5 mV (ps) | 222 | 324 | 374 | 158 | at most 350 at ss, 400 at every corner |
| kickback (mV) | 3.33 | 2.48 | 2.69 | 4.54 | at most 7.5 |
| input common mode (V) | 0.913 | 0.845 | 0.857 | 0.982 | |
| CPU (s) | 102 | 111 | 120 | 106 | |

The thresholds are known to 0.2 mV, which is also the size of the nominal cell's own offset at
code 32. The step is not the same on both sides of code 32. The lower half (t5 switching the inp
unit) gives 0.88 mV a code at tt and the upper half (t0 to t4 on the inn side) 0.98 mV, and at
ff 0.94 and 1.17 mV. The model uses one mean step, which is within 6 % of either half at tt and
11 % at ff.

The 350 ps budget of the plan is set at ss. At ss_cold the same decision takes 374 ps, and the
row there is the 400 ps that the timing bench takes for every slicer's q.

The kick has two parts (tt run). While the latch regenerates, 100 to 300 ps after the rising
edge, the input moves by up to 1.9 mV either way. When the drains precharge, about 60 ps after
the falling edge, it peaks at 3.3 mV and has died out 300 ps later. Note that this second kick
lands where the slicer on the other clock phase samples (D1 on ckb against D0 on ck), so each
data slicer's threshold can carry a share of the other's last decision. The offset bench
measures the two data slicers together for this reason.

In the lane at tt, ss, ss_cold and ff every slicer carried the pattern with no error (see the
README).
