# TIA layout: Via1 drawn over an existing Via1

## What failed

DRC reported V1.a (Via1 width other than 0.19 um) and V1.b (Via1 space under 0.22 um) in two
places: where the tap link dropped onto the MSINK and MSINK_R straps, and where the second vdd
Metal2 strip over the MCD bus met the Metal1 to Metal3 stacks of the vdd columns.

## Cause

Both places already had a Via1 array, one in the strap's drain columns and one along the new
strip. The added stack put a second array of cuts at another pitch over it, so cuts merged or
came too close.

## Fix

The link reaches the MSINK straps in Metal2 alone, and the vdd columns land on the Metal2 strip
with Via2 only.

## Run

`signoff run signoff/tia.toml --only drc,lvs,pex`.
