# Slicers alone drew other mismatch than in the whole front end

## What failed
The first decks of the slicers alone, built like the slicer bench with the bias ahead of the
slicers, gave the input pair of D0 a threshold shift (delvto) of -3.53 mV where the offset
bench's whole front end gave it +2.80 mV on the same seed. Thresholds from such a deck belong to
another sample and cannot be carried through the front end's DC sweep.

## Cause
The kit's mismatch libraries draw each device's width, length and threshold with agauss as
ngspice expands the instances, in the order in which they come in the deck. The offset deck held
the package, the supply network, the bias, the TIA and the postamplifier ahead of the slicers, so
the slicers' draws depended on every instance before them. Node names draw nothing.

## Fix
Every deck of a sample now begins, right after the models and cells, with the same slicer
section: the clock buffers, the data slicers and their first flops. The whole front end follows
it, and on the slicers alone only ideal supplies and the source network do. Every run prints the
threshold shift of both input transistors of every data slicer, and the bench stops unless they
agree exactly across all its runs, besides the check value of the front-end runs at the
reference codes. Decks with the front end first and the slicers first printed -3.53 and
+2.80 mV for the same transistor, and the slicer section alone printed +2.80 mV.

## Runs
Hand decks in build/offset-draws: the present offset deck, the same deck with the slicers first,
and the slicers alone, each printing @n.xd0.xinp.nsg13_lv_nmos[delvto] at tt, seed 1.
