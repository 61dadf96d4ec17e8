# TIA layout: shorts between the bias lines and between vdd and vss

## What failed

The first LVS run stopped with vdd and vss shorted. The extracted netlist also had pbias, vcas,
vcg and vsink on one net, cas_src on vss, and out_r on tap_r.

## Cause

Four wiring faults, each found by probing the metal nets at the port labels:

- In the bias row each mirror drain rose in Metal2 to its own horizontal line to the bias channel.
  The leftmost device had the lowest line, so every horizontal crossed the risers of the devices
  to its right.
- The vdd link from the replica column to R2_R ran in Metal2 through the Metal1 to Metal3 stack
  that ties the MTAIL_RB bus to the replica vss column. The same happened to the cas_src line at the
  stack on the bias-row vss link.
- RSHIFT_R had both out_r and tap_r on its upper head.
- The four ntap1 strips of the PMOS ring did not touch in Metal1, so the left side of the ring was a
  net of its own (this one was open rather than shorted).

## Fix

The bias-row horizontals are stacked the other way (pbias highest, vcas lowest), and vcg reaches
RCG in Metal4. The R2_R vdd link and cas_src run in Metal4 over the vss stacks. RSHIFT_R has out_r
on its upper head and tap_r on its lower head, next to the lower head of RF_R, and in_r goes to the
upper head of RF_R. The ring corners have Metal1 bridges.

## Run

`signoff extract signoff/tia.toml tia`, then `signoff run signoff/tia.toml --only drc,lvs,pex`.
