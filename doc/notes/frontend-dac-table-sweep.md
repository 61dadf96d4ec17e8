# DAC table sweep fell back to gmin stepping on every code

## What failed
The model's DAC table first came from one nested DC sweep, the photocurrent from -40 to 130 uA
inside the code from 0 to 255, reading where stage 1's output crosses zero. At tt it took 6 minutes
of CPU for one corner, where the model bench has a few minutes for all its block runs. The
crossings also scattered by up to 0.4 uA (0.37 mV at the TIA output) against a finer sweep.

## Cause
Each time the inner sweep jumped back from 130 to -40 uA, Newton failed within the default DC
iteration limit and ngspice fell back to gmin stepping, about a second a code (250 times in the
log). Putting the code inside instead made every point a code step, and those cost 0.3 s each.
The scatter came from the default reltol of 1e-3, which lets stage 1's output (near 0.7 V)
settle anywhere within 0.7 mV, while it moves only 2.4 mV a microampere.

## Fix
One DC sweep of a single index steps through every code in turn, four inputs a code around the
straight line through the thresholds of codes 0 and 255, in a serpentine order, so each point
moves either the input by 8 mV or the code by one. The inputs come from a behavioural source in
series with the TIA output, as in the postamp bench, and the TIA's own DC transfer turns each
threshold into a photocurrent. The deck raises itl2 to 500 and sets reltol to 1e-5. The two runs
take 40 s at tt, and codes 0, 31, 32, 63, 64, 127, 128, 191, 192 and 255 agree within 0.02 mV
with a 0.05 mV sweep of the final output.

That sweep of all 256 codes still took 2 and 3 minutes at ss_cold and ff, where about a third of
the code steps fell back to gmin stepping even with the higher iteration limit. Since then only
codes 0 to 3, every fourth code and code 255 are measured (68 codes), and the others are filled in
with the low bits' weights from codes 0 to 4. Against the full tables of the four corners the fill
stays within 0.04 mV (0.007 mV at tt, ss_cold and ff, 0.035 mV at ss near code 247). The front-end
runs at ff then took 95 s of CPU, of which the DAC sweep took 73.

At ss_cold the sweep of 68 codes still took 120 s, because one step needed source stepping after
dynamic and true gmin stepping had failed. The codes are now taken in Gray order (codes 0 to 3,
then the multiples of four by the Gray code of their quarter), so each step switches one bit of the
DAC instead of up to seven. The sweep then takes 37 s at ss_cold, 69 s at ff and 13 s at tt, and the
tables agree with those of the binary order within 0.0003 mV.

## Runs
Hand runs of `python/quelor/frontend.py` at tt, ss_cold and ff on the corner's header and cells
from `signoff sim`, and the full tables of the first `make params` runs at tt, ss, ss_cold and ff.
