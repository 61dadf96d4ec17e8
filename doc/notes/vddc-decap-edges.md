# Clock supply rippling under fully damped decaps

## What failed

The first clock-supply decoupling was 150 pF, all of it behind a damping resistance near
sqrt(L/C) of the two pin pairs (2.6 Ohm for the 1 nH loop). On a scratch bench of ideal
elements, with the package's bond wires and a train of clock-edge currents (150 fC in a 40 ps
triangle every 250 ps, plus some pattern-dependent extra charge), vddc rippled 30 mVpp against a
budget of 10 mVpp.

## Cause

The damping resistor's time constant with 150 pF is about 400 ps, ten times the edge. During an
edge the damped decap can give only its voltage drop over 2.6 Ohm, so most of the charge comes
out of the supply node itself, and the bond wires are far too slow to help.

## Fix

Part of the clock decoupling is nearly undamped. `xdecc_fast` in `cells/supply.spice` is 45 pF
behind 0.6 Ohm (80 strips of the decap's damping resistor, 26 ps), and `xdecc` is 114 pF at 3.5 Ohm,
the resistance that gave the lowest impedance peak beside the fast part. The fast part costs
damping, so the clock domain's impedance peak is higher than the analog domain's. These are
scratch runs with the kit's devices at tt:

| fast part | damped part | ripple on the edge train (mVpp) | impedance peak (Ohm) |
|---|---|---|---|
| 34 pF at 0.8 Ohm | 114 pF at 3.5 Ohm | 9.7 | 4.4 |
| 45 pF at 0.6 Ohm (chosen) | 114 pF at 3.5 Ohm | 7.9 | 4.5 |
| 45 pF at 1.2 Ohm | 125 pF at 3.5 Ohm | 11.6 | 4.1 |
| 57 pF at 0.5 Ohm | 114 pF at 3.8 Ohm | 6.8 | 4.6 |

The peak of the chosen network is 4.5 Ohm at 473 MHz at tt (4.5 to 4.6 Ohm from 452 to 501 MHz
over the four corners), against 2.6 Ohm for sqrt(L/C), so its Q is near 1.7. The edge train is a
bench estimate, and the clock cells' own supply capacitance, which it leaves out, adds to the
fast part. The lane bench measures the real ripple.

## Runs

Scratch decks, not kept: ideal R, L and C with the edge train, then the package, the decap cell
and the edge train at tt, and an AC current into vddc for the impedance at the four corners.
