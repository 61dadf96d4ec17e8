# Clock stuck low with the bias stand-in

The first lane run with the real interpolator and cml2cmos held the data clock low after 1 ns,
and the code search stopped with "no data clock edge at code 0".

Cause: the bias stand-in only loaded its reference pin. Its outputs were left open, so the
interpolator, cml2cmos and the TIA had no bias current at all.

Fix: the stand-in sources 50 uA into every output, as the real bias cell does. The same run then
found its codes and carried the pattern.
