# Quelor analog lane, datasheet

Quelor's analog lane turns the photocurrent of a 2 Gb/s NRZ signal into rx_bits, eight bits at
500 MHz, and the recovered clock clk500. It runs from one 1.2 V supply (1.14 to 1.26 V, -40 to
85 C) and one 50 uA bias reference, and it takes 1 GHz I and Q clocks from the bench. Every figure
on this page is from the schematic with estimated wire loads, because no block is drawn yet.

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

The rows of the specification, with their figures at each corner, are in the README. The lane
carries PRBS7 at 10 uApp on a 10 uA average with no error in 262 compared bits at tt, which is a
functional result and no error rate.

## Supply current at tt

The lane draws 11.1 pJ a bit at 2 Gb/s, 22.2 mW or 18.5 mA, against the specification's 24 pJ a
bit (lane bench at tt, all supply current including the clock buffers). The split below comes from
each block's own bench at tt, run by hand on the schematic, and the slicers' share is what remains.

| block | current (mA) | budget (mA) | from |
|---|---|---|---|
| TIA | 4.39 | 5.0 | tia bench, hand run |
| replica, low-pass and TIA bias | 1.33 | 1.3 | tia bench, hand run |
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

## Not yet characterised

Residual offset after trim under mismatch, the slicer's decision time on its own bench, the
extracted TIA, and the model's sensitivity and jitter-tolerance curves. `signoff/pending` lists
each with its reason.
