# PRBS7 checker that read clean without syncing

## What failed

With the reversed early/late vote of `tests/faults/vote_reversed.patch`, the loop settled with its
data samples on the bit boundaries and still claimed lock, yet prbs_errors read 0 at the end of a
6000-word run in the scratch Verilator harness with an idealised eye.

## Cause

The first checker counted errors only after it had synced, and it never syncs on a stream that is
not PRBS7. Any stream it could not follow therefore read as error-free.

## Fix

Errors now count while the checker searches as well, and a history of seven zeros counts as one
because PRBS7 never holds that many. A clean stream still reads 0, because its first word only
loads the history. The same faulty logic now reads 18504 errors at 0 ppm and 16061 at 100 ppm in
the same runs, and a scratch Icarus test of the checker alone counted one flipped bit as one error
and two more as two.

## Run

The scratch harness at 0 and 100 ppm with the fault applied to a copy of `rtl/`, before and after
the change, and the checker alone in Icarus.
