# Spacing runs spent half their time in failed gmin stepping

## What failed
The pi bench's spacing runs at 3.2 Gb/s solve lane32's clock section at eight codes, one transient
a code, each from its own operating point. At every code dynamic and true gmin stepping failed
before source stepping found the operating point, so each code took about 95 CPU seconds at tt, of
which the 3.7 ns transient took about 40. The bench cost 920 CPU seconds a corner in the
clean-clone CI run of a0d5389.

## Fix
A first run solves code 0's operating point as before and writes its node voltages, and the spacing
runs start every code from them as nodesets, with plain Newton iteration allowed and gmin stepping
switched off (`option gminsteps=0`). Code 0 then converges at once, and the other codes go from
Newton straight to source stepping. A hand run of code 16 alone took 47 CPU seconds this way against
91 with the stepping as it was.

## Result
signoff sim of bench pi at tt and ss_cold (build/lead-pi32-tt, build/lead-pi32-ssc): 613 CPU seconds
at tt, spacing 5.973 ps at code 48 against 5.962 before, and 5.497 ps at ss_cold against 5.50. The
code sweep's figures are unchanged (INL 2.46 degrees, no reversal).
