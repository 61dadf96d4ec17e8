# DAC sweeps on the package

## What failed

Once the front end ran through the package and the on-chip supply network, both DAC sweeps lost
their footing at ss_cold.

The postamp bench's window sweep failed at its first point. Dynamic gmin, true gmin and source
stepping failed in turn, and the transient operating point stopped with "timestep too small" at
the pad's ESD diode, so no DAC figure was printed. At tt, ss and ff the bench ran through.

The model's DAC table sweep in `quelor.frontend` did finish at ss_cold, but 15 of its 272 points
were solved from scratch instead of 8, one of those solves fell back to the transient operating
point, and the sweep took 347 s of CPU against 55 s on the ideal supply.

## Cause

Every failed point in a DC sweep is solved again from scratch, and the package made those solves
much harder. Scratch runs of the frontend's DAC deck at ss_cold took these CPU times:

| deck | CPU (s) | solves from scratch | transient fallbacks |
|---|---|---|---|
| ideal supply and ground, no supply network | 55 | 8 | 0 |
| ideal supply and ground, supply network | 115 | 8 | 0 |
| bond wires of 1 mOhm, supply network | 89 | 9 | 0 |
| ground wires of 1 mOhm, supply wires of 0.1 Ohm | 227 | 13 | 0 |
| bond wires of 0.1 Ohm without their inductance | 337 | 14 | 0 |
| the package as it is, without the ESD diodes | 369 | 14 | 0 |
| the package as it is | 347 | 15 | 1 |

The supply wires' own 0.1 Ohm is what costs most, not the inductance or the decaps. The count of
solves from scratch includes each sweep's first point, and the others came almost all at code
steps, where a DAC switch pair flips. The CPU times vary by a factor near two with which solves
need true gmin or source stepping, so the table ranks the causes and no more.

In the postamp bench the failing solve was the window sweep's first point, code 0, where the
inverter hold was on. Without the hold at that point, and with every other line unchanged, it
converged by dynamic gmin stepping. Removing the ESD diodes also let it converge.

## Fix

The postamp bench holds the inverters only at window points where a bit actually moves, so code 0,
which opens the sweep, has no hold.

The frontend's DAC sweep now steps its codes the way the postamp bench does. Each code has six
lead points ahead of its window, over which the changed bit moves a sixth of vdd at a time while a
10 mS hold ties every DAC inverter output to its bit's complement. The hold is off at every point
that is read, and the lead points are not read. At ss_cold the two runs of the DAC table then took
37 s of wall time, with only the first point of each sweep solved from scratch, and the table came
out the same to the digits printed (-18.527 and 89.062 mV at the end codes, smallest step
0.4029 mV). All the front-end runs of the model bench took 114 s at ss_cold and 92 s at tt, against
657 s and 198 s before.

## What is left

The hold reaches into the DAC by the names `xpa.xdac.dn0` to `dn7` in both benches, so a drawn DAC
must keep them.

The frontend's linear run failed in the same way on a later extraction of the TIA. Its first solve
at ss_cold went through every stepping method to a failed transient operating point. The front-end
decks now carry starting guesses for the bias lines, as the postamp bench does, and for the pad and
the TIA's outputs. With them that solve converged by direct Newton in a scratch run. In the model
bench three of the linear run's four solves from scratch at ss_cold still need source stepping,
but none falls back to the transient operating point.

## Runs

Hand runs of the frontend decks from `python/quelor/frontend.py` at tt and ss_cold on the corner's
header and cells, the variants of the table above at ss_cold, and the postamp deck from
`signoff sim` at ss_cold with the sweeps cut short. Then `signoff sim signoff/quelor.toml postamp`
at the four corners, and the model bench's block runs (`--params-only`) at tt and ss_cold.
