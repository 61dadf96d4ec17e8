# Channel resistance of the fast vddc decap

## What failed

The fast part of the clock decoupling, `xdecc_fast`, is meant to be 45 pF behind 0.6 Ohm, which
gave 7.9 mVpp on the edge train of `doc/notes/vddc-decap-edges.md` against 11.6 mVpp at 1.2 Ohm.
Its gates were 3 um long. The kit's MOS model is quasi-static at the default rfmode=0, so every
run sees only the 80 damping strips (0.575 Ohm at tt) and none of the channel's resistance, which
by hand is about 75 Ohm a finger, 2.5 Ohm a unit and 0.6 Ohm for the four units.

## Cause

A finger contacted on both sides has a channel resistance near Rsq L / (12 W). At the same gate
area the number of fingers goes as 1/L, so the decap's resistance grows with L squared. With the
kit's rfmode=1 the model also gives each instance one gate connection of 40 Ohm (its rgo). The
cell listed a unit as three instances of ten 10 um fingers, so at rfmode=1 that term alone was
3.3 Ohm for the fast decap. The drawing contacts every finger's gate, so the instance count is a
netlist choice, not a property of the decap.

## Fix

`cells/decap.spice` takes the finger length (`finger`, in um, 3 by default) and the fingers an
instance (`fingers`, 10 by default) as parameters and keeps 900 um2 of gate a unit. `xdecc_fast`
uses 1 um fingers, one instance a finger (360 instances of 10 by 1 um). Its capacitance at
rfmode=0 rises from 45.7 to 46.9 pF at tt, from the longer gate edge, and its quasi-static
resistance stays 0.575 Ohm. Every other decap keeps its 3 um fingers and its netlist.

The fast decap alone, resistance as the real part of its impedance at 1 GHz and capacitance at
100 MHz, both at tt:

| fast decap | rfmode=0 | rfmode=1 |
|---|---|---|
| 3 um fingers, ten an instance (before) | 0.575 Ohm, 45.7 pF | 4.38 Ohm, 47.6 pF |
| 3 um fingers, one an instance | | 1.40 Ohm, 48.3 pF |
| 1 um fingers, one an instance (after) | 0.575 Ohm, 46.9 pF | 0.745 Ohm, 49.1 pF |

At rfmode=1 the fast decap is now 0.745, 0.817, 0.782 and 0.681 Ohm at tt, ss, ss_cold and ff
(before 4.38, 4.65, 4.30 and 4.16), against 0.575 to 0.625 Ohm at rfmode=0. Its time constant is
about 37 ps at tt, where the runs see 27 ps. The 0.17 Ohm that the runs still leave out is about
0.07 Ohm of channel and 0.11 Ohm of the kit's gate connections, so the lane's vddc ripple figures
stay somewhat optimistic, by less than the step from the 0.6 to the 0.8 Ohm row of the edge-train
table.

The MOS capacitor of the fast decap alone, driven at its gate at tt with rfmode=1, separates the
two terms:

| gate | resistance at 1 GHz |
|---|---|
| 3 um fingers, 12 instances of ten | 3.85 Ohm |
| 1 um fingers, 36 instances of ten | 1.18 Ohm |
| 1 um fingers, 36 instances of twenty 5 um fingers | 1.17 Ohm |
| 1 um fingers, 360 instances of one | 0.174 Ohm |

The same fault applies to the other decaps, but they sit behind their damping. At rfmode=1 with
one instance a finger and their 3 um fingers kept, `xdecc` goes from 3.54 to 3.87 Ohm, `xdeca`
from 4.60 to 4.97 Ohm, `xdecpd` from 2.30 to 3.13 Ohm and `xdectia` from 0.092 to 0.124 Ohm at tt.
The two damped decaps sit near sqrt(L/C) of their pins, where the impedance peak is flat in the
resistance, and `xdecpd` is behind 700 Ohm. `xdectia`'s extra 0.03 Ohm matters only where the
filter capacitor's reactance is that small, above 1 GHz, and the worst supply rejection lies near
400 MHz. They are left as they are.

## Runs

Hand-run AC decks in `build/decap-rf/` (not kept): each decap of `cells/supply.spice` alone from
`cells/decap.spice` before and after the change, with `rfmode=0` or `rfmode=1` added to the MOS
line, 1 V of AC on its top over its DC level, at tt, ss, ss_cold and ff with the kit's corner
libraries, and the MOS capacitor alone with the fingers grouped as in the second table at tt.
