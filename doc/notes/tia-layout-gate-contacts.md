# TIA layout: gate contacts on 0.13 um fingers

## What failed

The first gate bar was drawn from the first to the last poly finger. DRC reported Cnt.d (GatPoly
enclosure of Cont under 0.07 um) and Cnt.g (Cont outside Activ and GatPoly) at both ends of every
row with L = 0.13 um.

## Cause

A contact is 0.16 um wide, wider than a 0.13 um finger. Centred on the outer fingers it sticks out
of a bar that ends at the finger edges.

## Fix

The bar reaches at least 0.15 um beyond the centre of the outer contacts on both sides. It stays
0.10 um clear of the diffusion, so Gat.d (0.07 um) holds.

## Run

`signoff run signoff/tia.toml --only drc` on the placement.
