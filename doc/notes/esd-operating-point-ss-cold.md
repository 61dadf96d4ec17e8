# Operating point at ss_cold on the package

## What failed

At ss_cold the supply bench's first operating point of the whole lane on the package did not
converge. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice
fell back to the transient operating point, which had not finished after several minutes. The
operating point of the same deck with the clocks at mid-level failed the same way, and so did
the postamp bench's front end at ss_cold, with "trouble with diodevdd_mod-instance" on the pad's
ESD diode. More gmin and source steps (`gminsteps=200 srcsteps=200`) did not help.

## Cause

The two ESD diodes at the pad (the kit's diodevdd_2kv and diodevss_2kv) stall the stepping methods
at -40 C. Without them, the same ss_cold deck converged by source stepping in 81 CPU seconds. At
the operating point both diodes are reverse biased by about 0.6 V and carry only leakage.

## Fix

The supply bench and the lane bench solve one operating point of their deck without the two ESD
diodes and write its node voltages as `.nodeset` lines (`supplyruns.operating_point`). Every
analysis then runs on the full deck, diodes included, and starts from those voltages. On the
ss_cold deck the full operating point then converged by Newton in 8 CPU seconds, with the same
slicer input and pad voltage to 1 uV. The supply bench at ss_cold now runs in 132 CPU seconds.

## Run

Hand-run operating points of the supply bench's ss_cold deck with and without the ESD diodes,
with more stepping, and with the nodeset, then `signoff sim signoff/quelor.toml supply --corner
ss_cold`.
