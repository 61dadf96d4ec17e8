# Postamplifier stages too slow with plain resistor loads

## What failed
Three plain resistor-loaded stages (40 um pair, 0.95 mA a side, 330 Ohm loads) gave 24.9 dB and 2.1 GHz at ss with an ideal tail, and 29.2 dB with 1.2 GHz when the pair was widened to 80 um for gain. Neither came near 30 dB with 2.5 GHz.

## Cause
The load drop is held to about 0.29 V so that each output can feed the next pair, so gm/Id is fixed near 10 and the gain of a stage is stuck near 9 dB. The kit's overlap capacitance is large (about 0.47 fF per um of width for Cgd), and the Miller copy of it at the next input dominates every output node. The pair's own output conductance (0.5 mS at 40 um) takes a further 1.5 dB.

## Fix
Each stage got a PMOS bleed that carries 0.35 mA of the 0.95 mA, so the loads could rise to 520 Ohm at the same drop, and cross-coupled cap_cmim neutralization at 2.5 times Cgd, which turns the next input capacitance slightly negative. The same three stages then gave 30.2 dB and 2.4 GHz at ss with an ideal driver. Larger neutralization caps brought 1 to 4 dB of peaking at ss_cold, where the stage gain is highest.

## Runs
Hand runs of a three-stage chain with ideal tail currents and a 62 fF slicer load, at ss and tt (explore.py, explore2.py and explore4.py sweeps in the scratch folder).
