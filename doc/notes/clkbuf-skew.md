# Clock buffer skew between ck and ckb

## What failed

The first clock buffer split the phase with a pass gate against an inverter and tied the two paths
together with weak cross-coupled inverters. On the data clock ckb rose 16 ps before ck fell at tt
and 23 ps before at ss_cold. Stronger cross-coupling alone still left ckb on the edge clock, which
has equal loads, rising 5.5 ps early and falling 5.5 ps late at tt.

## Cause

The pass gate and the inverter it stands against track differently over the corners, and the weak
cross-coupling left most of the difference in place. The data clock also carries 72 fF on ck and
41 fF on ckb, and equal drivers pass that difference on as skew.

## Fix

The cross-coupled inverters on the two inner levels are 3/4 of the path inverters, a cross-coupled
pair ties ck to ckb, and the ck driver is a third stronger than the ckb driver. The driver ratio
splits the skew between the data and the edge buffer, because the same cell drives both. The skew
is now within 3.7 ps at every corner.

## Run

Two-code runs of the pi bench at tt and ss_cold for each buffer variant, then the full bench at
all four corners.
