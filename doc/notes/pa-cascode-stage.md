# Cascoded stages were slower

## What failed
Cascoding the input pair (40 um cascodes, gates at vdd) and dropping the neutralization caps gave 27.7 to 32.2 dB with 1.2 to 1.6 GHz at tt, against 2.1 GHz for the neutralized stage.

## Cause
The cascode node adds a pole near 11 GHz in every stage, and with 0.29 V of load drop and a 0.2 V tail the pair runs close to the edge of saturation, so the cascode gains little output resistance.

## Fix
The cascodes were dropped in favour of cross-coupled neutralization.

## Runs
Hand run of the three-stage chain with the DAC at tt (u1, u2 in the scratch folder).
