# Model's bound on a slicer's skew

The parameter check refused a slicer skew of one UI or more. The planted fault with the data-Q
interpolator on unrotated inputs moves D1 and D3 by one UI (-312.5 ps in the skew runs), so the
model bench would have stopped on the check instead of reporting errors, and a stopped bench is no
catch. A slicer a whole UI off its place is a wrong clock path the model must simulate, so the
bound is now half a data-clock period (2 UI at 3.2 Gb/s, 1 UI at 2 Gb/s). With D1 and D3 moved by
-312.5 ps on the tt set the model makes 83,118 errors in 10^6 bits.
