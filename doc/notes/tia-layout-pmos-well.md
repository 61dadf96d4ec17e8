# TIA layout: nBuLay and pSD spacing in the PMOS block

## What failed

With every PMOS PCell in its own minimum NWell and an ntap1 under each device, the kit's DRC
deck reported NBL.b (nBuLay space or notch under 1.5 um), NW.b and NW.b1 between the small wells,
and pSD.b (0.31 um) where two PMOS PCells sat 0.6 um apart in a row.

## Cause

The deck generates nBuLay inside every NWell, 1 um in from its edge, and ntap1 draws its own
nBuLay 0.24 um around the tap. Small wells and separate taps leave gaps between the two kinds of
nBuLay that are narrower than 1.5 um. Each PMOS PCell also draws pSD 0.18 um beyond its diffusion,
so neighbours at 0.6 um leave a 0.24 um pSD gap.

## Fix

The PMOS devices share one NWell with an ntap ring 0.5 um inside its edge, drawn as one ntap1
strip per side. The generated nBuLay then overlaps the taps' own nBuLay and both merge. One pSD
rectangle covers the whole PMOS row. The ring pieces are joined in Metal1 at the corners, because
ntap1 keeps its Metal1 0.08 um inside the diffusion and the 0.3 um diffusion gaps at the corners
are otherwise open in metal.

## Run

`signoff run signoff/tia.toml --only drc` on the placement before wiring.
