# Quarter-rate clock dummies on the wrong corner

## What failed

In lane32 at ss, code 31, the seven clocks after ckd landed 10.9 to 17.5 ps late against their
places, a spacing error of 13.9 ps against the 16 ps that sampling_spacing allows. The pi bench
printed 4.0 ps at the same corner, because it loaded all four clock buffers with equal ideal
capacitors. At ff the two agreed (6.0 against 5.8 ps).

## Cause

The data clock drives 43 flop clock pins and div2, which are MOS gates, while the other three
buffers carried cap_cmim dummies up to the same load at tt. cap_cmim follows the capacitor corner,
which is 10 % high at ss, so those three buffers ran later than the data clock there. The pi bench
could not see it, because its loads followed no corner at all.

## Fix

Each dummy is now one NMOS and one PMOS gate per clock net, sized to the flops' clock-pin gate area
(32.1 and 42.0 um on a true clock, 30.96 and 40.42 um on a complement), with source, drain and bulk
on the rail. They track the MOS corner as the flops do and add 12 devices to lane32. The clock
section became its own level, `cells/clocks32.spice`, so the pi bench's spacing runs and the
model's skew runs carry exactly the lane's clock section, with the same gate pair standing in for
the data clock's flops.
