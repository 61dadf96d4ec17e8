# Slicers alone drew other mismatch than in the whole front end

## What failed
On the same seed, the offset deck as it was, with the front end ahead of the slicers, gave the input
transistor xinp of D0 a threshold shift (delvto) of -3.53 mV, and a deck of the slicers alone gave
it +2.80 mV. Thresholds from such a deck belong to another sample and cannot be carried through the
front end's DC sweep.

## Cause
The kit's mismatch libraries draw each device's width, length and threshold with agauss as ngspice
expands the instances, in the order in which they come in the deck. The offset deck held the
package, the supply network, the bias, the TIA and the postamplifier ahead of the slicers, so the
slicers' draws depended on every instance before them. Node names draw nothing.

## Fix
Every deck of a sample now begins, right after the models and cells, with the same slicer section:
the clock buffers, the data slicers and their first flops. The whole front end follows it, and on
the slicers alone only ideal supplies and the source network do. Every run prints the threshold
shift of both input transistors of every data slicer, and the bench stops unless they agree exactly
across all its runs. The front-end runs also print those of the postamplifier's first and last input
pairs. With the slicers first, the whole front end printed +2.80 mV for that transistor, as the
slicers alone did.

## Runs
Hand decks in build/offset-draws: the offset deck as it was, the same deck with the slicers first,
and the slicers alone, each printing @n.xd0.xinp.nsg13_lv_nmos[delvto] at tt, seed 1.
