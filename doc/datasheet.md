# Quelor analog lane, datasheet

Quelor's analog lane turns the photocurrent of a 2 Gb/s NRZ signal into rx_bits, eight bits at
500 MHz, and the recovered clock clk500. It runs from two 1.2 V supplies (1.14 to 1.26 V, -40 to
85 C), an analog one and a clock one with pads of their own, and one 50 uA bias reference, and it
takes 1 GHz I and Q clocks from the bench. The logic
(`doc/logic.md`) trains it: it calibrates the DAC and both data-slicer trims on live data once
after reset, and runs a second-order bang-bang CDR on the interpolator codes. The calibration's
codes hold only near the temperature and supply at which it ran (the DAC code that the logic finds
on the model is 69 at ss_cold and 62 at ss, in the README's CI run of commit 097c21c), so after
the die temperature has moved, a restart (control bit 15) must run it again before the data is
used. The TIA and its replica are drawn, and every
figure that involves them is from their extracted layout (capacitance only). The other blocks are
schematics with estimated wire loads. Model figures say so.

## Ports of the lane (`cells/lane.spice`)

| port | direction | meaning |
|---|---|---|
| pd | in | photodiode anode at the pad, photocurrent flows into the pin |
| pdbias | out | photodiode cathode bias, vdda through a 5 MHz low-pass |
| ip, in, qp, qn | in | I and Q clocks, 1 GHz, 0 to vdd |
| iref | in | 50 uA bias reference, sourced into the pin |
| pd0 to pd15, pdsi, pdsq | in | data interpolator code (`python/quelor/picode.py`) |
| pe0 to pe15, pesi, pesq | in | edge interpolator code |
| dac0 to dac7 | in | postamplifier offset DAC, dac0 the LSB |
| td0_0 to td0_5, td1_0 to td1_5 | in | trims of data slicers D0 and D1 |
| rx0 to rx7 | out | rx_bits, ordered by slicer and age (`doc/logic_plan.md`) |
| clk500 | out | recovered clock, data clock divided by two |
| vdda, vssa | supply | analog, 1.2 V, one pin pair: bias, TIA and replica (through their RC filter), postamplifier and DAC |
| vddc, vssc | supply | clock, 1.2 V, two pin pairs: interpolators, cml2cmos, clock buffers, slicers, demuxes, div2 |

The supply network, the package model and the supply bench are described in `doc/supply.md`.

## Performance

The rows of the specification, with their figures at each corner, are in the README, from the
clean-clone CI run of commit 097c21c on the two supplies and the package. On the codes that the
logic found on the model, the lane carries PRBS7 at 10 uApp on a 10 uA average with no error in
262 compared bits at each of the four corners, and at ss also with 20 mVpp of ripple at 355 MHz on
both board supplies (lane bench of that run, on the extracted TIA), which is a functional result
and no error rate. The model carries 10^6 bits at 12 uApp with 0.3 UIpp of sinusoidal jitter at
2 MHz and 100 ppm with no error at every corner, and locks from reset in 14.51 to 15.89 us (model
bench of that run).

## 3.2 Gb/s variant

The quarter-rate lane (`cells/lane32.spice`, `doc/lane32.md`) carries PRBS7 at 3.2 Gb/s through
150 m of fibre at 16 uApp on a 10 uA average with no error in 268 compared bits at each of the four
corners, and at ss also with 20 mVpp of board ripple, on codes from block runs because its logic
and model are not built yet (lane bench in the clean-clone CI run of commit 097c21c, extracted TIA).
It draws 9.19 pJ a bit at tt against 12, and its input noise to 3.2 GHz is 0.86 to 1.46 uA rms
against 1.6. Its other rows are in the README.

## Supply current at tt

The lane draws 10.89 pJ a bit at 2 Gb/s, 21.8 mW or 18.2 mA, against the specification's 24 pJ a
bit (lane bench at tt in the clean-clone CI run of commit 097c21c, on the package with the
extracted TIA, both board supplies counted). In the CI run of commit 36d5685, with the kit's flops
in the demuxes, it drew 11.15 pJ a bit, of which vdda carried 12.05 mA (the 50 uA reference
included) and vddc 6.53 mA, averaged over the compared bits of that run's saved waves. The split below comes
from each block's own bench at tt, run by hand on the schematic before the package and the edge
clock's dummy loads went in, and the slicers' share is what remained then. The TIA's row is from
its bench on the extracted layout behind its supply filter (`make tia-compare` on the cells of
commit b3f39dc, `doc/tia.md`).

| block | domain | current (mA) | budget (mA) | from |
|---|---|---|---|---|
| TIA, replica, low-pass and TIA bias | vdda (vdda_tia) | 5.66 | 6.3 | tia bench on the extracted TIA, the 50 uA into `ib` included |
| postamplifier and DAC | vdda | 5.87 | 6.5 | postamp bench, hand run |
| two interpolators | vddc | 2.75 | 3.0 | pi bench |
| cml2cmos and clock buffers | vddc | 1.91 | 3.0 | pi bench, with capacitors for the clock loads |
| demuxes and div2 | vddc | 0.36 | 2.0 with the slicers | timing bench, on our own flop (0.95 with the kit's flops) |
| four slicers | vddc | about 0.8 | | the lane total less the rest |
| bias mirrors | vdda | 0.51 | 0.5 | postamp bench, hand run |

## Changes from the published 1.8 V design

The TIA keeps the amplifier of "2.5 Gb/s CMOS preamplifier for low-cost fiber-optic receivers"
(Section 2). A cascoded common-source stage drives a source-coupled common-drain and common-gate
stage, and the output returns to the input through a feedback resistor in series with a level
shifter, with a capacitor across the resistor as a phantom zero. Everything around that core was
worked out again for a 1.2 V supply and for a TIA that drives a postamplifier on the same die
instead of a 50 Ohm test port. `doc/tia.md` has the full reasoning, and the main points are these.

- The supply drops from 1.8 V to 1.2 V. The input sits one VGS of MIN up (about 0.51 V at tt),
  and the output must stay between 0.65 and 0.85 V for the postamplifier's pair and tail. That
  leaves 0.15 to 0.23 V for the level shifter, where a diode-connected shifter like the paper's
  drops 0.4 to 0.5 V. We therefore tap the feedback resistor and pass a mirrored 0.55 mA through
  its upper 360 Ohm (RSHIFT), which gives a 0.2 V shift that does not move with the threshold
  (`doc/notes/tia-level-shift.md`). The diode-connected MSHIFT stays across RSHIFT and only bounds
  the shift.
- The paper simulated three open-loop poles (900 MHz, 1.5 GHz and 2.9 GHz) and placed two phantom
  zeros, a MIM capacitor across the feedback resistor and an SMD inductor in series with the
  photodiode, with a second inductor as shunt peaking at its output driver (Section 2.3). The
  specification allows no series inductor, and without a driver there is nothing to peak, so CF
  compensates alone. It spans the whole feedback resistor from `in` to `out`. Across the lower
  580 Ohm only, with RSHIFT in series, it gave at most about 28 degrees of lead and the response
  dipped and peaked (`doc/notes/tia-phantom-zero-placement.md`).
- The 50 Ohm output driver is gone, because the postamplifier sits on the die. The TIA is
  loaded by the first postamplifier stage instead.
- The quarter-scale replica is new. Through a 10 MHz low-pass it gives the postamplifier a dark
  level that tracks the main output over process, supply and temperature, and a 220 fF CIN_R
  stands in for the photodiode that it does not have.
- The paper's bias voltages come from one resistive divider (Section 3). Ours are mirrored from
  the 50 uA reference like every bias on the chip, and the cascode gate comes from a stack that
  tracks VGS.
- The input device is wider and runs at less current (MIN at 240/0.13 um and 1.7 mA, against
  80/0.18 um and 2.5 mA in Section 2.2). It is sized for low noise, and its 0.26 pF is a quarter
  of the input capacitance.

The published figures below are typed from the paper's text, with the section each comes from
and whether the paper measured or simulated it. Quelor's figures are from the release run of
commit 9a17a4c, on one ideal supply before the package went in (tia and noise benches on the
extracted TIA at tt, with the range over the four corners in parentheses). On the package and the
TIA's supply filter the README gives 58.93 dBOhm, 1.73 GHz and 0.541 uA rms at tt. The supply
current is from the tia bench on the extracted TIA behind its supply filter (`make tia-compare` on
the cells of commit b3f39dc, `doc/tia.md`), the cell area from the drawn cell, and the
sensitivity from the curve of commit 8b6281f on the release run's parameter sets.

| item | published design | in the paper | Quelor |
|---|---|---|---|
| process | 0.18 um CMOS | Section 3 | SG13G2 CMOS, sg13_lv devices |
| supply | 1.8 V | Section 3 | 1.2 V (1.14 to 1.26 V, -40 to 85 C) |
| feedback resistor | high-resistivity resistor of the order of 1 kOhm | Sections 2 and 2.1 | 940 Ohm of rppd (RSHIFT 360 Ohm and RF 580 Ohm) |
| level shift | diode-connected ML (45/0.18 um) biased by ML2 (70/0.18 um) and R3 (420 Ohm) | Section 2 | 0.55 mA through RSHIFT for 0.2 V, with MSHIFT (8/0.13 um) as a bound |
| phantom zero | 0.2 pF MIM across R_F, and 43 nH in series with the photodiode | Section 2.3 | CF, 118 fF of cap_cmim from `in` to `out`, and no inductor |
| output | 50 Ohm driver MD (80/0.18 um) with 8.2 nH of shunt peaking | Sections 2 and 2.3 | first postamplifier stage, on the die |
| reference | none | | quarter-scale replica with a 10 MHz low-pass to `ref` |
| photodiode | 0.5 pF on the PCB with a 2 kOhm resistor as V-I converter, 72 fF of ESD diodes | Section 3 | 0.5 pF, 1 nH bond wire, 150 fF pad, the kit's ESD diodes |
| transimpedance | 58 dBOhm, measured on a second test circuit and matching simulation | Section 3 | 58.97 dBOhm (58.09 to 59.77) |
| bandwidth | 1.5 GHz, measured through the driver, bondpad and PCB and matching simulation. About 2.2 GHz without the driver, inferred from that match | Section 3 | 1.79 GHz (1.48 to 2.10), peaking 0.00 dB (up to 0.64 dB at ff) |
| noise | 267 and 261 uV rms at the output for a 0 and a 1, measured at 2.5 Gb/s with 30 uA of input current | Section 3 | 0.528 uA rms input-referred for TIA and postamplifier, integrated to 2 GHz (0.458 to 0.611) |
| power | 23.7 mW (24 mW in Table 1), from the experimental results | Sections 3 and 4 | 5.66 mA or 6.8 mW at 1.2 V for TIA, replica, low-pass and TIA bias, the 50 uA into `ib` included (4.65 to 6.31 mA) |
| data rate and sensitivity | 2.5 Gb/s, BER of 1e-12 at an input current amplitude of 8.5 uA or more, measured. Also 1.25 Gb/s (5.5 uA) and 3 Gb/s (9.5 uA) | Section 3 | 2 Gb/s, model BER estimate of 1e-12 at 10.41 uApp at ss, the worst corner, and 7.0e-25 there at 16 uApp, under the assumptions below |
| active area | 0.017 mm2 (130 by 136 um) | Section 3 | 9147 um2 for TIA and replica |

Note that the paper's bandwidth includes its driver and board, so our TIA, which drives a
postamplifier stage, is better compared with the 2.2 GHz estimate, and that estimate is not a
measurement. The noise figures are different quantities. The paper gives output voltage at its
test port, and we give input-referred current through the postamplifier, so the two do not
compare directly. Our power is that of the TIA cell alone, and the whole lane draws 22.3 mW at tt
(above).

## Model and its assumptions

The C++ model (`doc/model.md`) runs the logic's loops over millions of bits on parameters from
block runs at each corner. Its error counts and BER estimates hold only under the assumptions in
the table. The measured values are those of `model/params/{tt,ss,ss_cold,ff}.txt`, written by
the model bench's block runs at each corner on the extracted TIA and the other blocks'
schematics. The values in the table were read from the sets of the release run of commit
9a17a4c, on one ideal supply. The committed sets were made again on the two supplies and the
package, and their figures moved by a few percent (the README's model rows ran on them). Where a
cell gives four values, they are for tt, ss, ss_cold and ff in that order.

| item | value | from |
|---|---|---|
| corner conditions | tt 1.2 V 27 C, ss 1.14 V 85 C, ss_cold 1.14 V -40 C, ff 1.26 V -40 C, fixed for the whole run | the specification's corners |
| bit period, table step | 500 ps, 5 ps | the specification's 2 Gb/s |
| data | PRBS7 (x^7 + x^6 + 1) from state 0x7F in every mode, so no run is longer than seven equal bits | the lane's stimulus |
| photocurrent | swing and average given directly in uA, with raised-cosine laser edges of 80 ps (10 to 90 %) | the lane's stimulus |
| fibre | Gaussian low-pass with 2 dB of loss at 1 GHz (sigma 108 ps), centred, so its delay is left out | the specification |
| photodiode and package | ideal current source with 0.5 pF, 1 nH bond wire, 150 fF pad and the kit's ESD diodes, inside every front-end run | the specification's bench photodiode |
| front end up to the last postamplifier stage | linear. The signal is the sum of pulse responses to a 1 uA one-UI pulse, scaled to the swing. The pulse is taken from a 1 uA light step about the 10 uA average and covers 12 UI, which hold 97.8 to 98.2 % of zt. What comes before the bit boundary is dropped, at most 0.5 to 1.3 % of the pulse's peak | front-end transient at the corner (model bench's pulse figures) |
| DC transimpedance zt | 888, 974, 972, 805 Ohm | DC slope of `ref - out` at 10 uA (model bench) |
| average photocurrent | adds zt times the average and nothing else. The pulse, gain and noise taken at 10 uA also serve the logic bench's 40 and 150 uA cases | assumption |
| gain to the last stage's input | 8.67, 8.69, 11.12, 8.90 | DC slope from the TIA output to stage 2's output at 10 uA (model bench) |
| last stage | its static curve, input rising, with no hysteresis and held flat beyond its ends (output ±672 to ±727 mV), followed by one pole of 58.4, 66.3, 68.0, 51.9 ps | DC sweep of the photocurrent over 10 ± 50 uA, and the -3 dB point of an ac run (model bench) |
| DAC table | 256 thresholds at the TIA output, zt times the photocurrent at which each code flips the output. Codes 0 to 3, every fourth code and 255 are measured and the rest filled from the low bits' weights. The ends are -17.6 and 95.2, -17.8 and 100.1, -18.4 and 88.9, -17.0 and 89.8 mV | postamplifier sweep of the model bench at the corner |
| slicer trim | linear, a threshold of offset plus trim_step_mv times (trim - 32), with trim_step_mv 0.933, 0.838, 0.679, 1.060 mV. Edge slicers hold trim 32 | mean step from trims 0 and 63 in the slicer run (model bench) |
| slicer offsets | 0 mV for D0, D1, E0 and E1 | nominal netlist. The offset bench's mismatch samples and the logic bench's ±15 mV cases set them with `--set` |
| slicer | an ideal comparator at its instant, with no metastability, no slower decision on a small input, no kickback and no hysteresis | assumption |
| sampling instants | every code of the data interpolator (codes 0 to 31 swept through cml2cmos and the clock buffer as loaded in the lane, codes 32 to 63 half a period later), plus one decision delay for each edge, measured with a 20 mV step: 454 and 449, 608 and 595, 644 and 616, 353 and 351 ps (rising and falling) | clock block runs at the corner (model bench) |
| edge slicers | the same instant tables at the data code plus 16, so the edge path is taken as equal to the data path | assumption, backed by the edge clock's dummy loads (`doc/notes/edge-clock-load.md`) |
| code changes | a code from the logic applies to the whole next clk500 group at once, with no settling of the interpolator or DAC | assumption |
| front-end noise | Gaussian, input-referred 0.523, 0.608, 0.458, 0.451 uA rms. It is drawn once for each decision, independent from one decision to the next, held over the pole's window and added ahead of the last stage. Only the devices' noise is counted, and the photocurrent's shot noise (0.08 uA rms at 10 uA) is left out | .noise from the photocurrent to the slicer input, 100 kHz to 2 GHz, at the DAC code nearest balance (model bench) |
| slicer noise | Gaussian, 0.5 mV rms at the slicer input, independent for every decision | assumption |
| random jitter | Gaussian, 2 ps rms on every decision instant, independent for every decision | assumption |
| sinusoidal jitter and frequency offset | on the data, 0.3 UIpp at 2 MHz and 100 ppm in the 10^6-bit run. The BER estimate runs with neither | the specification's jitter-tolerance case |
| signal levels | 12 uApp for the error count, 16 uApp for the BER estimate and 10 uApp for the handed codes and the eye, each on a 10 uA average | the specification's rows |
| logic | the Verilated RTL, clocked once a clk500 period with no gate delay, reset for 8 periods, and rx_bits one period late as through the demux register | `rtl/` |
| error count | the larger of the model's own check and the PRBS7 checker's count, seed 1 | `quelor_model run` |
| BER estimate | Gaussian tail probabilities summed over 4096 data decisions (256 words) after lock and 32 guard words, with the jitter averaged over seven Gauss-Hermite points | `quelor_model ber` |

The model leaves out supply and ground noise, coupling from the clock path or the substrate into
the front end, and any drift of temperature or supply during a run. Device mismatch enters only as
the slicer offsets above, and in the offset bench also as a DAC table shifted and tilted onto each
sample. The interpolator, the TIA against its replica and the edge slicers are all nominal. Nothing of the photodiode beyond its capacitance is modelled (no
dark current or responsivity), nor laser intensity noise or fibre modal noise, nor patterns longer
than PRBS7, nor a response tail beyond 12 UI. Two rows of the README check the signal path
against the transistors at the handed codes. In the CI run of commit 097c21c the eye agreement is
0.15 to 6.52 % against the specification's 20 %, and the lane's data clock lies -1.1 to 0.2 ps
from the model's instant on average and 3.1 ps at most. The model assumes no ripple on vddc, while
the clock path's delay moves with it. The lane bench prints the ripple and the data clock's jitter
that it measures instead: 4.7 to 6.9 mVpp on vddc and 1.7 to 3.7 ps pp over the four corners of
the same run on a quiet board, and 36.9 mVpp and 35.6 ps pp with 20 mVpp on the board supplies at
ss, about 1 ps for each mV. The model does not carry this jitter (`signoff/pending`).

## Curves

`doc/curves.md` has the curves, the runs that made them and their make targets. They were run at
commit 8b6281f, on one ideal supply before the package went in. The model curves used the
parameter sets of that time, whose input noise was 0.608 uA rms at ss and 0.523 at tt, against
0.630 and 0.536 in the sets made on the package (commit 36d5685). Every rate is an estimate under
the noise and jitter above. The README's model rows give the present sets' figures, for example
3.7e-23 at 16 uApp at ss.

| curve | result | picture |
|---|---|---|
| sensitivity at ss, 6 to 16 uApp on a 10 uA average | BER estimate of 1e-12 at 10.41 uApp, 7.0e-25 at 16 uApp | `sensitivity_ss.png` |
| jitter tolerance at 12 uApp and 100 ppm, no error in 10^6 bits | 0.805 UIpp at 2 MHz at ss and 0.859 at tt, against 0.3 UIpp. 12.6 UIpp at 0.1 MHz, falling to 0.42 to 0.52 UIpp from 5 to 20 MHz | `jtol.png` |
| bathtub of the data phase at 12 uApp | open 0.323 UI at 1e-12 at ss and 0.503 UI at tt, with the trained code within 0.01 UI of the middle | `bathtub_ss.png` |
| eye at the slicer input at ss, transistor lane on the extracted TIA | 197.8 mV inner eye, 0 errors in 262 bits (194.0 mV on the package in the README's run) | `eye_ss.png` |

The jitter tolerance dips at 1 MHz (0.84 UIpp at ss, 0.68 at tt), where the first failing run
never locks. The lock detector's 512 ns window is half a period of the jitter there, and we take
that to be the cause. Note that the dip still leaves more than twice the specified amplitude.

## Stretch rows

Both stretch rows are met at every corner (model bench, README). The BER estimate at 16 uApp is
2.3e-33, 9.3e-24, 4.6e-42 and 2.4e-47 at tt, ss, ss_cold and ff, against 1e-12, and lock from
reset, calibration included, takes 14.51 to 15.89 us against 20 us (the README's run of commit
097c21c).

## Logic

The logic goes through the stock OpenROAD flow of the kit with a 5 % derate (`doc/flow.md`). In the
flow bench of the README's run, after routing it has 6908 cells on 103606 um2 (48.6 % utilisation), no routing violation, and +0.56 ns
of setup and +0.07 ns of hold slack, the worst over the slow and fast corners. Its
self-checking bench around the model passes every case in the same run (`doc/logic.md`).
