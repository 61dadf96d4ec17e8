# Postamp bench: DAC sweep slowed by the extracted TIA

## What failed

Once the TIA had its layout key, the postamp bench in CI took 11 minutes at ss and 16 at tt, ran
past 25 at ff, and at ss_cold hit signoff's 30-minute time-out, so the DAC rows went unmeasured
there. On the schematic it took about 3.5 minutes a corner.

## Cause

Magic extracts every finger as its own device, so the TIA's 44 devices become about 450 and the
deck holds 557 MOS devices instead of 108. The DAC table was one nested DC sweep of 256 codes by
281 input steps of 0.5 mV. On a cut-down deck of 16 codes at tt the sweep took 57 s with the
extracted TIA and 12 s with the schematic one, almost all of it in device evaluation. At ss_cold
the DAC's points also need many Newton iterations, and each fallback to gmin or source stepping
now costs five times as much. KLU in place of the default solver gained nothing, and itl2 = 500
made tt slower without removing the fallbacks at ss_cold and ff.

## Fix

Attempts, each at the four corners:
1. Input step of 2 mV in the nested sweep: 2.3 times faster on the cut-down deck, still over
   13 minutes at ss_cold and ff.
2. A window sweep: the end codes from a short nested sweep, then one serpentine sweep of an index
   through every code, six inputs at 3 mV about the line through the end codes. tt took 1.6
   minutes, ss 3 and ff 12, and ss_cold still over 10.
3. The window sweep with the postamplifier's inputs held at the TIA's own levels from the first
   operating point and the TIA switched off during both sweeps. tt and ss took 1.5 minutes, ff 5
   and ss_cold 11.

The bench keeps the third. The DAC figures agree with the nested 0.5 mV sweep of the first CI run
on the extracted TIA within 5 uV at tt, ss and ff (that run timed out at ss_cold). A crossing
found outside its code's six points would be counted in dac_window_misses, and no DAC figure is
then printed.
