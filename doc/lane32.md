# Quarter-rate lane at 3.2 Gb/s

`cells/lane32.spice` is the 3.2 Gb/s lane. It takes the 2 Gb/s lane's TIA, postamplifier, slicer,
cml2cmos, clock buffer, demux cells, div2, bias and supply network, with only the postamplifier's
last stage scaled for its load, and samples the data with eight slicers on an 800 MHz clock, four
data slicers one UI (312.5 ps) apart and four edge slicers half a UI after each of them. The clocks
come from four pi32 interpolators on one code. Every slicer output is retimed onto the data clock's
rising edge and split 1:2 by its own demux cell, which gives rx_bits[15:0] at 400 MHz with clk400.

## Ports

| port | direction | meaning |
|---|---|---|
| pd | in | photodiode anode, through the bond wire and pad |
| c0p, c0n ... c135p, c135n | in | bench phases at 0, 45, 90 and 135 degrees of 800 MHz, full swing |
| iref | in | 50 uA bias reference |
| p0 to p31, psi, psq | in | interpolator code, shared by all four interpolators (`quelor.picode.pins(code, 32)`) |
| dac0 to dac7 | in | offset DAC code |
| td0_0 to td3_5 | in | trims of D0 to D3, six bits each |
| rx0 to rx15 | out | rx_bits |
| clk400 | out | word clock, div2's output |
| vdda, vssa, vddc, vssc | supply | the two domains, from the package |
| pdbias | out | photodiode bias from the supply network |

The edge slicers hold their trims at mid-code.

## Sampling phases

The four interpolators run on the same code, so they carry the same INL and their spacing depends
only on mismatch and load. The data interpolator mixes the 0 and 90 degree phases and the edge
interpolator 45 and 135. Each quadrature interpolator is the same cell with its inputs rotated by
90 degrees, the later phase on its first pair and the earlier one inverted on its second, so it
runs exactly one UI (90 degrees) behind its partner. Each interpolator drives a cml2cmos and a
clock buffer, and the buffer's ck and ckb outputs clock two slicers half a period apart.

| interpolator | inputs (degrees) | clock | slicer on ck | slicer on ckb |
|---|---|---|---|---|
| data | 0, 90 | ckd, ckdb | D0 at 0 UI | D2 at 2 UI |
| data-Q | 90, 180 | ckq, ckqb | D1 at 1 UI | D3 at 3 UI |
| edge | 45, 135 | cke, ckeb | E0 at 0.5 UI | E2 at 2.5 UI |
| edge-Q | 135, 225 | ckeq, ckeqb | E1 at 1.5 UI | E3 at 3.5 UI |

The four paths, their clock route and the dummies form the level `cells/clocks32.spice`, which
lane32 includes and the spacing runs reuse. The data clock drives the eight demux cells and div2
besides its two slicers, that is 43 flop clock pins and div2's clock inverter and flop, and its
route runs 250 um past the demuxes. The other three buffers carry dummies up to the data clock's
load, because on the 2 Gb/s lane a lighter edge buffer ran up to 43 ps ahead
(doc/notes/edge-clock-load.md). Each dummy is one NMOS and one PMOS gate per clock net, source,
drain and bulk on the rail, sized to the flops' clock-pin gate area:

| net | NMOS gate (um) | PMOS gate (um) | wire (fF) |
|---|---|---|---|
| ckq, cke, ckeq, as ckd | 32.1 (43 x 0.72 and div2's 1.14) | 42.0 (43 x 0.94 and div2's 1.58) | 48 in the demuxes, 50 of route |
| ckqb, ckeb, ckeqb, as ckdb | 30.96 (43 x 0.72) | 40.42 (43 x 0.94) | 48 in the demuxes, 50 of route |

The dummies used to be cap_cmim, whose capacitance follows the capacitor corner (+10 % at ss)
while the flops' gates follow the MOS corner, and at ss the seven clocks after ckd then landed 11
to 17 ps late against their places. Gates track the flops at every corner and add 12 MOS devices,
where whole flops as dummies would add about 2500. The lane holds 2805 MOS devices, the TIA's
extracted 478 among them, counted over the flattened deck (2793 with the cap_cmim dummies). The
bias block has two clock
outputs and the lane needs four cml2cmos currents, so a second bias block fed from the first
gives them. Two interpolators share one bias output.

## Retiming and demux

A slicer that samples t UI after the data clock's rising edge holds its decision from about
t + 1.1 UI (350 ps at ss) until t + 4 UI. The next rising edge of ckd, at 4 UI, therefore takes
D0, E0, D1, E1 and D2 with 0.9 UI or more of setup in a demux_r cell. E2, D3 and E3 would have
0.4 UI or less, so each goes through a demux_f, whose first flop takes the falling edge of ckd at
6 UI, and reaches the rising edge at 8 UI one data-clock period after the others. Every flop is
the project's own dff (doc/demux.md).

Each demux cell keeps the bit before the present one and loads the pair into its output register
every second period, when div2's enable is high. So rx_bits change once every 2.5 ns, and each
slicer's pair in one word is its older sample on the lower bit and its newer one on the upper.

| slicer | samples at (UI after ckd rises) | cell | first capture (UI) | lag (data-clock periods) | rx_bits (older, newer) |
|---|---|---|---|---|---|
| D0 | 0 | demux_r | 4 | 0 | 0, 1 |
| D1 | 1 | demux_r | 4 | 0 | 2, 3 |
| D2 | 2 | demux_r | 4 | 0 | 4, 5 |
| D3 | 3 | demux_f | 6 (falling) | 1 | 6, 7 |
| E0 | 0.5 | demux_r | 4 | 0 | 8, 9 |
| E1 | 1.5 | demux_r | 4 | 0 | 10, 11 |
| E2 | 2.5 | demux_f | 6 (falling) | 1 | 12, 13 |
| E3 | 3.5 | demux_f | 6 (falling) | 1 | 14, 15 |

A slicer's lag is how many data-clock periods its samples reach rx_bits after D0's. In one word,
D3's pair is therefore one period older than D0's, D1's and D2's. In time order the data bits of
a period are D0, D1, D2, D3, and `quelor.lanemeas.serial` reads them that way from the table's
positions and lags.

## Supplies

The lane sits on the same supply network and package as the 2 Gb/s lane (doc/supply.md). Four
clock buffers switch about 250 fC an edge every 156 ps, against 150 fC every 250 ps at 2 Gb/s, so
vddc gets 103 pF of decap more (`xdecc32`, nine units) to hold each step near the 2 Gb/s lane's
1 mV. Its 2 Ohm damping strip is about sqrt(L/C) of the two pin pairs' 1 nH and the 260 pF then on
vddc. The postamplifier's last stage drives eight slicer inputs and 60 fF of wire a side, and takes
`drive={pa_drive}` from `benches/rate3g2.spice` to hold the front end's bandwidth.

## Testbench

The lane bench `benches/lane.py` serves both rates, `--rate 3.2` in signoff/quelor32.toml. The
stimulus is the 2 Gb/s one at the variant's rate: PRBS7 at 16 uApp on a 10 uA average, 80 ps laser
edges, and 150 m of fibre as a Gaussian low-pass with 0.5 dB of loss at 1 GHz. The bench clocks are
four 800 MHz phases 45 degrees apart, 0 to vdd with 80 ps edges, through 50 Ohm a side. At ss the
ripple lane runs beside the quiet one, as at 2 Gb/s.

The codes come from the logic on the model at the corner, as at 2 Gb/s. The bench first repeats
the model bench's block runs (below) and writes the corner's parameter file, then runs the model's
`codes` mode, in which the quarter-rate logic trains from reset on the lane's own stimulus. The lane
takes the DAC code and the four trims the logic holds at the end, and the interpolator code is the
mean of the unwrapped phase over the last 256 words, wrapped once. The model then runs again with
those codes held and its noise and jitter off, because the lane is noiseless and holds its codes,
and its inner eye is compared with the lane's (row eye_agreement). The bench also prints the margin
that the model predicts at the handed codes.

With `--block-codes` (`make lane32-blockcodes`) the lane takes its codes from block runs alone
(`python/quelor/coderuns.py`), as the first lane did:

1. The DAC code is the one that balances the slicer input at the 10 uA average, with the front
   end loaded as in the lane (every sixteenth code, then every code of the bracket).
2. A 1 uA light step through the fibre gives the front end's one-UI pulse at the slicer input, and
   its centre is the middle of the span where it stays above half its peak.
3. One transient steps the data interpolator over seven codes of one quadrant (2, 6, ..., 26) and
   takes the rising crossings of ckd and ckdb, with the data clock's path and loads as in the lane.
4. A search of stepped inputs at code 18 finds the delay from each slicer's own clock crossing to
   its decision, for D0 on ckd and D2 on ckdb.
5. The interpolator code is the one whose decision instant (crossing plus delay) lies nearest the
   pulse's centre, modulo one UI. The trims stay at mid-code (32).

The whole lane then runs on those codes. Its operating point is solved with the bench phases at
mid-level, as the transient begins, from the front end's starting guesses and with every cml2cmos
output set to start low (doc/notes/lane32-operating-point.md). Its decision instants are the rising
crossings of each data slicer's own clock (ckd, ckq, ckdb, ckqb) plus the delay measured for that
clock's sense. Because the instants come from the lane's own clocks, they move with vddc through
cml2cmos and the clock buffer. The same holds at 2 Gb/s, where the instants are ckd's and ckdb's
crossings plus the model's delays after each clock.

| figure | meaning |
|---|---|
| errors, bits | mismatches of the data bits after alignment, and the bits compared, after 8 ns of settling |
| eye_mv | inner eye at the slicer input at the four data slicers' decision instants |
| energy_pj_per_bit | mean current of both board supplies times vdd, over 3.2 Gb/s, after settling |
| ripple_vdda_mvpp, ripple_vddc_mvpp | peak-to-peak of each on-chip supply against its own ground |
| clock_jitter_ps | peak-to-peak deviation of ckd's and of ckdb's rising crossings from the ideal 1.25 ns grid fitted to them, the worse of the two |
| spacing_ps | largest error of the eight slicer clocks' mean rising crossings from places 156.25 ps apart, less their common offset, as pi.spacing_ps takes it at one code |
| cpu_s_per_bit | CPU seconds of the lane transient over the bits it simulated |
| eye_model_mv, margin_mv | the model's inner eye with the codes held and noise and jitter off, and its predicted margin |
| eye_error_pct | difference of the model's eye from the lane's, in percent of the lane's |
| phase_error_ps, phase_error_max_ps | mean and largest difference of the lane's D0 and D2 instants from the model's |
| replay_bits, replay_errors, replay_edge_errors | rx_bits replayed through the Verilated quarter-rate deserialiser |
| ripple_errors, ripple_bits, ripple_eye_mv, ripple_clock_jitter_ps | the same in the ripple lane at ss |
| pulse_centre_ps, decision_after_clock_rise_ps, decision_after_clock_fall_ps, code_runs_cpu_s | from the code search, with `--block-codes` |

The supply bench (`benches/supply.py --rate 3.2`) runs the variant's lane with held clocks on
nominal codes, as at 2 Gb/s (doc/supply.md).

`tests/test_lane_standins.py` runs the bench at 3.2 Gb/s on the behavioural stand-ins of every cell
(`tests/standins/`), at tt with given codes and with the code search, and at ss with the ripple
lane. The measurements are tested in `tests/test_lanemeas.py` and `tests/test_coderuns.py`.

## Model block runs

The model bench (`benches/model.py --rate 3.2`, bench model of signoff/quelor32.toml) measures the
model's parameters at the corner with the lane's own front end, that is the last postamplifier
stage at `drive={pa_drive}`, 124 fF a side on the slicer inputs, and 150 m of fibre. Then it runs
the model at 20 uApp with 0.3 UIpp of sinusoidal jitter at 3.2 MHz and 100 ppm over 10^6 bits, and
the BER estimate at 16 uApp. `make params32` writes the committed sets in `model/params32/`.

The front end's runs are those of 2 Gb/s with two changes. The pulse is kept on a 2.5 ps grid,
because 5 ps does not divide the 312.5 ps UI. The front-end noise is the output noise at the slicer
input over the whole band (to 50 GHz), referred to the input by the gain at 1 MHz, because most of
the power of the input-referred figure to 3.2 GHz lies above the front end's corner, where the
decision never sees it.

The data interpolator's instants are measured at every one of its 128 codes, so the model does
not assume that code c + 64 runs half a period after code c. Four transients, one a quadrant and
each from its own operating point, step pi32 through its 32 codes with both data interpolators,
cml2cmos, the clock buffer, D0 and D2 and the rest of the data clock's load as lumped capacitors
(200 fF on ckd, 188 fF on ckdb), and take each code's rising and falling crossing at the clock
buffer's input. A search of stepped inputs at one code then finds where the decision of D0 (on
ckd) and of D2 (on ckdb) flips after those crossings, which adds the clock buffer and the slicer's
aperture. `instant_rise_ps` holds D0's instants and `instant_fall_ps` D2's, as times after a bit
boundary of the stimulus modulo the 1.25 ns period.

The sweep loads the data clock with D0's and D2's clock pins as 25 fF each, because their latches
force short time steps at every decision. An earlier run at tt with both slicers in the sweep
(`build/blockrun-tt1`) took 725 CPU seconds for the clock runs against 450, and its instants lie
within 1.4 ps of those below at every code (0.2 ps on average). Every code is simulated because
code c + 64 does not run exactly half a period after code c. In the tt run below it is between
0.9 ps early and 4.8 ps late on the rising sense, and between 6.3 ps early and 0.9 ps late on the
falling one.

The slicer runs give the trim step from codes 0 and 63, the offset at mid-code from a fine ramp,
and the kickback that the neighbour sees. The neighbour decides half a UI after the kicking
slicer, so the kick is read half a UI after the decision instant that follows each clock edge,
on a steady 5 mV. The larger of the evaluation's and the reset's kick is kept with its sign,
positive where it pushes the neighbour towards the kicking slicer's decision. Without mismatch
every slicer carries the same offset. The 2 Gb/s bench writes the offsets and the kick the same
way.

The other three interpolators' skews (`slicer_skew_ps`) come from `python/quelor/spacingruns.py`
at two codes with lane32's clock loads. Until that module has its `skews` function, the parameter
file holds zeros and says so. `clock_ps_per_mv` comes from `quelor.supplyruns.clock_ps_per_mv`
and is left out until that function exists. The bench prints `block_cpu_s`, the CPU seconds of
every block run of the corner.

### Block-run results

The tt figures come from the block runs of the lane bench, `signoff sim signoff/quelor32.toml lane
--corner tt --out build/blockrun-lane-tt3` on the tree of commit 9e7eddb, and the ss figures from
the model bench, `signoff sim signoff/quelor32.toml model --corner ss --out build/blockrun-model-ss`
on the tree of commit 6062970. The two trees differ only in the decision search's window, which
opens 40 ps earlier in the second. Every block is on its schematic and the TIA is extracted. The
model figures are the model's on each run's parameter file.

| figure | tt | ss |
|---|---|---|
| zt (Ohm) | 885.0 | 968.6 |
| last stage's pole (ps) | 71.7 | 81.1 |
| front-end noise, whole band, referred to the input (uA rms) | 0.431 | 0.422 |
| DAC code at balance | 62 | 62 |
| decision after its own clock's crossing, D0 and D2 (ps) | 38.1, 36.8 | 56.7, 58.7 |
| smallest and largest instant step, D0 (ps) | 5.31, 12.51 | 3.59, 16.54 |
| instant INL, D0 and D2 (ps) | 9.89, 7.46 | 7.49, 9.63 |
| D2 after D0 over the codes (ps) | 621.9 to 633.1 | 625.9 to 637.9 |
| trim step (mV a code) | 1.029 | 0.902 |
| slicer offset at mid-code (mV) | 0.089 | -0.133 |
| kickback at the neighbour's decision (mV) | 1.385 | -0.480 |
| largest slicer skew (ps) | 2.25 (E2) | 0.86 (E1) |
| clock path's delay per mV of vddc (ps/mV) | -0.677 | -1.085 |
| CPU seconds: front end, clock runs, all block runs | 156, 450, 986 | 122, 336, 744 |
| model errors in 10^6 bits, 20 uApp, 0.3 UIpp at 3.2 MHz, 100 ppm | 0 | 0 |
| model BER estimate at 16 uApp | 6.8e-25 | 6.8e-20 |
| model lock from reset (us) | 12.3 | 12.2 |
| codes from the logic at 16 uApp: DAC, interpolator, trims D0 to D3 | 62, 14, 36 38 36 38 | 62, 126, 36 35 36 36 |
| model's eye and margin at those codes, noise and jitter off (mV) | 264.8, 127.0 | 212.2, 105.4 |

The offset is resolved to about 0.2 mV, half the fine ramp's step, so both corners' offsets are
zero within the measurement. The trims land three to six codes above mid-code. A DAC code moves the
slicer input by about 11 mV at tt (0.42 mV at the TIA output times the gain of 8.65 and the last
stage's 3.2), and the trims take up what the DAC's rounding leaves. The kick at the neighbour's
decision changes sign between the two corners, and its size stays well below the 5 mV budget.

### Lane on the model's codes

The lane now solves its operating point with every trim at mid-code and steps the trims to the
logic's codes 1 ns into the run (`doc/notes/lane32-trim-operating-point.md`). In the clean-clone
CI run of a0d5389 it carried PRBS7 with no error in 268 bits on the logic's own codes at tt
(DAC 62, interpolator 13, trims 34 33 32 34), ss_cold (69, 122, trims 37 43 36 40) and ff (62, 118,
trims 30 31 31 31), and the replay compared 272 bits with no error at each. The eye agreement was
27.5 % at tt, 37.9 % at ss_cold and 2.5 % at ff, so the row eye_agreement is missed at the first
two. The runs below came first and show where the difference lies.

The clean-clone CI run of 5c67548 ran all four corners on the same codes, ss included (DAC 62,
interpolator 126, trims 39 39 37 38): no error in 268 bits at any corner, replay 0 and 0 in 272
bits, eye agreement 27.5, 41.7, 37.9 and 2.5 % (tt, ss, ss_cold, ff). At ss the AC runs, with the
trims held at mid-code, led the model to 316.2 MHz for the ripple lane, which carried 268 bits with
no error, with an eye of 98.0 mV against the model's 153.8, data clock jitter of 47.0 ps pp and
41.5 mVpp on vddc. README has the full table.

At tt the logic found DAC 62, interpolator 14 and trims 36, 38, 36 and 38 on the model. The lane's
operating point did not converge with those trims. Dynamic gmin, true gmin and source stepping
failed, and the transient operating point ran for over 20 CPU minutes before it was stopped
(`build/blockrun-lane-tt3`). The same deck with every trim at 32 converged by source stepping, so
the lane ran on the model's DAC and interpolator codes with the trims at mid-code,
`signoff sim signoff/quelor32.toml lane --corner tt --out build/blockrun-lane-tt6
-D lane_case="--codes=dac=62,pi=14,trim0=32,trim1=32,trim2=32,trim3=32"` on the tree of commit
97fcdae. With given codes the bench reads the eye at the clock crossings, so the eye at the
decision instants below was taken from that run's waveforms with the decision delays of the tt
block runs (38.1 ps on ckd, 36.8 ps on ckdb).

| figure | tt |
|---|---|
| errors, bits | 0, 268 |
| replay_errors, replay_edge_errors, replay_bits | 0, 0, 272 |
| lane's eye at the decision instants (mV) | 213.5 |
| model's eye at the same codes, 16 uApp, noise and jitter off (mV) | 264.8 |
| eye error, model against lane (%) | 24.0 |
| lane's D0 and D2 instants against the model's, mean and largest (ps) | -0.9, 3.6 |
| energy_pj_per_bit | 9.17 |
| clock_jitter_ps, spacing_ps | 3.57, 3.80 |
| cpu_s_per_bit, whole bench cpu_s | 4.74, 1624 |

The instants agree within 3.6 ps, but the model's eye is 24 % larger than the lane's, beyond the
20 % of the row eye_agreement. The cause is the last stage's pole. Its block run loads sp and sn
with about 8 fF a slicer, while the eight real slicers load them far more, so the measured pole is
a third too short (71.7 ps at tt against about 110). Measured on the lane's own slicers, the pole
brings the model within 10 % of the lane at every corner in hand runs, but the model then misses
its jitter-tolerance row at ss and ss_cold. The parameter sets keep the lumped pole until the
variant's last stage or CDR holds that row on the slicers' pole
(`doc/notes/lane32-eye-agreement.md`).

## Results on block-run codes

One run at tt, `signoff sim signoff/quelor32.toml lane --corner tt --out build/sim-lane32-tt` on the
working tree of 2026-12-21, with every cell on transistors, the TIA extracted and every other cell
on its schematic, and with the cap_cmim dummies on the three other clock buffers. The lane then held
2793 MOS devices, the TIA's extracted 478 among them. The other
corners and the ripple lane at ss were not run, and no figure here comes from the model.

The code search gave DAC code 62 and interpolator code 14, with the trims at 32. The front end's
pulse was centred 557.6 ps after its bit began, and each slicer decided 37.1 ps after the rising
crossing of its own clock (37.2 ps on ckdb). The block runs took 124 CPU seconds.

| figure | tt | bound |
|---|---|---|
| errors | 0 | 0 (rows prbs_lane_typical, prbs_lane) |
| bits | 268 | at least 254 |
| eye_mv | 213.5 | |
| energy_pj_per_bit | 9.19 | at most 12 (row lane_energy) |
| supply currents | 12.7 mA on vdda, 11.8 mA on vddc | |
| ripple_vdda_mvpp, ripple_vddc_mvpp | 0.81, 4.76 | |
| clock_jitter_ps | 3.49 | |
| cpu_s_per_bit | 4.09 | |
| cpu_s, whole bench | 1478 | |

The 268 bits of one transient prove no low error rate. The eye of the run is below, with the four
data slicers' decision instants marked (`tools/plot_lane32_eye.py`, which made
`doc/eye_lane32_tt.png` from this run's waveforms). The slicer input limits at about 200 mV. The
data crossings lie 163 to 202 ps after D0's decision, modulo one UI, so the decisions come about
26 ps (0.08 UI) before the middle of the eye, which is where the pulse's centre put them. The edge
slicers sample the same 26 ps before the crossings, so only 12 of 268 edge samples differ from the
data bit before them. A CDR would move the edge samples onto the crossings and the data samples
with them.

![eye at tt](eye_lane32_tt.png)

The clocks' own crossings, taken from the same run, place the other data clocks against ckd:

| clock | rising crossing after ckd (ps) | place (ps) |
|---|---|---|
| ckq | 314.9 | 312.5 |
| ckdb | 632.1 | 625.0 |
| ckqb | 944.2 | 937.5 |

ckdb and ckqb both come about 7 ps late. That is the duty-cycle error of the path through
cml2cmos and the clock buffer, and it is alike on both interpolators. ckq comes 2.4 ps late, which
is what the cap_cmim dummies of that run left against the data clock's own load. All
three lie well inside the 16 ps that the row sampling_spacing allows.

The same run on lane32 with the gate dummies, `signoff sim signoff/quelor32.toml lane --corner tt -D
lane_case=--block-codes --out build/clock-lane-tt` on a clean copy of commit 5183fbb, took the same
codes and again made no error in 268 bits (eye 212.6 mV, 9.17 pJ/bit). It took 2133 CPU seconds
against the earlier 1478, on a machine that carried a load of 9 to 12 on its 8 cores. Its eight clocks place as below, and the lane's spacing_ps is 3.80 ps,
against 5.96 ps from bench pi and 4.92 ps from the spacing bench at tt (doc/pi32.md).

| clock | mean rising crossing after ckd (ps) | place (ps) |
|---|---|---|
| cke | 155.7 | 156.25 |
| ckq | 312.7 | 312.5 |
| ckeq | 469.6 | 468.75 |
| ckdb | 632.0 | 625.0 |
| ckeb | 787.8 | 781.25 |
| ckqb | 943.7 | 937.5 |
| ckeqb | 1099.6 | 1093.75 |

The true clocks now lie within 0.9 ps of their places, and ckq is 0.2 ps late where the cap_cmim
dummies left it 2.4 ps late. The complements all come 6 to 7 ps late, which is the duty error of
cml2cmos and the clock buffer, alike on the four paths. The lane was not run at the other corners
here.

The supply bench on the same lane, `signoff sim signoff/quelor32.toml supply --corner tt --out
build/sim-lane32-supply-tt` on the same working tree, balanced the slicer input at 11.89 uA with
the nominal codes. The worst input-referred sensitivity was 0.060 uA/mV from vdda at 380 MHz
(row supply_rejection, at most 0.2 uA/mV), and 0.022 uA/mV from vddc at 1 GHz. Both on-chip
supplies peak at 331 MHz, at 2.95 Ohm (vdda) and 3.51 Ohm (vddc).
