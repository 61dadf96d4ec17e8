# Supply bench: one operating point a minute

## What failed

The first supply bench at tt took 385 CPU seconds. Its AC deck drives each board supply, the
photocurrent and each on-chip test current in turn, five AC runs in one deck, and every run
started with "Dynamic gmin stepping failed" and "True gmin stepping failed" before source
stepping converged. One operating point of the whole lane cost about 60 CPU seconds.

## Cause

ngspice solves the operating point again before every AC run, from nothing, even though only an
AC magnitude changed with `alter`. The whole lane, with its latches and flops, does not converge by
plain Newton from zero, so every solution went through both gmin methods first.

## Fix

The bench solves the operating point once, writes its node voltages with `wrnodev`, and includes
them as `.nodeset` lines in the decks that follow (`supplyruns.operating_point`). Started from
them, the operating point of the full deck converged by Newton in about 5 CPU seconds on a hand-run
deck at tt, and gave the same slicer input to 1 uV. The bench then took 84 CPU seconds at tt. The
nodeset only sets the starting point, and every analysis solves the whole circuit again.

## Run

`signoff sim signoff/quelor.toml supply --corner tt` before and after the change, and the hand-run
operating point of the bench's deck with and without the nodeset.
