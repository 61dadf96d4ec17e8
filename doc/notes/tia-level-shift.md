# TIA level shifter at 1.2 V

## What failed

A bare diode-connected NMOS between the output and the feedback resistor cannot give the shift
that 1.2 V needs. The input sits at the VGS of MIN (0.50 V at ff to 0.60 V at ss_cold), and the
output must stay between 0.65 and 0.85 V, so the shift has to be 0.15 to 0.23 V. A diode at a
usable current density (1 uA/um) drops 0.41 V at tt and 0.51 V at ss_cold, which puts the output
at 0.94 to 1.13 V. Below 0.3 V the diode is in deep weak inversion and its 1/gm reaches several
kOhm in series with the feedback.

## Cause

At 1.8 V the published circuit has room for a full VGS between input and output. At 1.2 V the
output window and the input VGS leave only a fifth of a volt.

## Fix

The feedback resistor is tapped. Its upper 360 Ohm (RSHIFT) carries a 0.55 mA mirrored current
(MSINK at the tap, MSRC at the output), which sets a 0.2 V shift that does not move with the
threshold. MSHIFT stays across RSHIFT as the diode-connected shifter and only conducts if the shift
approaches one VGS. The output now sits at 0.69 to 0.77 V over the four corners.

## Run

Diode-connected NMOS and PMOS at 0.1 to 10 uA/um, DC operating point at tt, ss, ss_cold and ff
(device characterisation deck), then the tia bench deck run by hand at the four corners.
