# TIA layout: peaking at ff after extraction

## What failed

On the schematic the tia bench shows no peaking at any corner. On the first extracted netlist
(797.7 fF of wiring) the ff corner peaked by 0.76 dB, and the bandwidth fell at every corner except
ss. The row still holds (at most 1.0 dB), but with little margin.

| Corner | Bandwidth, schematic | Bandwidth, extracted | Peaking, extracted |
|--------|----------------------|----------------------|--------------------|
| tt | 1.86 GHz | 1.79 GHz | 0 dB |
| ss | 1.47 GHz | 1.48 GHz | 0 dB |
| ss_cold | 1.78 GHz | 1.71 GHz | 0 dB |
| ff | 2.24 GHz | 2.10 GHz | 0.71 dB |

The extracted column is the final layout (766.7 fF of wiring). The transimpedance did not move.

## Cause

The ff deck was rerun by hand with groups of extracted capacitors removed. Without any wiring
capacitance the peaking is 0 dB, without the capacitance on stage1 it is 0.50 dB, without that on
tail 0.51 dB, and without both 0.28 dB. Added capacitance at in lowers the peaking instead. Most of
the tail and stage1 capacitance is the Metal2 strap of one terminal lying over the Metal1 columns
of the other: tail to vss in MTAIL, tail to vdd in MCD, tail to out in MCG, and casc to stage1 in
MCAS.

## Fix

The straps of the 4 um rows (MIN, MCAS, MCD, MCG, MTAIL and their replicas) now cover only the
middle 2 um of the fingers. Tail dropped from 130 to 112 fF and stage1 from 40 to 37 fF, and the ff
peaking from 0.76 to 0.71 dB. No size in cells/tia.spice was changed, because every row holds.

## Run

`signoff run signoff/tia.toml -v` at tt, ss, ss_cold and ff, and the ff run deck rerun with ngspice
from a scratch copy with capacitors removed.
