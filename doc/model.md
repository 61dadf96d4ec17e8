# Model

The model is a bit-by-bit simulator of the lane, written in C++ around the Verilated logic. Every
clk500 period it works out the eight slicer decisions of one rx_bits group from the sent bits, the
front end's measured response and the codes that the logic drives, then clocks the logic once. The
codes the logic puts out move the sampling instants and thresholds from the next group on, so the
CDR and the calibration close their loops on the model exactly as they would on the lane.

The program is `build/model/quelor_model`, built by `make model` together with the logic bench
(`build/model/logic_bench`). Its sources are in `model/`, and `model/model.mk` holds the make
targets.

## Equations

Bit k of the stimulus starts at

    t_k = k UI (1 + ppm 1e-6) + SJ(t_k),    SJ(t) = (A_sj UI / 2) sin(2 pi f_sj t)

and the signal at the TIA output is the sum of the pulse responses of every bit,

    x(t) = zt I_avg + sum_k (b_k - 1/2) A p(t - t_k)

where A is the photocurrent swing peak to peak and p is the response to a 1 uA pulse one UI long.
Before bit 0 the photocurrent sits at its average. The last postamplifier stage sees

    u = gain_pre (x + n_front - dac_mv[code])

and the slicer input is its static curve followed by its pole,

    v(t_s) = pole(curve(u))(t_s)

A slicer decides 1 when v + n_slicer > slicer_offset_mv[i] + trim_step_mv (trim_i - 32). The edge
slicers hold trim 32.

Each term is one short function in `model/frontend.cpp` (signal, stage input, limiter, pole,
slicer threshold) and `model/lane.cpp` (sampling instants, one group). The pole is a first-order
low-pass sampled on grid_ps over six time constants, with its weights scaled to unit DC gain, so
a steady input passes as the static curve gives it. n_front is drawn once per decision and held
over that window.

We add the front end's noise ahead of the limiting stage and only the slicer's own noise behind
it. Noise added behind the limiter would carry the full small-signal gain against a signal held at
the ceiling and cap Q whatever the input. With the curve made linear, the model's Q at the slicer
equals the input Q (test `linear_limiter_keeps_input_q`), and behind a hard limiter the error rate
stays at the input's own Gaussian tail (test `limiter_leaves_front_noise_error_rate`).

## Sampling instants

A data-clock period is 1000 ps. Slicer D0 decides at n 1000 + instant_rise_ps[c] and D1 at
n 1000 + instant_fall_ps[c], where c is the data code and n the period. E0 and E1 do the same on
the edge interpolator's code. rx_bits group m holds D0 of periods 2m and 2m+1, D1 of periods 2m-1
and 2m, and E0 and E1 likewise:

| rx_bits | slicer | period |
|---|---|---|
| 0 | D0 | 2m |
| 1 | D0 | 2m+1 |
| 2 | D1 | 2m-1 |
| 3 | D1 | 2m |
| 4 | E0 | 2m |
| 5 | E0 | 2m+1 |
| 6 | E1 | 2m-1 |
| 7 | E1 | 2m |

In serial order a group reads D1 older, D0 older, D1 newer, D0 newer, one UI apart, and each edge
sample falls half a UI after its data sample.

The instant tables are unwrapped once when they are read, each code taking the copy of its instant
nearest the code before, so code 64 lies one period after code 0. The falling table is placed half
a period after the rising one. A table that does not wind once round the period, as from an
interpolator with crossed sign lines, is not refused but run as it is, so that its errors show.

The codes are kept unwrapped too. The model decodes the select and sign pins with the inverse of the picode mapping and takes
the step to the nearest unwrapped code, so a wrap from 63 to 0 is one step forward and 0 to 63 one
step back. The edge code is tracked against the data code, which keeps its samples between the
data samples they belong to. Over 100 ppm and a long run the unwrapped phase grows by many periods,
which is how the lane sees it too.

A group reaches the logic one clk500 period after it is sampled, which stands for the demux output
register. A code from the logic applies to every sample of the next group.

## Parameters

The parameter file is plain text with one item a line, a key followed by its numbers, and `#`
starting a comment. `benches/model.py` writes it from block runs at the same corner, and
`model/params/{tt,ss,ss_cold,ff}.txt` are committed sets for the logic bench. A missing, unknown,
repeated or garbled key, or a list of the wrong length, stops the program with an error.

| key | unit | meaning | comes from |
|---|---|---|---|
| corner | | corner name | |
| ui_ps, grid_ps | ps | bit period, step of every sampled table | |
| zt_ohm | Ohm | DC transimpedance to the TIA output | tia bench |
| pulse_mv | mV | response to a 1 uA one-UI pulse at the last stage's input, divided by gain_pre, with laser edges and fibre | front-end transient |
| gain_pre | | DC gain from the TIA output to the last stage's input | front-end DC run |
| limit_in_mv, limit_out_mv | mV | last stage's static curve, input rising | DC sweep of the last stage |
| pole_ps | ps | last stage's time constant | last stage's ac run |
| dac_mv | mV | threshold of each DAC code at the TIA output | postamp bench's input sweep at each code |
| trim_step_mv | mV | slicer threshold per trim code | slicer trim run |
| slicer_offset_mv | mV | offsets of D0, D1, E0, E1 at the slicer input | 0 for the nominal netlist |
| instant_rise_ps, instant_fall_ps | ps | decision instant of each code after a bit boundary, modulo 1000 | interpolator phases plus one delay to the decision for each edge |
| noise_input_ua | uA rms | input-referred noise of TIA and postamplifier | noise bench |
| noise_slicer_mv | mV rms | slicer's own noise | assumption, 0.5 mV |
| jitter_rms_ps | ps rms | random sampling jitter | assumption, 2 ps |

`--set KEY=V1,V2,...` replaces one item after the file is read, for example
`--set slicer_offset_mv=15,-15,0,0` for a mismatched pair of data slicers.

## Noise, jitter and the error-rate estimate

Every random draw comes from one std::mt19937_64 seeded by `--seed` (default 1). The Gaussian is
made by Box-Muller from the engine's raw output, because std::normal_distribution differs between
standard libraries. Each decision draws, in this order, its jitter, n_front and n_slicer.

Mode `ber` does not count errors. After lock it sums, for every data decision of 256 words, the
probability that the decision is wrong. For the noiseless signal at that decision's instant we find
the n_front at which v meets the threshold, refer the slicer noise through the slope of v there,
and take the Gaussian tail. Random jitter is averaged over seven Gauss-Hermite points. The CDR's
dither and the pattern are thereby included as they occurred. The figure is an estimate under the
noise and jitter it prints beside it (`noise_input_ua`, `noise_slicer_mv`, `jitter_rms_ps`), and a
short run proves no low error rate. At a rate high enough to count, the estimate and a counted run
agree within 15 % (test `estimate_matches_counted_errors`).

## Modes

`quelor_model MODE --params FILE [options]` prints `name = number` lines and ends with `cpu_s`.
It exits non-zero on any error, and `codes` also when the logic never locks. A `run` that never
locks prints `bits = 0` and counts every bit it was to check as an error, and a `ber` that never
locks prints an estimate of one half, because the receiver then decides at random.

| mode | what it does | prints |
|---|---|---|
| run | reset, train to lock, 32 guard words, then check N bits (default 10^6) both by the model against the sent bits and by the logic's PRBS7 checker | errors (the larger count), model_errors, prbs_errors, bits, lock_us, lock_drops, timeout, pi_code, dac_code, trim_d0, trim_d1 |
| calibrate | reset and run until lock or time-out | locked, timeout, lock_us, dac_code, trim_d0, trim_d1, pi_data_code |
| codes | run on the lane's stimulus to lock, then 256 more words | dac_code, trim_d0, trim_d1, pi_data_code, pi_edge_code, margin_mv, eye_mv |
| eye | codes held, noise and jitter off, the lane's stimulus from bit 0 | eye_mv, margin_mv, bits |
| ber | lock, then the estimate over 256 words | ber_estimate, ber_bits, amplitude_ua and the stated noise and jitter |
| replay | the lane's rx_bits through the Verilated quelor_deser | replay_bits, replay_errors, replay_edge_checked, replay_edge_errors |

pi_data_code in `codes` is the mean of the unwrapped data code over the last 256 words, wrapped
once at the end. A dither over 62, 63, 0 and 1 gives 63.5, where a plain mean would give 31.5.
eye_mv is the lowest one minus the highest zero at the data instants of both data slicers.
margin_mv is the smallest distance of a sample from its own slicer's threshold. Both are taken
over 254 bits after the pulse response has filled, at the slicer input.

| option | default | meaning |
|---|---|---|
| --amplitude-ua A | 10 | photocurrent swing, peak to peak |
| --average-ua I | 10 | average photocurrent |
| --ppm P | 0 | frequency offset of the data |
| --sj-ui A, --sj-mhz F | 0, 2 | sinusoidal jitter on the data, UI peak to peak |
| --start-ps T | 0 | time of the first bit boundary |
| --bits N | per mode | bits checked (run), averaged (ber) or taken into the eye |
| --seed S | 1 | random seed |
| --noise, --jitter | on | noise and random jitter |
| --set KEY=V1,... | | replaces a parameter |
| --hold dac=D,pi=C,trim0=T0,trim1=T1 | | holds codes against the logic's outputs, any subset, and then nothing waits for lock |
| --lock-limit-us T | 400 | longest run to lock before the program gives up |
| --rx FILE, --sent FILE | | replay inputs |
| --trace FILE | | writes the training trace below (not in eye and replay) |

For `replay`, the rx file has one clk500 group a line as a decimal byte and the sent file one bit a
line. Idle groups run ahead of and behind the stream, so the deserialiser has filled before the
first group and flushed after the last, and no bit is lost at either end. A marker run finds where
the stream's first serial bit comes out. The received data bits are placed against the sent bits
at the shift with the fewest mismatches, with every received bit inside the sent ones, so the sent
file must cover the whole capture. Every edge sample between two equal sent bits must equal them.

## Training trace

`--trace FILE` writes a plain table of the logic's outputs, one row at every rising edge of clk125
(8 ns) from the release of reset. A missing folder or a failed write stops the program with an
error. The first line names the columns:

| column | meaning |
|---|---|
| time_us | time of the word clock edge after reset release |
| dac | pa_dac |
| pi_code | data interpolator code decoded from pi_data_sel and pi_data_sign |
| pi_unwrapped | the same code unwrapped, starting from the first row |
| trim_d0, trim_d1 | data slicer trims |
| locked, timeout | status outputs |
| state | sequencer state, bits 7:4 of the status register |

The model keeps reg_addr at 0, so reg_rdata always shows the status register and reading it
changes nothing in the run. The state column therefore trails the other columns by one word clock.
A run of 200000 bits at tt writes about 14000 rows.

![Training at tt from reset](training_tt.png)

The picture is from the model on the tt parameter set, which `benches/model.py` wrote from block
runs with the TIA and its replica extracted. It was made by `tools/plot_training.py` (`make training-plot`) from the trace
of `quelor_model run --params model/params/tt.txt --amplitude-ua 12 --ppm 100 --sj-ui 0.3 --sj-mhz 2
--bits 200000`, and is committed with that script. The DAC first bisects the two edges of the signal
(near codes 74 and 48) and goes to the middle code, 61, where the CDR locks by 2.2 us. The three
density passes follow, the last with the trims at 56 and 8. The short DAC excursions are the
probes. During each count the proportional path is held, so the code moves on at the learnt rate
without following the 2 MHz jitter, and the relock after the probe pulls it back onto the data.
The final codes (DAC 62, trims 36 and 33) are set at 14.44 us, and locked is asserted at 15.20 us
and stays asserted for the rest of the 115 us run. From lock to the end the unwrapped code rises
by 638 codes in 100.3 us, which is 6.4 codes a microsecond, as 100 ppm needs at 15.6 ps
a code.

## Logic bench

`make logic-bench` closes the logic's loops around the model with the committed parameter set of
each corner, runs the cases below, prints one line for each case and the names of those that
failed, then runs `make logic-reset` and passes on its `reset_unknowns` line. It prints
`failures`, `timeout_flagged` (time-out cases that raised the flag), `checks` and `cpu_s`. A case
that cannot run, for example for a missing parameter file, counts as a failure.

| case | corners | stimulus | passes when |
|---|---|---|---|
| lock | all | 12 uApp on 10 uA, 100 ppm, 0.3 UIpp SJ at 2 MHz | locked, no time-out, no model or checker error and no lock drop in 20000 words, both data thresholds within 0.8 mV of the centre |
| start_phase_0 to 7 | tt | 12 uApp on 10 uA, 100 ppm, first bit delayed by 0 to 7/8 UI | locked, no error in 4000 words |
| average_40ua | all | 12 uApp on 40 uA | locked without the time-out flag, no error in 4000 words |
| average_150ua, dark | all | 12 uApp on 150 uA, and no light | time-out flagged within 2 ms and lock never claimed, also in the 1000 words after |
| reset_relock | tt | as lock | locked drops in reset, relocks, no error in 4000 words |
| offsets_d0_high, offsets_d0_low | all | D0 +15 mV and D1 -15 mV at the slicer input, and the reverse | as lock, both thresholds within 0.8 mV of the centre |
| forced_vote | tt | rx_bits driven from one word boundary with every edge voting early, and again voting late | the two runs' codes part within 8 clk500 periods (two word clocks) of that word's last bit, the early run's code higher |

A data slicer's threshold is referred to the TIA output through the DAC table, the inverse of the
static curve and gain_pre. Its centre is the middle of the mean one and zero levels of the
noiseless signal at its own decision instants, which is where a calibration by ones density aims.
The forced-vote case finds the logic's word boundary first, from a single group of ones among
zeros on the word port, and compares two runs that are identical up to the forced word, so the
dither before it cancels out.

## Results

These figures are from the model, with the parameter sets in `model/params/`, which
`benches/model.py` wrote from block runs at each corner with the TIA and its replica extracted. They
were printed by the model and lane benches in the README's release run. The error counts come from
`quelor_model run --amplitude-ua 12 --ppm 100 --sj-ui 0.3 --sj-mhz 2 --bits 1000000`, the estimate
from `quelor_model ber --amplitude-ua 16`, and the codes, eye and margin from `quelor_model codes`,
each with its corner's file and the default seed. A million bits without an error proves no low
error rate, and the estimate holds only for the noise and jitter printed beside it (the noise bench's
input noise, 0.5 mV of slicer noise and 2 ps of jitter).

| corner | errors in 10^6 bits | lock (us) | estimate at 16 uApp | DAC, pi code | eye (mV) | margin (mV) |
|---|---|---|---|---|---|---|
| tt | 0 | 15.2 | 1.1e-35 | 62, 10 | 204 | 101 |
| ss | 0 | 15.2 | 7.0e-25 | 62, 2 | 212 | 105 |
| ss_cold | 0 | 15.2 | 1.5e-45 | 69, 63 | 313 | 156 |
| ff | 0 | 15.28 | 1.6e-51 | 62, 14 | 202 | 100 |

The eye and margin are at the slicer input with the codes held. The eye of the lane on transistors
at the same corners and codes was 197.8, 197.8, 311.0 and 188.6 mV in the same run, with the TIA
extracted.

`make logic-bench` with the same parameter sets passed all 34 cases, flagged the time-out in all
8 cases that must raise it, and printed `reset_unknowns = 0`, in 30 to 37 s of CPU. The largest
residual threshold error was 0.31 mV at the TIA output (D0 at ff with D0 at +15 mV and D1 at
-15 mV), the longest lock 18.0 us (tt with D0 at -15 mV and D1 at +15 mV), and a forced vote moved
the code 6 clk500 periods after the word's last bit. With `tests/faults/vote_reversed.patch` applied to a copy, 26 of
the 34 cases failed, every one except the eight time-out cases.

## Tests

`make model-test` builds and runs the model's own tests in `model/tests/` and ends with a line
`N passed, N failed`. They cover the parameter file (good, missing, unknown, repeated, garbled and
short items), the command line, the picode mapping and its inverse for all 64 codes, the unwrapping and the mean
across the wrap in both directions, a single pulse and a step through the equations, the slicer
order in rx_bits, Q through a linear limiter, the estimate falling with amplitude and agreeing
with counted errors, the eye of a pulse with a closed form, each worst-case pick in both orders,
the replay against rx_bits built from known bits, and the training trace (a short run from reset
giving a header and rows 8 ns apart, the unwrapping across the wrap, and a missing folder).
