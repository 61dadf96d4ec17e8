# Offset bench

The offset bench (`benches/offset.py`, signoff bench `offset`) checks that the calibration takes
out the offsets of the postamplifier and the two data slicers. It runs the front end as the DAC
sees it (bias, TIA with replica, postamplifier with its DAC) and both data slicers, D0 on ck and
D1 on ckb, under one mismatch sample. The sample's offsets go to the logic on the model, and the
codes that the logic finds are applied back to the same transistors. signoff runs the bench once
for each corner and sample with `SIGNOFF_SEED` set, and the row residual_offset holds every
sample to 0.8 mV at the TIA output.

## Circuit

| part | as in the bench |
|---|---|
| photocurrent | a DC source and a ramp source into the lane's photodiode, bond wire, pad and ESD |
| front end | bias from the 50 uA reference, tia, postamp with the DAC code on DC sources |
| postamplifier load | 46 fF a side (150 um of wire and the edge slicers' inputs) plus D0 and D1 |
| clock | 1 GHz source with 80 ps edges through 50 Ohm into the clock buffer, ck and ckb loaded as in the lane |
| slicers | D0 and D1 with their trims on DC sources, each q loaded by its demux's first flop and 10 fF |

Every ngspice run of a sample uses the same circuit text apart from the ramp's height and
length, which draw no random number, so every run sees the same mismatch. Each run first solves
an operating point at the reference codes with 10 uA and prints the postamplifier output there.
The bench fails when the runs of one sample disagree on that value by more than a part in a
million.

## Steps

1. A DC sweep of the photocurrent from 2 to 18 uA at the reference codes (the DAC code whose
   nominal threshold is nearest 10 uA, both trims 32) gives the TIA level (tia_ref - tia_out)
   against photocurrent and the photocurrent at which the postamplifier output crosses zero.
   When the sample's offsets put that zero outside the sweep, a line through the eight points
   nearest zero tells how far, and the sweep is repeated with the DAC code that moves the zero
   back near 10 uA (up to three times).
2. A ramp of +-0.8 uA around that zero, 0.05 uA a clock period, finds the photocurrent at which
   each slicer flips. That is 0.045 mV at the TIA output a period, so a flip is known to
   +-0.023 mV. A slicer that does not flip in the window gets a ramp four times wider and then
   the usual one around what it found. The ramps use gear integration with the time step capped
   at 25 ps (doc/notes/offset-bench-samples.md).
3. The flips go to the model in its own frame, where a photocurrent I sits at zt_ohm times I.
   A second DC sweep at the code that should bring the postamplifier's zero to 10 uA gives the
   zero there too, and the nominal DAC table is shifted and tilted onto the two zeros
   (`--set dac_mv=...`), which takes the sample's DAC step error out of the codes between them.
   Each slicer's flip relative to the zero, through gain_pre and the limiter's curve, becomes its
   offset at the slicer input (`--set slicer_offset_mv=o0,o1,0,0`). `quelor_model calibrate`
   returns dac_code, trim_d0 and trim_d1.
4. With those codes a ramp of +-0.4 uA around 10 uA finds both flips again, with the same
   fallback.
5. The residual of each slicer is the distance of its flip from the TIA level at 10 uA, the
   middle of the signal the model calibrated on, and `residual_mv` is the larger of the two.

For example, in sample 1 at tt of the earlier run on the schematic TIA (commit d5331a6, the last
table below) the postamplifier crossed zero 0.53 mV below the 10 uA level at
code 62, D0 flipped 0.45 mV below that zero and D1 0.02 mV above it, which the model took as
-12.2 and +0.5 mV at the slicer input. The logic chose DAC code 64 with trims 34 and 23, and
the flips then sat 0.003 mV (D0) and 0.064 mV (D1) from the 10 uA level.

## Figures

| figure | meaning |
|---|---|
| residual_mv | the larger residual, the row's figure |
| residual_d0_mv, residual_d1_mv | each slicer's residual at the TIA output |
| intended_mv | TIA level at 10 uA |
| before_dac_code | the DAC code of steps 1 and 2 |
| pa_zero_mv | postamplifier zero at that code, from the 10 uA level |
| d0_from_zero_mv, d1_from_zero_mv | each slicer's flip at that code, from the postamplifier's zero |
| second_dac_code | the code of the second sweep |
| slicer_offset_d0_mv, slicer_offset_d1_mv | the offsets handed to the model, at the slicer input |
| dac_code, trim_d0, trim_d1 | the codes the logic found |
| cpu_s | CPU seconds of the sample, ngspice and the model included |

The measurement code is in `python/quelor/offsetmeas.py` (tested in `tests/test_offsetmeas.py`)
and uses the flip search of `python/quelor/slicerruns.py`.

## Results

The figures of record are the README's. They come from `signoff sim signoff/quelor.toml offset
--corner tt,ss,ss_cold,ff --samples 8` in a worktree of commit 978a98a, with the bench on its
ramps, the two supplies and the package, the TIA extracted and the other blocks on their
schematics. Every sample of every corner met the row.

| figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| samples | 8 | 8 | 8 | 8 |
| largest residual (mV) | 0.241 | 0.219 | 0.145 | 0.300 |

The largest residual, 0.300 mV at ff, is under half the row's 0.8 mV. A sample took 120 to 297
CPU seconds in those runs, against the project's 60 (`signoff/pending`).

The last release run, `signoff run signoff/quelor.toml --release` on a clean clone of commit
9a17a4c, ran on one ideal supply before the package went in. It met the row at every sample with
largest residuals of 0.198, 0.268, 0.195 and 0.402 mV at tt, ss, ss_cold and ff, at 109 to 385
CPU seconds a sample and 5720 CPU seconds for its 32 samples.

The README keeps only the row's figure and the CPU time of those runs, so the spread of the other
figures is known only from an earlier run on the schematic TIA and one ideal supply, `signoff sim
signoff/quelor.toml offset --corner CORNER --samples 8` at commit d5331a6 with the model parameter
sets and `build/model/quelor_model` of that time. Its residuals are not the ones of record.

| figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| largest residual (mV) | 0.198 | 0.171 | 0.171 | 0.300 |
| smallest residual (mV) | 0.042 | 0.025 | 0.048 | 0.056 |
| TIA level at 10 uA (mV) | 2.3 to 14.6 | 3.1 to 15.4 | 3.7 to 15.8 | 1.5 to 14.2 |
| slicer flip from the postamplifier zero (mV) | -0.45 to 0.67 | -0.49 to 0.64 | -0.29 to 0.44 | -0.45 to 0.67 |
| DAC code found | 48 to 92 | 49 to 91 | 54 to 101 | 47 to 95 |
| trims found | 16 to 45 | 19 to 45 | 17 to 49 | 18 to 43 |
| CPU a sample (s) | 103 to 134 | 77 to 106 | 120 to 198 | 77 to 245 |

In that run the TIA level at 10 uA spread by about 4 mV (one sigma) over the samples, which is the
TIA's own offset, and the postamplifier added its own. The calibration takes both out with the DAC,
which is why the DAC codes found spread over 45 codes. The slicers' own offsets are small at the
TIA output (under 0.7 mV) and the trims take them out. Its largest residual (ff sample 3, 0.30 mV)
came from a sample whose D0 flipped 0.67 mV above the postamplifier's zero before trim, about three
sigma of a slicer's offset, and it was the only sample that needed the wider ramp.
