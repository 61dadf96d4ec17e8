# Quelor analog lane, datasheet

Quelor's analog lane turns the photocurrent of a 2 Gb/s NRZ signal into rx_bits, eight bits at
500 MHz, and the recovered clock clk500. It runs from one 1.2 V supply (1.14 to 1.26 V, -40 to
85 C) and one 50 uA bias reference, and it takes 1 GHz I and Q clocks from the bench. The logic
(`doc/logic.md`) trains it: it calibrates the DAC and both data-slicer trims on live data and runs a
second-order bang-bang CDR on the interpolator codes. The TIA and its replica are drawn, and every
figure that involves them is from their extracted layout (capacitance only). The other blocks are
schematics with estimated wire loads. Model figures say so.

## Ports of the lane (`cells/lane.spice`)

| port | direction | meaning |
|---|---|---|
| pd | in | photodiode anode at the pad, photocurrent flows into the pin |
| ip, in, qp, qn | in | I and Q clocks, 1 GHz, 0 to vdd |
| iref | in | 50 uA bias reference, sourced into the pin |
| pd0 to pd15, pdsi, pdsq | in | data interpolator code (`python/quelor/picode.py`) |
| pe0 to pe15, pesi, pesq | in | edge interpolator code |
| dac0 to dac7 | in | postamplifier offset DAC, dac0 the LSB |
| td0_0 to td0_5, td1_0 to td1_5 | in | trims of data slicers D0 and D1 |
| rx0 to rx7 | out | rx_bits, ordered by slicer and age (`doc/logic_plan.md`) |
| clk500 | out | recovered clock, data clock divided by two |
| vdd, vss | supply | 1.2 V |

## Performance

The rows of the specification, with their figures at each corner, are in the README. On the codes
that the logic found on the model, the lane carries PRBS7 at 10 uApp on a 10 uA average with no
error in 262 compared bits at each of the four corners (lane bench on the extracted TIA), which is
a functional result and no error rate. The model carries 10^6 bits at 12 uApp with 0.3 UIpp of sinusoidal jitter
at 2 MHz and 100 ppm with no error at every corner, and locks from reset in 15.2 to 15.3 us.

## Supply current at tt

The lane draws 11.2 pJ a bit at 2 Gb/s, 22.4 mW or 18.7 mA, against the specification's 24 pJ a
bit (lane bench at tt on the extracted TIA, all supply current including the clock buffers and the
edge clock's dummy loads). The split below comes from each block's own bench at tt, run by hand on
the schematic before the dummy loads went in, and the slicers' share is what remained then. The
TIA's row is from its bench on the extracted layout (`doc/tia.md`).

| block | current (mA) | budget (mA) | from |
|---|---|---|---|
| TIA, replica, low-pass and TIA bias | 5.77 | 6.3 | tia bench on the extracted TIA, the 50 uA into `ib` included |
| postamplifier and DAC | 5.87 | 6.5 | postamp bench, hand run |
| two interpolators | 2.75 | 3.0 | pi bench |
| cml2cmos and clock buffers | 1.91 | 3.0 | pi bench, with capacitors for the clock loads |
| demuxes and div2 | 0.95 | 2.0 with the slicers | timing bench |
| four slicers | about 0.8 | | the lane total less the rest |
| bias mirrors | 0.51 | 0.5 | postamp bench, hand run |

## Changes from the published 1.8 V design

The TIA keeps the topology of "2.5 Gb/s CMOS preamplifier for low-cost fiber-optic receivers"
(Section 2) but runs at 1.2 V. The level shifter taps the feedback resistor with a mirrored current
instead of dropping a full diode voltage, the phantom-zero capacitor spans the whole feedback
resistor, the series inductor at the photodiode is gone, and a quarter-scale replica sets the
reference. `doc/tia.md` gives the reasons.

## Model and its assumptions

The C++ model (`doc/model.md`) carries the logic's loops over millions of bits with parameters from
block runs at each corner. Its error counts and BER are estimates, and they hold only under these
assumptions:

| item | value | from |
|---|---|---|
| front-end noise, input-referred | 0.45 to 0.61 uA rms by corner | .noise of TIA and postamplifier, biased from the bias cell, with the photocurrent's shot noise (`doc/tia.md`) |
| slicer's own noise | 0.5 mV rms at its input | assumption |
| random sampling jitter | 2 ps rms | assumption |
| sinusoidal jitter, frequency offset | 0.3 UIpp at 2 MHz, 100 ppm | the specification's jitter-tolerance case |

Front-end noise is added ahead of the postamplifier's last stage, which limits, and the slicer's
noise after it. The figures at each corner are in the README, from the model bench in CI.

## Not yet characterised

The logic through the OpenROAD flow, and the model's sensitivity and jitter-tolerance curves.
`signoff/pending` lists each with its reason.
