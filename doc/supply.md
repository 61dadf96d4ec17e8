# Supply and package

The lane runs from two supplies, each with pads of its own. The analog supply feeds the bias
block, the TIA with its replica, and the postamplifier with its DAC. The clock supply feeds both
interpolators, cml2cmos, the clock buffers, the slicers, the demuxes and div2. The logic has its
own supply outside the lane. Every lane deck and every block run of the lane's blocks sees the
board through the package model, and the on-chip network of decaps and filters sits in the level
`supply` (`cells/supply.spice`), which the lane instantiates itself.

## Domains and pins

| on-chip net | pins | feeds |
|---|---|---|
| vdda, vssa | one pair | bias, postamplifier and DAC, and through `vdda_tia` the TIA and its replica |
| vddc, vssc | two pairs | interpolators, cml2cmos, clock buffers, slicers, demuxes, div2 |
| pdbias | one | the photodiode's cathode, from vdda through a 5 MHz low-pass |
| pd | one | the photodiode's anode, into the TIA input |

Every pin is a bond wire of 1 nH and 0.1 Ohm (`benches/package.spice`). The board's supplies
(`vboarda`, `vboardc`) are ideal sources at the corner's vdd, and the board ground is node 0. The
clock supply has two pin pairs in parallel, because it carries the edge currents. The two grounds
meet in the substrate, which the package model represents as 10 Ohm between vssa and vssc. A
block run writes the board sources, the package and the supply network in its head
(`Runner.head`), while a deck of the whole lane writes only the board sources and the package,
because the lane holds its own supply network.

The photodiode sits between `pdbias` and its anode, which reaches the pad through the bond wire.
The pad is a plain 150 fF capacitor, because the kit's bondpad model is an empty placeholder, and
it carries the kit's diodevdd_2kv and diodevss_2kv to vdda and vssa.

## Decoupling

Each decap is the leaf cell `decap` (`cells/decap.spice`), gate-oxide capacitance of NMOS fingers
10 um wide and 3 um long behind strips of rppd in parallel. A lossless decap on a bond wire
resonates with a Q above 5 and amplifies the board's ripple there, so most of the decoupling is
damped near sqrt(L/C) of its domain's pins.

| instance | between | value | purpose |
|---|---|---|---|
| xdeca | vdda, vssa | 100 pF at 4.6 Ohm | analog decoupling, damped for the one pin pair's 2 nH loop |
| xdecc_fast | vddc, vssc | 45 pF at 0.6 Ohm, 1 um fingers | charge for the clock edges, faster than a damped decap |
| xdecc | vddc, vssc | 114 pF at 3.5 Ohm | clock decoupling, damped beside the fast part |
| xrtia, xdectia | vdda to vdda_tia, vssa | 5.75 Ohm and 1.2 nF | the TIA's RC filter, 23 MHz |
| xrpd, xdecpd | vdda to pdbias, vssa | 700 Ohm and 45 pF | the photodiode bias, near 5 MHz |

A clock edge takes about 150 fC in some 40 ps, and a damped decap cannot deliver that in time, so
part of the clock decoupling is left nearly undamped (`doc/notes/vddc-decap-edges.md`). That
costs damping, and the clock domain's impedance peak is therefore higher than the analog one's.

The kit's MOS model is quasi-static at its default rfmode=0, so no run sees a decap's channel
resistance, which grows with the square of the finger length. It matters only for the fast part,
whose fingers are therefore 1 um long at the same gate area. With the kit's rfmode=1 the fast
decap alone is 0.68 to 0.82 Ohm over the four corners, where the runs see 0.53 to 0.63 Ohm, and
it was 4.2 to 4.6 Ohm with 3 um fingers in ten-finger instances
(`doc/notes/vddc-decap-channel-resistance.md`).

## TIA filter and photodiode bias

The TIA is single-ended, and its reference comes from the replica through a 10 MHz low-pass.
Above that corner a ripple on the TIA's supply reaches `tia_out` but not `tia_ref`, so the
postamplifier sees it as a signal. Two measures deal with that. The replica's low-pass capacitor
is split between its supply and vss in the ratio of the main TIA's own supply transfer, so `tia_ref`
follows the ripple up to about 100 MHz (`doc/notes/tia-replica-lowpass-supply.md`). Above that the
TIA passes more of the ripple as its loop gain falls, and the RC filter ahead of `vdda_tia` takes
over. Its resistor drops 29 mV at ss_cold against the 40 mV that the TIA's headroom allows.

The photodiode's 0.5 pF would inject 31 uA into the input for 10 mV of ripple at 1 GHz on its
cathode, so the cathode is fed through its own low-pass. The capacitor is a hundred times the
photodiode's, because the two divide the signal above the corner. The resistor leaves 0.51 V
across the photodiode at 40 uA at ss_cold, against at least 0.3 V needed.

## Supply bench

The supply bench (`benches/supply.py`, runs in `python/quelor/supplyruns.py`) is a command bench
with the lane's cells. It runs the whole lane, so every path from the supplies to the slicer input
is present, with the clocks held static (I and Q at their positive level through 50 Ohm) and the
lane's nominal codes (DAC 66, data code 10, edge code 26, both trims 32). A DC sweep first finds
the photocurrent at which the slicer input sits at zero, 8.6 to 12.1 uA over the corners, and the
AC runs are made there, so that no stage is limiting. One deck then holds five AC runs from 1 MHz
to 1 GHz at 50 points a decade, each driving one source with ac 1 and keeping the real and
imaginary parts of what it measures:

| run | source | measured |
|---|---|---|
| vdda | vboarda | v(sp) - v(sn), and v(vddc) - v(vssc) |
| vddc | vboardc | v(sp) - v(sn), and v(vddc) - v(vssc) |
| photo | the photocurrent | v(sp) - v(sn) |
| zvdda | a test current from vssa into vdda | v(vdda) - v(vssa) |
| zvddc | a test current from vssc into vddc | v(vddc) - v(vssc) |

The supply's transfer at each frequency is divided by the photocurrent's transfer at the same
frequency and operating point, which gives the input-referred sensitivity in uA/mV. For example,
6 V/V from the supply against 30 kOhm from the photocurrent is 0.2 uA/mV. The bench fails if a
sweep misses 1 MHz or 1 GHz or has fewer than 20 points a decade.

| figure | meaning |
|---|---|
| psr_ua_per_mv, psr_freq_mhz | the worst sensitivity of both supplies from 1 MHz to 1 GHz, and where (the project row supply_rejection, at most 0.2) |
| psr_vdda_ua_per_mv, psr_vdda_freq_mhz | the worst of vdda alone, and where |
| psr_vddc_ua_per_mv, psr_vddc_freq_mhz | the worst of vddc alone, and where |
| psr_vdda_low_ua_per_mv, psr_vdda_high_ua_per_mv | vdda at 1 MHz and at 1 GHz, and the same for vddc |
| zpeak_vdda_ohm, zpeak_vdda_mhz | the peak of vdda's on-chip impedance, and where |
| zpeak_vddc_ohm, zpeak_vddc_mhz | the same for vddc |
| vddc_gain, vddc_gain_mhz | the peak of vddc's gain from its own board supply, v(vddc) - v(vssc) per volt on vboardc, and where |
| vddc_gain_both, vddc_gain_both_mhz | the same with one ripple on both board supplies |
| balance_ua | the photocurrent of the operating point |
| cpu_s | CPU seconds of the bench and its simulations |

Note that the slicers are held in one clock phase, so a path that only exists while the clock
moves (the clock path's delay on vddc, for example) is not in these figures. A block run of its
own measures that path (below), and the lane bench sees it in its transient runs. The lane takes
the data clock's crossings at the slicers and prints their peak-to-peak deviation from the ideal
grid, `clock_jitter_ps` in the quiet lane and `ripple_clock_jitter_ps` in the ripple lane at ss,
and it places the eye's instants on those crossings.

The whole lane's operating point is slow to find, and ngspice solves it again for every analysis.
The bench therefore solves it once, without the pad's ESD diodes, which stall every stepping
method at ss_cold, and every analysis on the full deck starts from those node voltages
(`doc/notes/supply-bench-operating-point.md`, `doc/notes/esd-operating-point-ss-cold.md`).

The planted fault `tests/faults/tia_supply_unfiltered.patch` connects the TIA and its replica to
vdda ahead of their filter, and the supply bench must fail supply_rejection with it.

## Clock path on vddc

From cml2cmos on, the clock path is CMOS on vddc, so its delay moves with vddc. The model carries
this as one figure a corner, `clock_ps_per_mv`, and moves every sampling instant by that figure
times vddc's deviation from its mean. The figure comes from a block run,
`supplyruns.clock_ps_per_mv(runner)`, which the model bench runs at each corner.

The run holds the rate's data-clock path at its nominal code: the interpolator, cml2cmos, the
clock buffer, the two data slicers on a held 20 mV input, and the rest of the lane's clock load as
capacitors. It sits on the package and the supply network, and at 3.2 Gb/s also on lane32's extra
clock decap. The bench clocks run throughout while the clock board supply steps from vdd to vdd +
10 mV and then to vdd - 10 mV, each over 1 ns. We average each sampling edge (ckd and ckdb
rising) over a 5 ns window before the first step and over one starting 3 ns after each ramp,
folded onto the clock period. Each edge's shift against the quiet window is then fitted against
the mean of v(vddc) - v(vssc) in the three windows, and the figure is the mean of both edges. It
is positive when a higher vddc makes the instant later. For example, an edge that comes 10 ps
earlier with 10 mV more on vddc and 10 ps later with 10 mV less gives -1 ps/mV. Our clock paths
all give negative figures, because a higher supply speeds up their CMOS.

Note that the step response has a slow tail. The cml2cmos inputs are AC-coupled and biased from a
replica through 13 ns, so after a step the crossings drift back by about 0.02 ps a nanosecond at
2 Gb/s and up to 0.1 at 3.2 Gb/s. We take the windows soon after the package stops ringing,
because a ripple of a few hundred MHz moves faster than the coupling can follow.

## Ripple lane

The lane bench (`doc/lane.md`) prints the on-chip ripple of both domains, each against its own
ground, over the window in which it compares bits (`ripple_vdda_mvpp`, `ripple_vddc_mvpp`). At ss
it runs the lane a second time with 10 mV of sinusoidal amplitude (20 mVpp) on both board
supplies, with the same bits and codes, at the frequency where the model finds the eye closed
most.

To choose that frequency the bench first runs the AC runs above at 20 points a decade with the
lane's own codes. It prints each supply's input-referred peak (`ripple_psr_vdda_ua_per_mv`,
`ripple_psr_vdda_freq_mhz` and the same for vddc) and the peak of vddc's gain from each board
supply and from both at once (`ripple_gain_vdda`, `ripple_gain_vddc`, `ripple_gain_both`, each
with `_mhz`). The candidates are the front end's most sensitive frequency, the peak of vddc's
gain from both boards, their geometric mean, and one point a factor of 1.25 below the lower and
above the higher, each moved to the sweep's nearest point. At each candidate the bench prints
each board supply's gain to vddc and its input-referred transfer, both with phase
(`candidate1_mhz`, `candidate1_gain_vddc`, `candidate1_gain_vddc_deg`,
`candidate1_psr_vdda_ua_per_mv`, `candidate1_psr_vdda_deg` and so on), and runs one model `eye`
at the lane's photocurrent swing with the quiet lane's codes held, noise and jitter off, and these
options:

| option | value |
|---|---|
| --ripple-mvpp | 20 |
| --ripple-mhz | the candidate |
| --vddc-gain, --vddc-phase-deg | vddc's gain from both board supplies at once |
| --input-ua-per-mv, --input-phase-deg | the sum of both supplies' input-referred transfers |

Phases are taken against the board's sinusoid, as the AC runs give them, and the input-referred
current is in the photocurrent's sense. The candidate with the smallest eye
(`candidate1_eye_model_mv` and so on) becomes `ripple_freq_mhz`. Note that the model takes vddc
at the sampling instant itself, while the clock path answers over its own delay of 420 to 560 ps,
so near 350 MHz the timing term's phase can be off by a few tens of degrees.

The bench prints `ripple_freq_mhz`, `ripple_errors`, `ripple_bits`, the inner eye of the ripple
lane at the same decision instants as the quiet lane (`ripple_eye_mv`), the model's eye at the
chosen frequency (`ripple_eye_model_mv`), their difference as a percentage of the lane's
(`ripple_eye_error_pct`), and the lane's on-chip ripple (`ripple_lane_vdda_mvpp`,
`ripple_lane_vddc_mvpp`). The locked rows prbs_lane_ripple and prbs_lane_ripple_bits ask for no
error in at least 254 bits, and the project row ripple_eye_agreement for at most 20 % between the
model's eye and the lane's. A run on `--codes` has no parameter file of its own,
so it takes the front end's most sensitive frequency and prints no model eye unless `--params`
names one.

`tools/plot_supply.py RUN_FOLDER OUTPUT.png LABEL` plots both on-chip supplies and the data clock
from a lane run's waves (`lane.txt`, or `lane_ripple.txt` as a fourth argument), as in
`doc/supply_ss.png`.

## Results

The supply bench at the four corners, one `signoff sim signoff/quelor.toml supply --corner C` each,
with the TIA extracted and every other block on its schematic:

| figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| psr_ua_per_mv (at most 0.2) | 0.060 | 0.115 | 0.065 | 0.049 |
| psr_freq_mhz | 398 | 363 | 417 | 380 |
| vdda at 1 MHz, at 1 GHz (uA/mV) | 0.0070, 0.057 | 0.0096, 0.098 | 0.0053, 0.063 | 0.0072, 0.048 |
| psr_vddc_ua_per_mv, at 1 GHz | 0.024 | 0.032 | 0.026 | 0.020 |
| zpeak_vdda_ohm, zpeak_vdda_mhz | 2.95 at 331 | 3.07 at 363 | 3.05 at 363 | 2.81 at 316 |
| zpeak_vddc_ohm, zpeak_vddc_mhz | 4.25 at 479 | 4.43 at 501 | 4.38 at 501 | 4.08 at 457 |
| balance_ua | 11.90 | 11.66 | 8.61 | 12.05 |
| cpu_s | 98 | 97 | 125 | 99 |

vdda sets the figure at every corner, near its resonance with the one pin pair. ss is about twice
the other corners there. vddc's sensitivity still rises at 1 GHz, the top of the band, and stays
below a third of vdda's. With the planted fault the same bench gave 0.297 uA/mV at 347 MHz (tt),
0.287 at 1 GHz (ss), 0.282 at 380 MHz (ss_cold) and 0.275 at 316 MHz (ff), each against 0.2.

The lane bench at ss, one `signoff sim signoff/quelor.toml lane --corner ss`, with the codes that
the logic found on the model (DAC 62, interpolator codes 3 and 19, trims 37 and 38):

| figure | quiet board | 20 mVpp on both board supplies |
|---|---|---|
| errors, bits | 0, 262 | 0, 262 |
| inner eye at the slicer input (mV) | 193.9 | 139.8 |
| on-chip ripple, vdda and vddc (mVpp) | 1.03, 6.79 | 16.55, 38.41 |
| energy_pj_per_bit | 9.62 | |
| cpu_s_per_bit | 5.79 | |

The ripple ran at 354.8 MHz, where the bench's own AC runs found 0.115 uA/mV from vdda (vddc 0.032
at 1 GHz). The bench printed every figure above except the ripple lane's eye, which was computed
after the run from its saved waves with the bench's own eye code (`eye_at`, which the bench now
prints as `ripple_eye_mv`). In the same run the quiet lane's eye was 5.8 % below the model's, and
the replay compared 264 bits without an error. The self-made ripple on vddc, 6.8 mVpp, is within
the 10 mVpp that the model assumes. With the board ripple vddc carried 38 mVpp, nearly twice the
board's, which fits the rise of the clock domain's transfer below its resonance near 500 MHz. The
eye still kept 140 mV. The lane costs
5.8 CPU seconds a bit against a budget of 2. `doc/supply_ss.png` shows the quiet run's supplies and
data clock over 20 ns.

In the clean-clone CI run of commit 36d5685 the lane bench ran at every corner on the package
(the ripple lane at ss running beside the quiet one, on the bench clocks written as functions of
time). Its ss figures there equal those above, except the CPU seconds.

| figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| errors, bits | 0, 262 | 0, 262 | 0, 262 | 0, 262 |
| ripple lane errors, bits, eye (mV) | | 0, 262, 139.8 | | |
| on-chip ripple, vdda and vddc (mVpp) | 1.27, 9.86 | 1.03, 6.79 | 1.03, 7.43 | 1.65, 10.76 |
| energy_pj_per_bit | 11.15 | 9.62 | 9.15 | 12.83 |
| vdda and vddc current (mA), from the saved waves | 12.05, 6.53 | 11.00, 5.88 | 10.35, 5.70 | 13.18, 7.18 |
| cpu_s_per_bit | 4.08 | 3.93 | 4.05 | 4.20 |

The self-made ripple on vddc reaches 10.8 mVpp at ff, just over the 10 mVpp of the budget, because
the edges are fastest there. The supply bench's figures in the same run equal the table above.

### On the lane's own flops

With the demuxes and div2 on our own flop (`doc/notes/retime-flop.md`) the clock domain switches
less charge, and the self-made ripple on vddc falls to 4.7 to 6.5 mVpp. The figures below come
from one `signoff sim signoff/quelor.toml lane --corner C` a corner on the working tree of
2026-12-21 (commits 85457a8 to da8ed7e), TIA extracted, every other block on its schematic.

| figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| errors, bits | 0, 262 | 0, 262 | 0, 262 | 0, 262 |
| ripple lane errors, bits, eye (mV) | | 0, 262, 139.9 | | |
| on-chip ripple, vdda and vddc (mVpp) | 1.05, 6.51 | 0.80, 4.67 | 0.82, 4.86 | 1.39, 6.31 |
| on-chip ripple with board ripple, vdda and vddc (mVpp) | | 16.35, 36.87 | | |
| data clock jitter, quiet board (ps pp) | 2.06 | 2.56 | 3.70 | 1.77 |
| data clock jitter with board ripple (ps pp) | | 35.6 | | |
| energy_pj_per_bit | 10.89 | 9.40 | 8.93 | 12.54 |

The clock jitter is the peak-to-peak deviation of ckd's and ckdb's crossings from their ideal
grids (`doc/lane.md`). With 36.9 mVpp on vddc the data clock moved 35.6 ps pp, about 1 ps per mV,
three times the 0.3 ps/mV that the design review assumed for cml2cmos and the clock buffer. On a
quiet board the 4.7 to 6.5 mVpp of self-made ripple move it by 1.8 to 3.7 ps. The ripple lane
still compared 262 bits without an error and kept 140 mV of eye at the instants that the moving
clock set.

### vddc's gain from the board

The supply bench at each corner, one `signoff sim signoff/quelor.toml supply --corner C` (or
`signoff/quelor32.toml`) each on the working tree of 2026-12-21 with the supply bench of commit
87803bb, TIA extracted.
The gain is v(vddc) - v(vssc) per volt of ripple on vboardc, and with the same ripple on both board
supplies (both).

| rate | figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|
| 2 Gb/s | vddc_gain at MHz | 1.616 at 380 | 1.615 at 398 | 1.614 at 398 | 1.616 at 363 |
| 2 Gb/s | vddc_gain_both at MHz | 1.663 at 380 | 1.660 at 398 | 1.652 at 398 | 1.662 at 363 |
| 2 Gb/s | psr_ua_per_mv at MHz | 0.060 at 398 | 0.115 at 363 | 0.065 at 417 | 0.049 at 380 |
| 3.2 Gb/s | vddc_gain at MHz | 1.816 at 288 | 1.837 at 302 | 1.851 at 302 | |
| 3.2 Gb/s | vddc_gain_both at MHz | 1.883 at 288 | 1.903 at 302 | 1.904 at 302 | |
| 3.2 Gb/s | psr_ua_per_mv at MHz | 0.060 at 380 | 0.115 at 347 | 0.065 at 724 | |

The gain hardly moves with the corner. At 2 Gb/s it peaks at 1.6 between 363 and 398 MHz, at or
just above the front end's most sensitive frequency. lane32's extra 103 pF moves the peak to about
300 MHz and raises it to 1.84, 45 MHz below the front end's own peak at ss. Both are above the 1.4
budgeted in the design review (R25). The 3.2 Gb/s run at ff was not made.

### Clock path's delay per mV

`supplyruns.clock_ps_per_mv` at each corner and rate, one run each on the schematics of the
working tree of 2026-12-21, with each corner's models, temperature and vdd as
`signoff/quelor.limits.toml` gives them. Each run takes 45 to 55 CPU seconds at 2 Gb/s and 80 to
95 at 3.2 Gb/s.

| rate | edge | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|
| 2 Gb/s | ckd (ps/mV) | -0.683 | -1.089 | -1.563 | -0.456 |
| 2 Gb/s | ckdb (ps/mV) | -0.531 | -0.882 | -1.216 | -0.354 |
| 2 Gb/s | clock_ps_per_mv | -0.607 | -0.986 | -1.389 | -0.405 |
| 3.2 Gb/s | ckd (ps/mV) | -0.810 | -1.227 | -1.699 | -0.571 |
| 3.2 Gb/s | ckdb (ps/mV) | -0.544 | -0.944 | -1.317 | -0.345 |
| 3.2 Gb/s | clock_ps_per_mv | -0.677 | -1.085 | -1.508 | -0.458 |

The ss figures agree with the lanes. With board ripple the 2 Gb/s lane moved its data clock 35.6 ps
pp for 36.9 mVpp on vddc (0.96 ps/mV) and the 3.2 Gb/s lane 41.9 for 36.7 (1.14). ckd moves more
than ckdb at every corner, and the clock buffer's true path has four inverters where the complement
has a pass gate and three. At ss_cold the clock path moves five to six times the 0.26 ps/mV budgeted
in the design review (L20).

### Ripple lane at the model's worst frequency

One `signoff sim signoff/quelor.toml lane --corner ss` on the working tree of 2026-12-21 after
commit 0ed66a4, TIA extracted, every other block on its schematic. The model bench's block runs gave
clock_ps_per_mv = -0.986, and the logic on the model found DAC 62, interpolator code 2 and trims 37
and 38. The AC runs at those codes put vddc's gain from both boards at 1.656 at 398 MHz and the
front end's most sensitive frequency at 354.8 MHz (0.115 uA/mV from vdda). The model's eye at the
four candidates, with the figures it was given:

| candidate (MHz) | vddc gain from vboardc | phase (deg) | vdda input-referred (uA/mV) | phase (deg) | model eye (mV) |
|---|---|---|---|---|---|
| 281.8 | 1.425 | -18.5 | 0.111 | 46.0 | 146.88 |
| 354.8 | 1.582 | -33.7 | 0.115 | 39.1 | 147.49 |
| 398.1 | 1.611 | -44.7 | 0.114 | 36.9 | 146.06 |
| 501.2 | 1.426 | -70.4 | 0.111 | 35.2 | 150.13 |

The geometric mean of the two named frequencies fell on 354.8 MHz, so four candidates were run,
and the eye was smallest at vddc's peak. The ripple lane then ran there:

| figure | quiet board | 20 mVpp at 398.1 MHz |
|---|---|---|
| errors, bits | 0, 262 | 0, 262 |
| inner eye, lane (mV) | 192.68 | 139.16 |
| inner eye, model (mV) | 204.52 | 146.06 |
| eye difference (%) | 6.15 | 4.96 (ripple_eye_agreement, at most 20) |
| on-chip ripple, vdda and vddc (mVpp) | 0.80, 4.67 | 15.05, 36.97 |
| data clock jitter (ps pp) | 2.56 | 35.73 |

The bench took 2826 CPU seconds in all. The model's eyes differ by at most 4 mV between the
candidates, because the input-referred term moves the eye more than the clock's movement does and
that term is nearly flat from 280 to 500 MHz. The data clock's 35.7 ps pp is five times the 7 ps pp
budgeted for 20 mVpp of board ripple (L20). The ripple lane at 3.2 Gb/s was not run.
