# TIA headroom at the slow corners

## What failed

With both the cascode gate and the common-gate gate set as vdd minus a mirrored current times a
resistor, the slow corners collapsed. At ss_cold the cascode node sat at 0.15 V and the tail at
0.125 V, so MIN and MTAIL left saturation. Bandwidth fell to 0.64 GHz at ss and 0.36 GHz at
ss_cold, and the transimpedance to 56.9 dB.

## Cause

At 1.14 V and -40 C the VGS of MCAS and MCD are 0.1 V higher than at tt while vdd is 0.06 V
lower, and a resistor-set bias follows neither.

## Fix

The cascode gate comes from a stack that tracks VGS. A PMOS mirror feeds 50 uA into MDCAS, which
has the current density of MCAS, on top of 0.3 V across RCAS, so MIN keeps about 0.3 V of VDS at
every corner. The common-gate bias stays tied to vdd (it sets the drop across R1 and so the current
of MIN), and MCD is wide enough that the tail keeps 0.15 V at ss_cold.

## Run

Hand runs of the tia bench deck at the four corners with 30 fF loads, printing the operating
point of every node.
