# DAC cascode gate with a dead state

## What failed
The postamp bench's operating points were hard to find. At every corner the direct solve failed and ngspice needed gmin stepping, and at ss_cold the nested threshold sweep fell back to ngspice's transient operating point 20 times, the case that signoff notes. A power-up transient of the bench (supplies ramped from 0 to vdd in 1 us, bias from the bias block) showed a real fault behind part of it. At ss_cold the DAC sat with its cascode gate `casg` at 0.2 to 0.25 V and its `ib` pin pulled up to vdd for 2.6 us after the supply was up, and only then snapped to its operating point (casg 0.68 V, ib 0.44 V).

## Cause
In `pa_dac` the PMOS bias diode `pg` takes its current from five unit sources through a cascode (xbiascas) whose gate is `casg`, and `casg` is made by a diode fed from `pg` through xpcas. The two nodes close a positive loop, and the loop also holds with no current at all. Once `casg` is low, xrefcas is off, the 50 uA into `ib` has nowhere to go and `ib` rises to the rail, and the only way out is subthreshold leakage.

## Fix
A start-up trickle, xstart, a 0.15/10 um PMOS with its gate at vss, feeds 0.3 to 0.9 uA into the `casg` diode at every corner. That keeps `casg` near one threshold even with the loop off, so xbiascas conducts and the loop starts. At the operating point it raises `casg` by about 12 mV and leaves the copy into `pg` where it was (within 0.7 % of 5/29 of the reference at the four corners, before and after). In the power-up transient at ss_cold `casg` is now up at 1.6 us instead of 3.6 us, and `ib` never goes to the rail.

We also tried taking the cascode out of the `pg` branch, which breaks the loop as well. The uncascoded unit sources then see 0.4 to 0.55 V instead of 0.22 to 0.32 V, and the copy ran 4 to 15 % high, which would have moved the fixed PMOS offset by several millivolts at the TIA output.

The postamp bench now takes its bias from the bias block with a 50 uA reference, as the lane does, in place of five ideal 50 uA sources on the bias pins. With the new DAC it is also the only one of the decks we tried that finished at ss_cold.

## What is left

Nothing of this note. The fallbacks that remained after this fix, and the two crossed corners where
the sweep stopped, were traced to code steps that change several DAC bits at once and were fixed in
the bench (`postamp-bench-operating-point.md`).
