# TIA layout: peaking at ff after extraction

## What failed

On the schematic the tia bench shows no peaking at any corner. On the first extracted netlist
(797.7 fF of wiring) the ff corner peaked by 0.76 dB, and the bandwidth fell at every corner except
ss. The row still holds (at most 1.0 dB), but with little margin.

| Corner | Bandwidth, schematic | Bandwidth, extracted | Peaking, extracted |
|--------|----------------------|----------------------|--------------------|
| tt | 1.86 GHz | 1.79 GHz | 0 dB |
| ss | 1.47 GHz | 1.48 GHz | 0 dB |
| ss_cold | 1.78 GHz | 1.72 GHz | 0 dB |
| ff | 2.24 GHz | 2.10 GHz | 0.64 dB |

The extracted column is the current layout (739.6 fF of wiring). The transimpedance did not move.

## Cause

The ff deck was rerun by hand with groups of extracted capacitors removed. Without any wiring
capacitance the peaking is 0 dB. Added capacitance at in lowers the peaking instead. On the
netlist of attempt 2 below, these groups were worth the most:

| Capacitors removed | Capacitance | ff peaking |
|--------------------|-------------|------------|
| none | | 0.67 dB |
| out to vdd and vss | 21 fF | 0.51 dB |
| stage1 to vss | 12.6 fF | 0.54 dB |
| tail to vss and vdd | 70 fF | 0.53 dB |
| casc to vss | 29 fF | 0.58 dB |
| stage1 to casc | 11.7 fF | 0.65 dB |
| tail to out | 15 fF | 0.64 dB |

The Metal2 straps of the first layout lay over the Metal1 columns of the other terminal, and most
of that part has been taken out. What is left is mostly the
perimeter of the PCells' own Metal1 columns. With the MSRC strap removed, each floating drain
column of MSRC still has 0.65 fF to vdd, and Magic's node record for casc holds 28.6 um2 of
Metal1 with 353 um of perimeter, nearly all of it the columns of MIN and MCAS. This part scales
with the device widths in cells/tia.spice, so wiring alone will not take the ff peaking to 0.5 dB.
Likewise the 12.6 fF from stage1 to vss is mostly the Metal1 gate strap along the 33 um of MCD
(9.7 fF in an extraction with the strap cut off from the MCAS bus), which Magic counts to the
substrate.

## Attempts

1. The straps of the 4 um rows (MIN, MCAS, MCD, MCG, MTAIL and their replicas) cover only the
   middle 2 um of the fingers. Tail went from 130 to 112 fF, stage1 from 40 to 37 fF and the ff
   peaking from 0.76 to 0.71 dB (766.7 fF of wiring).
2. Those straps were narrowed to the middle 0.8 um. Tail 101.6 fF, stage1 35.7 fF, ff peaking
   0.67 dB (745.7 fF).
3. The MSRC and MSRC_R straps were put on the same 0.8 um band, and the drain pads under Via1
   were cut from 0.29 to 0.21 um wide, which widens the gap to the neighbouring columns. The poly
   gate bar was halved in height in the same run (0.3 um, with each finger carried up to it). Out
   went from 45.5 to 41.6 fF, tail to 99.5 fF and stage1 to 35.0 fF. ff peaking 0.64 dB
   (734.0 fF).
4. The half-height bar alone did not move stage1 to vss (12.5 fF), because Magic counts poly over
   field as part of the transistor. With the usual bar back, stage1 rose by 0.4 fF and the ff
   peaking by 0.002 dB, so the bar is drawn as before.
5. CIN_R was moved from the right edge into the empty space above the replica, which took the
   cell from 9859.5 to 9147.4 um2. With attempts 2 and 3 kept, tail is 99.7 fF, stage1 35.4 fF,
   out 41.7 fF and casc 45.3 fF, and the ff peaking is 0.64 dB (739.6 fF).

## Run

`signoff run signoff/tia.toml -v` at tt, ss, ss_cold and ff, and the ff run deck rerun with ngspice
from a scratch copy with capacitors removed. The column perimeters were read from the .ext file of
a Magic extraction of a scratch copy of the GDS with the MSRC strap deleted.
