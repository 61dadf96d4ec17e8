# TIA bias lines coupling into the loop

## What failed

With every mirror hanging on the bare ib line, the closed-loop transimpedance rose by 2 dB
between 30 and 300 MHz and then fell off, so the tt response showed 2.1 dB of peaking and only
1.1 GHz of bandwidth. In a later version, removing only the decoupling of the common-gate bias
dropped the bandwidth to 0.47 GHz at ss.

## Cause

The drains of MTAIL and of the shift-current sink swing with the signal and couple through Cgd into
the ib line, whose impedance is the 1.4 kOhm of the diode MREF. The ib line carried 100 V/A at
300 MHz, about a tenth of the output swing, and fed it back through the tail and shift currents.
The common-gate bias line follows the tail node through the Cgs of MCG in the same way.

## Fix

Every bias line gets a gate-oxide decap (6.8 pF on ib, 3.4 pF on vcas, vcg and pbias), and the
shift-current sink has its own gate line (vsink, 1 pF) with a long, narrow device, so the tap swing
no longer reaches the tail. What coupling is left now only damps the loop a little. With a 1 uF
ideal capacitor on every line the bandwidth would be 0.15 to 0.18 GHz higher and the peaking at ff
0.3 dB higher.

## Run

Hand runs of the tia bench deck at tt, ss and ff with 30 fF loads, once with the real lines and
once with a 1 uF ideal capacitor on each line in turn.
