# DAC offset current cost stage-1 gain

## What failed
The first DAC sank a fixed 175-unit offset from outp with NMOS sources and returned the whole DAC current with equal PMOS sources on both outputs (215 units each). Stage 1 lost 1 dB of gain and the postamplifier lost 0.3 GHz, and the DAC drew 0.86 mA.

## Cause
The PMOS sources have only 0.3 V across them, so they sit near the edge of saturation and their output conductance (0.33 mS a side) loads the 520 Ohm loads. Every NMOS unit also costs supply current.

## Fix
The offset now comes from the PMOS sources themselves, 213 units on outn and 41 on outp, so the NMOS side is only the 255 steered units and outp carries little PMOS. The offset rides on the PMOS-to-NMOS ratio, which moves 4 % over the corners, worth about 1.5 mV at the TIA output, well inside the range margin.

## Runs
Postamplifier bench at tt with both DAC versions; pa_dac alone at the four corners for the PMOS ratio.
