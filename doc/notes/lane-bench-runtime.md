# Lane bench run time

The first lane runs took about 9 s of CPU for every nanosecond simulated, so a 150 ns lane would
have needed over 20 minutes, and the code search alone took ten.

Cause: three things added up. The transient step was 2 ps, which ngspice also took as its largest
internal step. The photocurrent PWL had a point every 5 ps, and each point is a breakpoint. And
every stand-in built on XSPICE (slicer, demux) makes ngspice cut its truncation tolerance to 1 for
the whole circuit ("Reducing trtol to 1 for xspice 'A' devices" in the log). The code search also
ran the whole lane for every DAC operating point, where gmin stepping on the latches and flip-flops
took about a minute each.

Fix: the PWL is sampled every 20 ps, which the fibre's 108 ps sigma leaves smooth, and the
transient step is 10 ps, with ngspice taking smaller steps on the clock edges. The DAC search and
the eye scan run on the front end alone, and the clock-edge runs on the data clock path alone, so
the code search takes about a minute at tt (run of `benches/lane.py` at tt with every cell on
transistors).
