# Held-clock lane's operating point on the lane's own flops

## What failed

With the demuxes and div2 on our own flop, the held-clock 2 Gb/s lane that the supply runs start
from found no operating point at ss: dynamic gmin, true gmin and source stepping failed, and so did
the transient operating point (the lane bench's most-sensitive-frequency search at ss, working tree
of 2026-12-21). Giving that deck the front end's starting guesses on the lane's nodes, as the
quarter-rate lane's operating point has them, made it converge by gmin stepping. In the clean-clone
CI run of commit 097c21c every row passed with the guesses always on, but the planted supply fault,
which moves the TIA ahead of its supply filter, then found no operating point at ff, so the fault
was not caught.

## Cause

The guesses place the TIA's and postamplifier's bias lines near their values on the filtered
supply. With the TIA on vdda directly its nodes sit elsewhere at ff, and the guesses start Newton
further away than a cold start does. Without them the lane's own flops, bistable at held clocks,
left the ss solution out of reach of every stepping method.

## Fix

`quelor.supplyruns.operating_point` solves the deck as it is first and retries with the guesses
only if ngspice fails. The held-clock lane at ss then converges on the second try (0.1152 uA/mV,
as before), and the faulted copy at ff converges on the first and misses supply_rejection with
0.2754 uA/mV, so the fault is caught there again (`signoff sim ... supply --corner ss` and
`--corner ff` on a patched copy, working tree of 2026-12-21).
