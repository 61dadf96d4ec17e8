# TIA layout: links that missed the narrowed straps

## What failed

When the drain straps were narrowed, LVS split out_r into two nets (MSRC_R on a net of its own),
and DRC reported M2.b (Metal2 space or notch under 0.21 um) at both ends of the casc links and of
the links from MCG to MCD.

## Cause

Both joins were drawn at fixed coordinates. The Metal4 drop of out_r landed at y = 82.6 to 83.2,
which the old full-height MSRC_R strap covered and the 0.8 um strap no longer does. The Metal2
links between neighbouring straps ended 0.04 um short of the strap ends, once the drain pads had
shrunk from 0.29 to 0.21 um, and left notches.

## Fix

The links are drawn from the straps' own coordinates, overlapping each strap by 0.3 um, and the
tail ties take their Via2 rows from the straps as well. A Metal2 spur joins the out_r drop to the
MSRC_R strap.

## Run

`signoff run signoff/tia.toml --only drc,lvs,pex`.
