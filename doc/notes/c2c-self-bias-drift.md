# cml2cmos duty cycle drifting with a self-biased input

## What failed

The first cml2cmos AC-coupled the preamplifier output into an inverter that biased itself through
an rhigh resistor from its own output to its input. After 3.6 ns of a bench run the data clock had
a duty cycle of 46.4 % at tt and 44.6 % at ss. In a 12.6 ns run at tt the duty cycle had come back
to 49.6 %, and the clock edge had moved by 16 ps on the way.

## Cause

A self-biased inverter holds the average of its input at the average of its output, not at its
switching threshold. The clock at the inverter input is not symmetric about its average, and the
inverter output is clipped unevenly by the rails, so the bias point moves away from the operating
point once the clock runs. It then settles with the feedback time constant of several nanoseconds,
and until it has settled the threshold sits off the middle of the swing.

## Fix

A shorted replica of the first inverters sets the bias of both AC-coupled inputs through rhigh.
The bias no longer depends on the waveform, so it is right from the operating point on. Both the
true and the complement path are built this way, and their outputs are tied by cross-coupled
inverters, which averages the duty errors of the two paths. The data clock now stays within
50 +- 1.5 % at every corner, and a 3.6 ns run agrees with a 12.6 ns run within 2 ps.

## Run

One-code runs of the pi bench at tt and ss with the waveforms written out, 3.6 ns against 12.6 ns.
