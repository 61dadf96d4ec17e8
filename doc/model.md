# Model

The model is a bit-by-bit simulator of the lane, written in C++ around the Verilated logic. For
every rx_bits group (one clk500 period at 2 Gb/s, one clk400 period at 3.2 Gb/s) it works out the
decisions of every slicer from the sent bits, the front end's measured response and the codes that
the logic drives, then clocks the logic once. The codes the logic puts out move the sampling
instants and thresholds from the next group on, so the CDR and the calibration close their loops
on the model exactly as they would on the lane.

Both rates run in the same programs. The parameter file sets the rate: its UI, its slicers with
their places and lags, and the number of interpolator codes. A file with four slicers and 64 codes
runs the 2 Gb/s lane around `quelor_logic`, and one with eight slicers and 128 codes runs the
quarter-rate lane around `quelor_logic32`.

The program is `build/model/quelor_model`, built by `make model` together with the logic bench
(`build/model/logic_bench`). Its sources are in `model/`, and `model/model.mk` holds the make
targets. It Verilates four tops into separate folders and links them all: quelor_logic,
quelor_deser, quelor_logic32 and quelor_deser32.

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

A slicer decides 1 when v + kick + n_slicer > slicer_offset_mv[i] + trim_step_mv (trim_i - 32),
where kick is the kickback described below. The edge slicers hold trim 32.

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

The data clock's period P is one UI for every data slicer, 1000 ps at 2 Gb/s (two data slicers) and
1250 ps at 3.2 Gb/s (four). Slicer i decides in period n at

    t = n P + table_i(c) + place_i UI - (P/2 if the slicer is on the falling table) + skew_i + dt_vddc

where c is the unwrapped interpolator code. A slicer whose place lies in the first half of the
period takes instant_rise_ps, and one in the second half takes instant_fall_ps, which is placed half
a period after the rising table when it is read. So at 3.2 Gb/s D0 is the rising table itself, D2
the falling one, D1 the rising table plus one UI, and E3 the falling table plus 1.5 UI, each plus
its own skew. dt_vddc is the supply term below.

At 2 Gb/s the logic drives the edge interpolator on its own pins, normally 16 codes after the data
code, and E0 and E1 take that code on the data tables. Their half UI then comes from the code, so
their place adds nothing. At 3.2 Gb/s one code drives all four interpolators, and the places and
skews set the spacing.

Group m holds two samples of every slicer. Bit 2k of rx_bits is slicer k's sample of period
2m - lag_k and bit 2k+1 that of period 2m + 1 - lag_k:

| rx_bits | 2 Gb/s slicer, period | 3.2 Gb/s slicer, period |
|---|---|---|
| 0, 1 | D0, 2m and 2m+1 | D0, 2m and 2m+1 |
| 2, 3 | D1, 2m-1 and 2m | D1, 2m and 2m+1 |
| 4, 5 | E0, 2m and 2m+1 | D2, 2m and 2m+1 |
| 6, 7 | E1, 2m-1 and 2m | D3, 2m-1 and 2m |
| 8, 9 | | E0, 2m and 2m+1 |
| 10, 11 | | E1, 2m and 2m+1 |
| 12, 13 | | E2, 2m-1 and 2m |
| 14, 15 | | E3, 2m-1 and 2m |

The lags make every group one stretch of time. At 2 Gb/s a group reads, in serial order, D1 older,
D0 older, D1 newer, D0 newer, one UI apart, with each edge sample half a UI after its data sample.
At 3.2 Gb/s its data bits run D3 older, D0, D1, D2, D3 newer, D0, D1, D2, and its first sample is E2
older, half a UI before D3 older.

The instant tables are unwrapped once when they are read, each code taking the copy of its instant
nearest the code before, so code 64 (128) lies one period after code 0. A table that does not wind
once round the period, as from an interpolator with crossed sign lines, is not refused but run as
it is, so that its errors show.

The codes are kept unwrapped too. The model decodes the select and sign pins with the inverse of
the picode mapping (16 units at 2 Gb/s, 32 at 3.2 Gb/s) and takes the step to the nearest unwrapped
code, so a wrap from 63 to 0 (127 to 0) is one step forward and the reverse one step back. At
2 Gb/s the edge code is tracked against the data code, which keeps its samples between the data
samples they belong to. Over 100 ppm and a long run the unwrapped phase grows by many periods,
which is how the lane sees it too.

A group reaches the logic one group after it is sampled, which stands for the demux output
register, at both rates. A code from the logic applies to every sample of the next group.

## Kickback

A StrongARM's decision kicks its input, and the slicers share one input. The slicer that decides
just before another (half a UI earlier at both rates) therefore moves the input that its neighbour
samples. The model adds kickback_mv to the slicer input of every decision, with the sign of the
decision just before it in time: plus for a one, minus for a zero. The slicer run gives the kick
with its own sign, positive where it pushes the neighbour's input towards the kicking slicer's
decision, so a negative kickback_mv pulls the neighbour the other way. The groups are one stretch of
time each, so the kick carries over from a group's last sample to the next group's first. The
random draws stay in rx_bits order, so a seed gives the same noise with or without the kickback.
The error-rate estimate moves each data decision's threshold by the kick it received, and the held
eye takes whole groups so its samples carry it too.

## Supply term

The clock path's delay moves with vddc. Every sampling instant moves by

    dt_vddc = clock_ps_per_mv * v_c(t)

where v_c is vddc's deviation from its mean at the instant and clock_ps_per_mv is positive when a
higher vddc makes the decision later. On a quiet board the model assumes v_c to be a sinusoid of
vddc_ripple_mvpp (10 mVpp) at the word clock's frequency, 125 MHz at 2 Gb/s and 200 MHz at
3.2 Gb/s, with zero phase at t = 0. The lane bench prints the ripple it measures against that.

For a board ripple, the options `--ripple-mvpp A --ripple-mhz F` take a board sinusoid on both
supplies, which replaces the quiet-board assumption:

    v_c(t)  = G A/2 sin(2 pi F t + P)
    i_in(t) = T A/2 sin(2 pi F t + Q)

G and P (`--vddc-gain`, `--vddc-phase-deg`) are the board's transfer to vddc, and T and Q
(`--input-ua-per-mv`, `--input-phase-deg`) its input-referred transfer to the slicer input in uA per
mV of board ripple. The supply bench's AC runs give both at the corner. i_in is added to the
photocurrent ahead of the limiting stage, x(t) + zt i_in(t), at every tap of the pole's window. We
take zt rather than the front end's gain at F because i_in is already referred to the input by the
front end's own transfer at that frequency. G defaults to 1, and T, P and Q to 0. Every mode that
runs the lane takes these options, and so does `eye`, whose held eye then shows the ripple's
effect alone.

A 2 Gb/s parameter file written before these keys existed carries no clock_ps_per_mv, so its runs
hold no supply term and give the same figures as before.

## Parameters

The parameter file is plain text with one item a line, a key followed by its values, and `#`
starting a comment. `benches/model.py` writes it from block runs at the same corner (with
`--rate 3.2` for the variant), and `model/params/{tt,ss,ss_cold,ff}.txt` and
`model/params32/{tt,ss,ss_cold,ff}.txt` are the committed sets of each rate for the logic bench,
written by `make params` and `make params32`. A missing, unknown, repeated or garbled key, a list
of the wrong length, or a structure that neither logic build has stops the program with an error.
The keys from pi_codes down may be left out, and then take the 2 Gb/s value in brackets.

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
| slicer_offset_mv | mV | offset of every slicer at the slicer input, in the order of slicer_names | slicer run |
| instant_rise_ps, instant_fall_ps | ps | the data interpolator's decision instant for each code after a bit boundary, modulo the period | interpolator phases plus one delay to the decision for each edge |
| noise_input_ua | uA rms | input-referred noise of TIA and postamplifier | noise bench |
| noise_slicer_mv | mV rms | slicer's own noise | assumption, 0.5 mV |
| jitter_rms_ps | ps rms | random sampling jitter | assumption, 2 ps |
| pi_codes | | interpolator codes, 64 or 128 [64] | |
| slicer_names | | D0 D1 E0 E1, or D0 D1 D2 D3 E0 E1 E2 E3 [D0 D1 E0 E1] | |
| slicer_place_ui | UI | each slicer's place after the data clock's rising edge [0 1 0.5 1.5] | |
| slicer_lag | periods | each slicer's lag into rx_bits [0 1 0 1] | |
| slicer_skew_ps | ps | each slicer's shift from its table's instant plus its place [zeros] | spacing runs with lane32's clock loads |
| kickback_mv | mV | kick of a decision on the shared input at its neighbour's instant [0] | slicer run |
| clock_ps_per_mv | ps/mV | clock path's delay per mV of vddc [0] | supply step under a running clock |
| vddc_ripple_mvpp | mVpp | quiet-board ripple on vddc at the word clock's frequency [10] | assumption |

`--set KEY=V1,V2,...` replaces one item after the file is read, for example
`--set slicer_offset_mv=15,-15,0,0` for a mismatched pair of data slicers at 2 Gb/s.

Until `make params32` has run, the sets in `model/params32/` are provisional. They say so in their
first line and are made by `tools/params32_provisional.py` from the 2 Gb/s sets: the 2 Gb/s pulse
is summed into its step response and differenced again over 312.5 ps, the instant tables keep the
64-code table's deviation from a straight line spread over 128 codes and 1250 ps, the skews and
offsets are zero, and the kickback (5 mV) and clock_ps_per_mv (1 ps/mV) take the plan's budget and
the lanes' measured figure. They do not carry the 150 m fibre or the eight slicer loads, so their
figures only show that the quarter-rate loop works.

## Noise, jitter and the error-rate estimate

The front end's noise is noise_input_ua referred to the input. At 3.2 Gb/s the block runs take the
.noise output at the slicer input integrated over the whole band and refer it to the input by the
front end's low-frequency gain, rather than the input noise integrated to 3.2 GHz. Most of that
figure's power (81 %) lies above the front end's bandwidth, and the decision never sees it. Sampling
jitter is the stated jitter_rms_ps, Gaussian and independent from decision to decision.

The edge slicers' metastability is not modelled, at either rate. An edge sample taken on a crossing
is decided by the sign of its input like any other, so a slow decision never reaches the retiming
flop as a wrong or late level. The CDR's vote treats such a sample as a coin toss either way, and
the data slicers sample half a UI away from the crossings, so we take its effect on the error rate
as small and state it as an assumption.

Every random draw comes from one std::mt19937_64 seeded by `--seed` (default 1). The Gaussian is
made by Box-Muller from the engine's raw output, because std::normal_distribution differs between
standard libraries. Each decision draws, in this order, its jitter, n_front and n_slicer, and a
group draws for its decisions in rx_bits order.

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
| run | reset, train to lock, 32 guard words, then check N bits (default 10^6) both by the model against the sent bits and by the logic's PRBS7 checker | errors (the larger count), model_errors, prbs_errors, bits, lock_us, lock_drops, timeout, pi_code, dac_code, the trims |
| calibrate | reset and run until lock or time-out | locked, timeout, lock_us, dac_code, the trims, pi_data_code |
| codes | run on the lane's stimulus to lock, then 256 more words | dac_code, the trims, pi_data_code, pi_edge_code, margin_mv, eye_mv |
| eye | codes held, noise and jitter off, the lane's stimulus from bit 0 | eye_mv, margin_mv, bits |
| ber | lock, then the estimate over 256 words | ber_estimate, ber_bits, amplitude_ua and the stated noise and jitter |
| replay | the lane's rx_bits through the Verilated quelor_deser or quelor_deser32 | replay_bits, replay_errors, replay_edge_checked, replay_edge_errors |

The trims are trim_d0 and trim_d1 at 2 Gb/s, and trim_d0 to trim_d3 at 3.2 Gb/s.

pi_data_code in `codes` is the mean of the unwrapped data code over the last 256 words, wrapped
once at the end. A dither over 62, 63, 0 and 1 gives 63.5, where a plain mean would give 31.5
(126, 127, 0 and 1 give 127.5 with 128 codes). pi_edge_code is 16 codes later at 2 Gb/s and the same
code at 3.2 Gb/s. eye_mv is the lowest one minus the highest zero at the data instants of every
data slicer, with the neighbours' kickback.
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
| --hold dac=D,pi=C,trim0=T0,... | | holds codes against the logic's outputs, any subset (trim0 to trim3 at 3.2 Gb/s), and then nothing waits for lock |
| --lock-limit-us T | 400 | longest run to lock before the program gives up |
| --rx FILE, --sent FILE | | replay inputs |
| --trace FILE | | writes the training trace below (not in eye and replay) |
| --ripple-mvpp A, --ripple-mhz F | quiet board | a board sinusoid on both supplies, see the supply term |
| --vddc-gain G, --vddc-phase-deg P | 1, 0 | board ripple to vddc |
| --input-ua-per-mv T, --input-phase-deg Q | 0, 0 | board ripple to the input, in uA per mV |
| --rate R | 2 | replay only, 2 or 3.2, when no --params gives the rate |

For `replay`, the rx file has one group a line as a decimal number, 0 to 255 at 2 Gb/s and 0 to
65535 at 3.2 Gb/s, and the sent file one bit a line. The rate comes from `--params FILE` when it is
given, or from `--rate 3.2`, which replays through quelor_deser32. Idle groups run ahead of and behind the stream, so the deserialiser has filled before the
first group and flushed after the last, and no bit is lost at either end. A marker run finds where
the stream's first serial bit comes out. The received data bits are placed against the sent bits
at the shift with the fewest mismatches, with every received bit inside the sent ones, so the sent
file must cover the whole capture. Every edge sample between two equal sent bits must equal them.

## Training trace

`--trace FILE` writes a plain table of the logic's outputs, one row at every rising edge of the
word clock (clk125, 8 ns, or clk200, 5 ns) from the release of reset. A missing folder or a failed write stops the program with an
error. The first line names the columns:

| column | meaning |
|---|---|
| time_us | time of the word clock edge after reset release |
| dac | pa_dac |
| pi_code | data interpolator code decoded from pi_data_sel and pi_data_sign (pi_sel and pi_sign) |
| pi_unwrapped | the same code unwrapped, starting from the first row |
| trim_d0, trim_d1 | data slicer trims, with trim_d2 and trim_d3 after them at 3.2 Gb/s |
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

`make logic-bench` closes the 2 Gb/s logic's loops around the model with the committed parameter
set of each corner in `model/params/`, and `make logic-bench32` does the same for the quarter-rate
logic with `model/params32/`. The bench takes its rate from the sets, which must all be of one
rate. It runs the cases below, prints one line for each case and the names of those that failed,
then runs `make logic-reset` (`make logic-reset32`) and passes on its `reset_unknowns` line. It
prints `failures`, `timeout_flagged` (time-out cases that raised the flag), `checks`,
`loop_delay_words` and `cpu_s`. A case that cannot run, for example for a missing parameter file,
counts as a failure.

The nominal stimulus is 12 uApp on 10 uA with 0.3 UIpp of sinusoidal jitter at 2 MHz at 2 Gb/s,
and 16 uApp with the jitter at 3.2 MHz at 3.2 Gb/s.

| case | corners | stimulus | passes when |
|---|---|---|---|
| lock | all | nominal, 100 ppm | locked, no time-out, no model or checker error and no lock drop in 20000 words, every data threshold within 0.8 mV of the centre |
| start_phase_0 to 7 | tt | nominal amplitude, 100 ppm, first bit delayed by 0 to 7/8 UI | locked, no error in 4000 words |
| average_40ua | all | nominal amplitude on 40 uA | locked without the time-out flag, no error in 4000 words |
| average_150ua, dark | all | nominal amplitude on 150 uA, and no light | time-out flagged within 2 ms and lock never claimed, also in the 1000 words after |
| reset_relock | tt | as lock | locked drops in reset, relocks, no error in 4000 words |
| offsets_d0_high, offsets_d0_low | all | D0 +15 mV, D1 -15 mV, and at 3.2 Gb/s D2 +10 mV and D3 -10 mV at the slicer input, and the reverse | as lock, every data threshold within 0.8 mV of the centre |
| forced_vote | tt | rx_bits driven from one word boundary with every edge voting early, and again voting late | the two runs' codes part within two word clocks of that word's last bit, the early run's code higher |

A data slicer's threshold is referred to the TIA output through the DAC table, the inverse of the
static curve and gain_pre. Its centre is the middle of the mean one and zero levels of the
noiseless signal at its own decision instants, which is where a calibration by ones density aims.

The forced-vote case finds where the logic's words end first, from a single group of data ones
among zeros on the word port, and compares two runs that are identical up to the forced words, so
the dither before them cancels out. At 2 Gb/s a word holds four whole groups. At 3.2 Gb/s it holds
two, but a word ends one serial bit before a group does, because the lagged D3's older sample leads
each group. The forced votes then start with the first group after a word's first bit, so that
word keeps one bit from the lane. loop_delay_words is the delay from the group that brings that
word's last bit to the first group whose code differs between the runs, in word clocks.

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

### 3.2 Gb/s on the provisional sets

These figures are from the model on the provisional sets in `model/params32/` (see Parameters), so
they show that the quarter-rate loop locks and holds, not the variant's margins. The error counts
come from `quelor_model run --amplitude-ua 20 --sj-ui 0.3 --sj-mhz 3.2 --ppm 100 --bits 1000000`,
the estimate from `quelor_model ber --amplitude-ua 16`, and the codes, eye and margin from
`quelor_model codes --amplitude-ua 16`, each with its corner's file, the default seed and the RTL of
commit ea096b2. The sets carry 5 mV of kickback and 1 ps/mV on the quiet board's 10 mVpp.

| corner | errors in 10^6 bits | lock (us) | estimate at 16 uApp | DAC, pi code | eye (mV) | margin (mV) |
|---|---|---|---|---|---|---|
| tt | 0 | 12.7 | 2.6e-11 | 62, 7 | 162 | 79 |
| ss | 0 | 11.9 | 4.0e-6 | 63, 123 | 131 | 60 |
| ss_cold | 0 | 12.3 | 5.5e-12 | 69, 118 | 262 | 117 |
| ff | 0 | 12.7 | 6.1e-19 | 62, 16 | 190 | 93 |

The model bench at the quarter rate (`signoff sim signoff/quelor32.toml model --corner tt`, TIA
extracted, schematic elsewhere) wrote a tt set from its own block runs, with 1.35 mV of kickback,
-0.68 ps/mV, skews of -0.42 to +3.9 ps and 0.43 uA rms of input noise. On it the model counted 0
errors in 10^6 bits at 20 uApp with 0.3 UIpp at 3.2 MHz and 100 ppm, locked at 12.29 us, and
estimated 8.2e-29 at 16 uApp. Its block runs took 922 CPU seconds. With that set at tt and the
provisional ones elsewhere, the logic bench's eight tt cases passed, the forced vote at 1.5 word
clocks.

The 2 Gb/s model gives the same figures as before the rate parameter. On the tt parameter set that
`benches/model.py` wrote in a schematic run at tt, `quelor_model run` at 12 uApp counted 0 errors in
10^6 bits with lock at 14.512 us, and `ber` at 16 uApp estimated 2.32e-33, both before and after,
and `make logic-bench` printed the same line for every case.

The model bench now also writes the slicer run's offset and kickback and the clock path's delay per
mV into the 2 Gb/s set. In `signoff sim signoff/quelor.toml model --corner tt` on the schematic,
they came out as 0.089 mV on every slicer, -0.93 mV and -0.61 ps/mV, and the bench printed 0 errors
in 10^6 bits, an estimate of 3.2e-33 at 16 uApp and lock at 15.888 us. The same set with those three
items at zero locks at 14.512 us again, and with the kickback alone at zero at 15.2 us. The lock
time moves in steps of about 0.7 us, because the calibration's passes end on whole word counts.

## Tests

`make model-test` builds and runs the model's own tests in `model/tests/` and ends with a line
`N passed, N failed`. They cover the parameter file at both rates (good, missing, unknown,
repeated, garbled and short items, a 2 Gb/s file without the new keys, and a quarter-rate file
whose slicers, lags, places or tables disagree), the command line with the ripple options, the
picode mapping and its inverse for all 64 and all 128 codes, the unwrapping and the mean across the
wrap in both directions, a single pulse and a step through the equations, the slicer order in
rx_bits and the serial order of the instants at both rates, one slicer's skew, Q through a linear
limiter, the estimate falling with amplitude and agreeing with counted errors, the eye of a pulse
with a closed form, each worst-case pick in both orders, the replay against rx_bits built from
known bits through both deserialisers (a flipped bit, exchanged samples, and 16-bit words refused at
2 Gb/s), and
the training trace.

The kickback and supply tests have known answers. With 5 mV of kickback every decision's input
moves by exactly 5 mV with the sign of the decision before it, across group boundaries too. A
ripple of zero, on a quiet or a rippled board, leaves every instant and input unchanged. 10 mVpp at
its crest with a gain of 1.5 and 2 ps/mV moves every instant 15 ps later, and -2 ps/mV moves it
15 ps earlier. The quiet board's 10 mVpp reaches +5 mV a quarter of a word clock in, at 125 and
200 MHz. 0.2 uA/mV of 10 mVpp moves the signal and every tap of the pole's window by zt times 1 uA,
and at 300 MHz each tap takes the current at its own time.
