# pi32 bench cost

The first version of the 3.2 Gb/s pi bench swept both interpolators of the data pair (they share
the bias output `ibpid`) through 128 codes in one 163 ns transient, and then ran the eight
spacing codes with all four interpolators and the eight slicers. The sweep alone took 7 CPU
minutes at tt (run `build/sim-pi32-tt-a`), about twice the device count times points of the
2 Gb/s sweep.

The sweep now holds the data interpolator alone, with a copy of the quadrature interpolator's bias
diode on `ibpid` so that the line still splits as in the lane. The quadrature interpolator is the
same cell on rotated inputs, and the spacing runs still hold all four. At tt the sweep then takes
about 3 CPU minutes and the eight spacing codes about 8, 663 CPU seconds for the bench (run
`build/sim-pi32-tt`, working tree on 2026-12-21, schematic).

Most of a spacing code's minute goes into its operating point. Plain gmin stepping fails on the
four cml2cmos latches and the eight slicers at every corner, and ngspice falls back to source
stepping. We tried stepping the eight codes in one transient from a single operating point, each
code held two periods and read in the second (run `build/sim-pi32-tt-b`). It cut the bench to
392 CPU seconds but did not settle. From their own operating points the data and edge instants of
a code agree within 0.01 ps, because the two paths are the same circuit 45 degrees apart, while a
period after a step they differed by up to 4.6 ps, and the spacing figure moved by up to 2.5 ps.
The bench therefore keeps one operating point and one 3.7 ns transient a code.

At ss_cold the operating point of the spacing deck failed even with source stepping at codes 0 and
32 (run `build/sim-pi32-ss_cold`). The deck now carries the lane's 1 TOhm shunt
(`.options rshunt=1e12`), with which code 0 converged by source stepping in 42 CPU seconds.
