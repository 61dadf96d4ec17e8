# Lane bench

The lane bench (`benches/lane.py`) carries a PRBS7 from the fibre to rx_bits on transistors at one
corner, with the codes that the logic found on the model at the same corner. signoff runs it as the
command bench `lane`, with every leaf cell listed, and it builds its decks from the corner's header
(`$SIGNOFF_HEADER`), the cells' netlists (`$SIGNOFF_NETLIST`), the kit's standard cells, the
levels above the cells (`cells/postamp.spice`, `cells/supply.spice` and `cells/lane.spice`) and the
package (`benches/package.spice`). Every deck it writes stays in
the run folder with its log, and so do the parameter file and the replay's input files.

A run has four steps:

1. The committed parameter set of the corner (`model/params/CORNER.txt`, or `model/params32/` at
   3.2 Gb/s) gives the model's parameters. The bench refuses a set whose recorded source hash no
   longer matches the cells and block-run scripts, so a changed cell needs `make params` first.
2. `quelor_model codes` trains the logic on the model with the lane's own stimulus and nominal
   offsets, and hands over the DAC code, both trims and the data interpolator code. The
   interpolator code is the mean of the unwrapped phase over the last 256 words, wrapped once,
   so a dither over 62, 63, 0 and 1 gives 63.5 and not 31.5. The edge code is the data code
   plus 16. `quelor_model eye` then predicts the eye at those held codes with noise and jitter off.
3. The whole transistor lane runs with those codes.
4. Its rx_bits go back through the Verilated deserialiser (`quelor_model replay`).

## Stimulus

| item | model |
|---|---|
| data | PRBS7 (x^7 + x^6 + 1), 2 Gb/s, 10 uApp on a 10 uA average |
| laser | raised-cosine edges, 80 ps from 10 to 90 % |
| fibre | Gaussian low-pass with 2 dB of loss at 1 GHz (sigma 108 ps), applied to the photocurrent |
| photodiode | PWL current source from pdbias into the anode, 0.5 pF across it |
| package | 1 nH bond wire to a 150 fF pad capacitor with the kit's diodevdd_2kv and diodevss_2kv, and every supply pin through 1 nH and 0.1 Ohm to the board (`doc/supply.md`) |
| supplies | ideal board sources `vboarda` and `vboardc` at the corner's vdd, at ss also with 20 mVpp of ripple in a second run |
| clocks | bench I and Q, 1 GHz from 0 to vdd with 80 ps edges, through 50 Ohm a side, written as functions of time |
| bias | 50 uA reference into the bias cell |

The kit's bondpad model is an empty placeholder, which is why the pad is a plain capacitor. The
current sits at its average before the first bit, so the operating point is the settled one. The
photocurrent is computed on a 5 ps grid and then thinned to the fewest PWL points that stay
within 20 nA of it (0.2 % of the swing), because every PWL point is a simulator breakpoint. The
bench clocks are the same trapezoids as the block runs' PWL clocks, written as behavioural sources
of time, because their 1144 corners would each force a time point (`doc/notes/lane-simulation-cost.md`).

At ss the bench first runs the supply bench's AC analysis on the lane, at its codes, and takes the
frequency where the front end is most sensitive to either board supply. The ripple lane then runs
beside the quiet one, with 10 mV of sine at that frequency on both board supplies, on the same bits
and codes.

## Model parameters

The model bench (`benches/model.py`) runs the block runs at its corner in every sign-off, and
`make params` writes the same runs' results into the committed sets that the lane bench and the
logic bench read, which the tests tie to the present cells and scripts by a hash of their sources.
The lane once ran the block runs itself, which cost 360 CPU seconds a corner at 2 Gb/s and about
1,000 at 3.2 Gb/s beside the model bench's own.

Every block run is biased from the bias cell and loaded as in the lane. The front-end runs are in
`python/quelor/frontend.py`, the decision instants in `python/quelor/clockruns.py` and the trim
step in `python/quelor/slicerruns.py`.

| item | how it is measured |
|---|---|
| zt_ohm | DC slope of tia_ref - tia_out against photocurrent at 10 uA |
| gain_pre | DC slope of stage 2's output (o2p - o2n) against tia_ref - tia_out |
| pulse_mv | stage 2's response to a 1 uA light step (laser edge and fibre included), differenced one UI apart and divided by gain_pre |
| limit_in_mv, limit_out_mv | stage 2's output against the slicer input over a DC sweep of the photocurrent from -40 to 60 uA |
| pole_ps | the -3 dB point of the slicer input over stage 2's output, in an ac run |
| dac_mv | zt times the photocurrent at which each code flips the output |
| noise_input_ua | .noise from the photocurrent to the slicer input, input-referred and integrated to 2 GHz |
| instant_rise_ps, instant_fall_ps | each code's cml2cmos crossing plus one measured delay to the decision for each edge |
| trim_step_mv | the slicer's threshold at trims 0 and 63 |

Apart from the DAC table, every run holds the DAC code nearest balance at 10 uA, so no stage but
the last is limiting. The DAC table is kept in photocurrent terms because the model has no TIA
offset. With the table as zt times each code's flipping photocurrent, the model flips at the same
photocurrent as the circuit, whatever the TIA's offset. It therefore reads 1.2 mV higher than a
table referred to tia_ref - tia_out, such as the postamp bench's, because tia_ref - tia_out is
-1.2 mV at zero photocurrent at all four corners.

For the table we measure codes 0 to 3 and every fourth code up to 252, and code 255, in an order
that switches one DAC bit a step, because steps that switch many bits at once are slow to converge
at the cold corners. Each is swept over four inputs at the TIA output around the line through the
end codes' thresholds, and the threshold is the zero crossing of stage 1's output. By symmetry that is where the final output
crosses too. At tt ten codes checked against a 0.05 mV sweep of the final output agreed within
0.02 mV. The codes in between are filled in with the low bits' own weights, taken from codes 0 to
4. On the full 256-code tables of the first `make params` runs at the four corners, the fill stayed
within 0.04 mV of every measured code (doc/notes/frontend-dac-table-sweep.md). The bench fails if
the table is not monotonic, and it prints dac_low_mv and dac_high_mv for the project rows on its
span.

noise_input_ua holds the devices' own noise. The photocurrent's shot noise (0.08 uA rms over 2 GHz
at 10 uA) is not in it and would add under 0.01 uA in quadrature.

The pulse starts at the bit boundary, which is the middle of the laser edge. The fibre's kernel
is centred, so a little of the response comes before it and is left out (pulse_precursor_pct).
The step also keeps creeping for tens of nanoseconds, and the 12 UI the pulse covers hold about
98 % of zt (pulse_dc_error_pct). Noise at the slicer (0.5 mV rms) and random sampling jitter
(2 ps rms) are stated assumptions, written in the parameter file as such.

`make params` runs these block runs at the four corners through `signoff sim` and writes
`model/params/{tt,ss,ss_cold,ff}.txt`, which the logic bench reads. They must be made again whenever
a cell changes. The figures of the committed sets, as the model bench printed them in the
README's release run (TIA and replica extracted, every other block on its schematic):

| figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| zt_ohm | 888.3 | 973.8 | 971.7 | 804.7 |
| gain_pre | 8.67 | 8.69 | 11.12 | 8.90 |
| pole_ps | 58.4 | 66.3 | 68.0 | 51.9 |
| noise_input_ua | 0.523 | 0.608 | 0.458 | 0.451 |
| dac_low_mv | -17.63 | -17.78 | -18.41 | -17.03 |
| dac_high_mv | 95.17 | 100.05 | 88.94 | 89.82 |
| trim_step_mv | 0.93 | 0.84 | 0.68 | 1.06 |
| decision delay from the interpolator, rising and falling (ps) | 454, 449 | 608, 595 | 644, 616 | 353, 351 |
| CPU of the front-end runs (s) | 120 | 69 | 146 | 304 |
| CPU of the clock runs (s) | 50 | 47 | 48 | 47 |

On these sets, `quelor_model codes` (model, lane stimulus, nominal offsets) hands over:

| code or figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| dac_code | 62 | 62 | 69 | 62 |
| pi_data_code | 10 | 2 | 63 | 14 |
| trim_d0, trim_d1 | 31, 33 | 37, 37 | 37, 36 | 29, 29 |
| eye_mv at the held codes | 204.2 | 211.7 | 313.0 | 202.0 |
| margin_mv | 101.4 | 105.0 | 156.2 | 99.7 |

The model bench then runs the logic on the model from reset at 12 uApp with 0.3 UIpp of sinusoidal
jitter at 2 MHz and 100 ppm, over 10^6 checked bits, and estimates the BER at 16 uApp with the
stated noise and jitter. The model bench in the README's release run, on these parameter sets
(model figures):

| figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| errors in 10^6 bits | 0 | 0 | 0 | 0 |
| lock_us | 15.2 | 15.2 | 15.2 | 15.28 |
| ber_estimate at 16 uApp | 1.1e-35 | 7.0e-25 | 1.5e-45 | 1.6e-51 |

## Measurements

After an 8 ns settling time, rx_bits are read at every rising edge of clk500 and decoded in the
order of `doc/logic_plan.md` (D1 and E1 one data-clock period behind D0 and E0). The received
stream is aligned with the bits sent by the shift with the fewest mismatches. The lane's decision
instants are the crossings of its own data clock at the slicers, rising ckd for D0 and rising ckdb
for D1, plus the delay from the slicer's clock crossing to its decision that the clock runs
measured for each edge. Taking the lane's own clock crossings keeps cml2cmos and the clock buffer,
whose delay moves with vddc, inside the instants, and the spread of those crossings about their
ideal grid is printed as the clock jitter.

| figure | meaning |
|---|---|
| errors | mismatches after alignment |
| bits | data bits compared |
| eye_mv | inner eye at the slicer input (sp - sn) at the lane's decision instants, each sample matched to its bit |
| eye_model_mv | the model's eye at the same codes, noise and jitter off |
| eye_error_pct | 100 \|eye_model_mv - eye_mv\| / eye_mv |
| margin_mv | the inner-eye margin that the model predicts for the codes it hands over |
| phase_error_ps, phase_error_max_ps | mean and largest residual of the lane's decision instants against the model's instant for the code |
| energy_pj_per_bit | mean current of both board supplies times vdd, over 2 Gb/s, after settling |
| ripple_vdda_mvpp, ripple_vddc_mvpp | peak-to-peak of each on-chip supply against its own ground, after settling |
| clock_jitter_ps | peak-to-peak deviation of ckd's and ckdb's crossings from their ideal grids, after settling |
| cpu_s_per_bit | CPU seconds of the lane transient over the bits it simulated |
| ripple_freq_mhz, ripple_errors, ripple_bits, ripple_eye_mv | at ss, the ripple lane's frequency, errors, bits compared and inner eye |
| ripple_lane_vdda_mvpp, ripple_lane_vddc_mvpp, ripple_clock_jitter_ps | at ss, the on-chip ripple and the clock jitter of the ripple lane |
| dac_code, pi_data_code, pi_edge_code, trim_d0, trim_d1 | the codes used |
| replay_bits, replay_errors | data bits compared by the replay, and those that differ from the bits sent |
| replay_edge_checked, replay_edge_errors | edge samples between two equal data bits, and those that differ from them |
| cpu_s | CPU seconds of the bench and every simulation it ran |

The replay writes the settled rx_bits words (one decimal value a line) and the bits sent (one 0
or 1 a line). The deserialiser is flushed with idle groups on both sides and does not wait for
lock, so it compares every settled bit, a few more than the lane's own count. With
`--edge-equals-data` (make lane-edge) the edge interpolator gets the data code, and the bench also
prints `edge_mismatches`, the E bits that differ from their D bits. The measurement code is in
`python/quelor/lanemeas.py` and is tested in `tests/test_lanemeas.py`.

## Results

The figures on the package at every corner are in the README and `doc/supply.md`. The table below
is an earlier run on one ideal supply.

One run at tt, `signoff sim signoff/quelor.toml lane --corner tt`, on the schematic with every
cell on transistors. The logic on the model handed over DAC code 62, interpolator codes 9 and 25
and trims 31 and 32. The run was made before the edge clock got its dummy loads
(doc/notes/edge-clock-load.md), which move the edge samples and the energy.
The 262 bits of one transient prove no low error rate.

| figure | tt |
|---|---|
| errors | 0 |
| bits | 262 |
| eye_mv | 183.9 |
| eye_model_mv | 197.0 |
| eye_error_pct | 7.1 |
| margin_mv | 97.7 |
| phase_error_ps, phase_error_max_ps | -1.2, 2.1 |
| energy_pj_per_bit | 11.13 |
| replay_bits, replay_errors | 264, 0 |
| replay_edge_checked, replay_edge_errors | 132, 0 |
| cpu_s | 1681 |

The model's eye is 7 % above the lane's, inside the 20 % that the specification allows. The lane's
decision instants sit within 2.1 ps of the model's. The other corners run in CI.

## Stand-ins

Every cell has a behavioural stand-in in `tests/standins/`, with the same ports. The stand-ins are
never part of the signed-off deck. `tests/test_lane_standins.py` runs the whole bench on them, and
`--standins NAMES` swaps any cells for theirs while debugging. The block runs need the real cells,
so the stand-in test passes `--codes dac=67,pi=2,trim0=32,trim1=32`, which skips the block runs and
the model's codes and eye. Those codes were found on the stand-ins by the block-run search that the
lane used before the model existed. The replay still runs.

## Bring-up

The lane was closed on the stand-ins first and then moved to transistors a few cells at a time,
each step a run of `benches/lane.py` at tt with codes from block-run searches:

| cells on transistors | errors | bits | eye (mV) |
|---|---|---|---|
| none (all stand-ins) | 0 | 278 | |
| tia, pi, c2c, clkbuf, demux_r, demux_f, div2 | 0 | 274 | 218 |
| all cells (signoff run in CI, also at ss, ss_cold and ff) | 0 | 262 | 191 |

The run with tia, pi, c2c and clkbuf alone found its codes but was stopped in the lane transient
for its run time (doc/notes/lane-bench-runtime.md), and the run that added the postamplifier,
DAC and bias with the slicer still a stand-in was stopped for the same reason. Those eyes were taken
at the data clock's edges, not at the decision instants.

## Edge case

`make lane-edge` gives the edge interpolator the data code, so E0 samples with D0 and E1 with D1,
and every E bit in rx_bits must equal its D bit. Its run at tt, with codes from the block-run
search and on the lane decks before they got the 1 TOhm shunt of doc/notes/lane-op-ss-cold.md,
printed `edge_mismatches = 0` with 0 errors in 262 compared bits.
