# TIA layout: buses tied to vss only through the substrate

## What failed

After the shorts were fixed, LVS reported two devices that reached their net only through the well
or substrate, at (40.92, 19.3) in MDEC_CG and at (44.72, 67.2) in MSINK.

## Cause

Both devices have their own ptap bus, and both buses ended 0.6 um short of the neighbouring bus
that carries the vss stack (MDEC_CAS below, the ring strip above MIN). The substrate joined them,
and Magic does not count that as a connection.

## Fix

A Metal1 bridge joins each bus to its neighbour.

## Run

`signoff run signoff/tia.toml --only drc,lvs,pex`.
