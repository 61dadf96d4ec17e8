# Trim ramp window of the variant's slicer at ff

The model bench's block runs find the slicer's threshold at trim codes 0, 32 and 63 on ramps whose
windows held every step from 0.4 to 1.2 mV a code. In the 3.2 Gb/s block runs at ff the threshold at
code 63 lay above that window (the ramp from 8.4 to 41.2 mV never flipped the decision), so the
whole model bench failed there, and with it the quarter-rate lane's own block runs at ff. The windows
now hold steps up to 1.6 mV a code (`STEP_RANGE` in `python/quelor/slicerruns.py`), which costs a
few more clock periods a ramp. All four corners of both rates then wrote their parameter sets.
