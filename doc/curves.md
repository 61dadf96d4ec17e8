# Datasheet curves

The rows of the specification give one point of each curve. Here we sweep three of them on the
model and show the lane's eye at ss on transistors. The model curves are the BER estimate against
photocurrent swing at ss, the jitter tolerance against SJ frequency at ss and tt, and a bathtub of
the data sampling phase at ss and tt. Each curve has a make target of its own outside CI. A target
writes its record to `build/curves/` and then draws the picture from that record, so a picture can
be redrawn without running the model again.

| target | picture | record | generator |
|---|---|---|---|
| `make sensitivity` | `doc/sensitivity_ss.png` | `build/curves/sensitivity_ss.json` | `tools/curves.py` |
| `make jtol` | `doc/jtol.png` | `build/curves/jtol_ss.json`, `jtol_tt.json` | `tools/curves.py` |
| `make bathtub` | `doc/bathtub_ss.png` | `build/curves/bathtub_ss.json`, `bathtub_tt.json` | `tools/curves.py` |
| `make eye-ss` | `doc/eye_ss.png` | `build/curves/eye-ss/spec/lane/ss/` | `tools/plot_eye.py` |

The crossing, bisection and parsing code is in `python/quelor/curves.py` and is tested in
`tests/test_curves.py`. Every model run uses seed 1 and the committed parameter set of its corner
in `model/params/`, which `benches/model.py` wrote from block runs with the TIA and its replica
extracted and the other blocks on their schematics. A sweep runs three model programs side by side.

## Reading the model figures

Every model rate below is an estimate that holds only under the noise and jitter the model states.

| corner | input noise (uA rms) | slicer noise (mV rms) | random jitter (ps rms) |
|---|---|---|---|
| ss | 0.608 | 0.5 | 2 |
| tt | 0.523 | 0.5 | 2 |

The input noise is noise_input_ua of the parameter file, and the slicer noise and jitter are
assumptions of the model (`doc/model.md`). Mode `ber` sums the error probability of the 4096 data
decisions of 256 words after lock. The jitter tolerance counts errors in 10^6 bits instead, and a
count of 10^6 bits without an error proves no rate below a few in 10^6.

## Sensitivity at ss

We run the model's BER estimate as the model_ber row does, with a 10 uA average, no frequency
offset and no SJ, and sweep the swing from 6 to 16 uApp in 1 uApp steps. The 1e-12 point is
interpolated linearly in log10 of the estimate between the two amplitudes that bracket it, and the
sweep fails if no pair does.

![Sensitivity at ss](sensitivity_ss.png)

| swing (uApp) | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| estimate | 1.4e-5 | 5.4e-7 | 1.8e-8 | 4.1e-10 | 5.8e-12 | 8.1e-14 | 8.1e-16 | 6.9e-18 | 3.9e-20 | 3.4e-23 | 7.0e-25 |

The estimate crosses 1e-12 at 10.41 uApp. The point at 16 uApp is the model_ber row's own run and
gives its figure at ss (7.0e-25). Each run is
`build/model/quelor_model ber --params model/params/ss.txt --amplitude-ua A --seed 1`.

## Jitter tolerance

The model_jitter_tolerance row runs at every corner, so we take the curve at ss and add tt, which
costs five minutes more. Each run is the row's own with the SJ changed, 12 uApp on a 10 uA average
with 100 ppm and SJ from reset. Training therefore happens under the jitter. The run checks
10^6 bits after lock and 32 guard words, and it passes when the larger of the model's and the PRBS
checker's error counts is 0 and all 10^6 bits were checked. A run that never locks checks no bit
and fails.

The SJ amplitude is searched on a fixed grid of 289 values from 1/16 to 32 UIpp, 32 to an
octave (2.2 % apart). The two ends are run first, and bisection then takes at most nine more runs,
so the search is limited by its count of runs. The cap of 32 UIpp failed at every frequency. The
bisection takes a failure to hold above a failure and a pass below a pass, and no amplitude it
skipped was run.

![Jitter tolerance](jtol.png)

| SJ (MHz) | ss, largest pass (UIpp) | ss, first failure (UIpp) | tt, largest pass (UIpp) | tt, first failure (UIpp) |
|---|---|---|---|---|
| 0.1 | 12.61 | 12.88, 88 errors | 12.61 | 12.88, 28 errors |
| 0.2 | 6.44 | 6.58, 4 errors | 6.58 | 6.73, 22 errors |
| 0.5 | 2.65 | 2.71, 82 errors | 2.04 | 2.09, no lock |
| 1 | 0.841 | 0.859, no lock | 0.677 | 0.692, no lock |
| 2 | 0.805 | 0.823, 1 error | 0.859 | 0.878, 10 errors |
| 5 | 0.449 | 0.459, 8 errors | 0.522 | 0.534, 1 error |
| 10 | 0.420 | 0.430, 3 errors | 0.469 | 0.479, 3 errors |
| 20 | 0.449 | 0.459, 1 error | 0.522 | 0.534, 1 error |

At 2 MHz the model tolerates 0.805 UIpp at ss and 0.859 UIpp at tt, against the specification's
0.3 UIpp. From 0.1 to 0.5 MHz the tolerance falls roughly as 1/f, as for a CDR limited by its slew
rate. At 1 MHz at both corners, and at 0.5 MHz at tt, the first failure is a run that never locks.
A trace of the failing run at ss and 0.96 UIpp shows the logic flagging its time-out in state 12,
the lock at the final codes. The lock detector sums the votes over windows of 64 words (512 ns),
which is half a period of 1 MHz SJ. We take this to be why the votes of a CDR that follows the
jitter add up there instead of cancelling. From 5 MHz up the CDR no longer follows the jitter, and
the tolerance stays between 0.42 and 0.52 UIpp.

## Bathtub of the sampling phase

`quelor_model codes` at 12 uApp finds the trained codes. `quelor_model ber` then holds the DAC and
both trims at those codes and the data interpolator at each code around its trained one, with no
frequency offset and no SJ.

| corner | DAC | data code | trims D0, D1 |
|---|---|---|---|
| ss | 62 | 2 | 36, 36 |
| tt | 62 | 10 | 33, 33 |

The phase of a code is the shift of its D0 and D1 decision instants from those at the trained
code, averaged over the two slicers and taken from the instant tables of the parameter file, so the
interpolator's steps are included. The model judges a sample against the bit whose pulse centre
lies nearest, and the trained code sits about 0.11 UI after that centre. The scan therefore covers
the codes whose samples still belong to the trained code's bit, 32 codes from -0.60 to +0.36 UI at
ss and -0.59 to +0.37 UI at tt (`doc/notes/bathtub-next-bit.md`). The edges at 1e-12 are
interpolated as for the sensitivity, walking in from each wall to the lowest estimate.

![Bathtub at ss and tt](bathtub_ss.png)

| corner | lowest estimate | left edge at 1e-12 (UI) | right edge at 1e-12 (UI) | opening at 1e-12 (UI) |
|---|---|---|---|---|
| ss | 6.6e-17 at the trained code | -0.163 | +0.160 | 0.323 |
| tt | 1.8e-24 one code early | -0.261 | +0.242 | 0.503 |

The trained code lies within 0.01 UI of the middle of the opening at both corners. Each point is
`build/model/quelor_model ber --params model/params/CORNER.txt --amplitude-ua 12 --seed 1 --hold
dac=D,pi=C,trim0=T0,trim1=T1`.

## Eye at ss on the lane

The eye is from one run of the lane bench at ss, with the TIA and its replica from their extracted
layout (capacitance only) and the other blocks on their schematics with estimated wire loads. The
bench found its own parameters and codes on the model at ss and then ran the whole transistor lane
on PRBS7 at 10 uApp on a 10 uA average, without noise.

![Eye at ss](eye_ss.png)

| figure | ss |
|---|---|
| errors | 0 |
| bits | 262 |
| eye_mv | 197.79 |
| eye_model_mv | 211.71 |
| eye_error_pct | 7.04 |
| margin_mv (model) | 105.04 |
| phase_error_ps, phase_error_max_ps | -2.3, 3.9 |
| energy_pj_per_bit | 9.702 |
| replay_bits, replay_errors | 264, 0 |
| replay_edge_checked, replay_edge_errors | 131, 0 |
| codes (DAC, data and edge interpolator, trims) | 62, 2 and 18, 37 and 37 |
| cpu_s | 1268 |

The 262 bits of one noiseless transient prove no low error rate. The figures agree with the ss
column of the README. The picture was drawn by
`tools/plot_eye.py build/curves/eye-ss/spec/lane/ss doc/eye_ss.png "ss, lane on the extracted TIA"`.

## Runs

Every figure above comes from these runs on one machine, with other jobs sharing its cores. The
model curves were taken with `make sensitivity bathtub jtol` on the logic of this commit, which
rebuilt the model from it, and the three targets took 639 s of wall time together. A first set of
runs on the logic before the calibration's check state gave the same figures, with the lock one
word clock earlier. The eye run used the lane's codes, which that change does not move.

| command | runs of the model | wall time | CPU |
|---|---|---|---|
| `make sensitivity` | 11 | 7.7 s | 20 s |
| `make bathtub` at ss | 33 | 17.8 s | 52 s |
| `make bathtub` at tt | 33 | 15.7 s | 46 s |
| `make jtol` at ss | 82 | 302 s | 767 s |
| `make jtol` at tt | 84 | 284 s | 711 s |
| `make eye-ss` | | 21 min 56 s | 1277 s |

`make eye-ss` runs `make layout` first, which writes `build/gds/tia.gds` for the extraction, and
then `signoff sim signoff/quelor.toml lane --corner ss --out build/curves/eye-ss`. Its wall time
includes the Python packages' check and the plot.

## Failures met

The first jitter sweep stopped at ss with `quelor_model run printed no lock_us`. A run that never
locks prints only its errors and a bit count of 0, so the sweep now asks for those two figures and
counts such a run as a failure.

The first bathtub stopped with `the values from 6.59e-17 to 0.29 never fall through 1e-12`. The
edge search walked out from the lowest estimate with a test for a falling crossing. It now walks in
from each wall.

The bathtub that followed jumped to an estimate of 0.50 at +0.40 UI, because from there on the
model judged the samples against the next bit (`doc/notes/bathtub-next-bit.md`). The scan now stops
at the last code of the trained code's bit.
