# TIA: supply ripple past the replica low-pass

## What failed

An AC run of the TIA alone with 1 V on its vdd pin and everything else on a quiet supply gave
|v(ref) - v(out)| of 0.16 to 0.26 V/V from 10 to 100 MHz. Referred to the input by the
transimpedance, that is 0.20 to 0.28 uA/mV on the extracted layout, against the proposed 0.2 uA/mV
for the whole lane.

## Cause

The single low-pass capacitor CLP went from `ref` to vss. Above its 8 to 12 MHz corner `ref` stayed
still, while `out` carried about 0.22 of the ripple through R1, R2 and the bias lines, so the
postamplifier saw all of it as a signal.

## Fix

CLP is split into CLP_A (17.1 um square, 0.44 pF) from `ref` to vdd and CLP_B (32.25 um square,
1.56 pF) from `ref` to vss, 0.22 of the total on vdd. That is the mean real part of v(out)/v(vdd)
from 10 to 100 MHz at the four corners. The sensitivity is now 0.005 uA/mV at 1 MHz, 0.04 at 10 MHz,
0.03 at 30 MHz and 0.15 at 100 MHz. Above that the TIA's own transfer grows with a phase lead,
which a fixed ratio cannot follow, so the split only takes 356 MHz from 0.68 to 0.56 uA/mV and 1 GHz
from 1.8 to 1.6 uA/mV. The RC filter ahead of `vdda_tia` has to cover that range.

## Run

A hand-run AC deck at the four corners on the schematic and on the extracted netlist, with the
tia bench's photodiode, bond wire, pad, ESD diodes and first postamplifier stage as load.
`signoff run signoff/tia.toml --only drc,lvs,pex` for the layout.
