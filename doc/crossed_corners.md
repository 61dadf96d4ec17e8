# Crossed corners

The locked corners (tt, ss, ss_cold and ff) move the passives with the transistors, wcs with ss and bcs with ff, and they put the fast corner cold at the high supply. The specification allows 1.14 to 1.26 V and -40 to 85 C, and rppd and cap_cmim can land at either end whatever the transistors do. Before the corners count as closed, we run the shortest bench of each block once at the crossings that this range allows. CI never runs them. As at the locked corners, the TIA is simulated from its extracted layout and every other block from its schematic with estimated wire loads.

## Corners

| corner | MOS | vdd (V) | temp (C) | rppd and cap_cmim | what it crosses |
|---|---|---|---|---|---|
| ss_cold_bcs | ss | 1.14 | -40 | bcs | slow and cold transistors with low resistance and capacitance |
| ss_hot_bcs | ss | 1.14 | 85 | bcs | slow and hot transistors with low resistance and capacitance |
| ss_cold_high | ss | 1.26 | -40 | wcs | slow and cold at the high supply |
| ff_hot_low | ff | 1.14 | 85 | bcs | fast and hot at the low supply |
| ff_hot_low_wcs | ff | 1.14 | 85 | wcs | fast and hot at the low supply, with high resistance and capacitance |
| ff_cold_wcs | ff | 1.26 | -40 | wcs | fast and cold with high resistance and capacitance |
| sf_hot_low | sf | 1.14 | 85 | typical | slow NMOS and fast PMOS, hot at the low supply |
| fs_cold_low | fs | 1.14 | -40 | typical | fast NMOS and slow PMOS, cold at the low supply, where the PMOS mirrors have least headroom |

The HBT corner follows the passives and bears on nothing here.

## Running them

`make crossed` does three things:

1. `tools/crossed.py` reads `signoff/quelor.toml` and the locked limits it includes and writes `build/crossed/quelor_crossed.toml`. It keeps the kind, the kit, the cells, the layout keys of the drawn cells and the spice settings, puts in the crossed corners in place of the locked ones, and copies the benches tia, noise, postamp, pi, timing and slicer with every row they print, locked or project, with its limit as written. Rows held at named corners (such as slicer_decision at ss) or run on mismatch samples are left out.
2. `signoff validate` checks that configuration.
3. `signoff sim` runs those benches at every crossed corner with two cores, into `build/sim-crossed`, and leaves its tables in `build/sim-crossed/spec`.

The target fails when a row is missed or goes unmeasured.

We generate a configuration rather than drive the decks by hand, because signoff then builds each corner's model header and cell netlists exactly as CI does and judges the same rows. It has to be generated. A configuration cannot override the locked corners it includes, and a copy under `signoff/` would be run by CI, which runs every configuration there. Generating it from the project's own file keeps the benches and limits in step when they change.

## Results

Every figure below is from one `make crossed` run into `build/sim-crossed` (one run of each bench at each corner), with the benches and cells of this commit and the TIA from `build/gds/tia.gds`. The limits are the specification's rows and the project's rows as they stand in `signoff/quelor.toml`. Every row was met at every crossing.

| corner | transimpedance (dBOhm) | bandwidth (GHz) | peaking (dB) | input noise (uA rms) | DAC at code 0 (mV) | DAC at code 255 (mV) | smallest DAC step (mV) |
|---|---|---|---|---|---|---|---|
| limit | at least 56 | at least 1.2 | at most 1 | at most 0.7 | at most -15 | at least 80 | at least 0.37 |
| ss_cold_bcs | 57.90 | 1.90 | 0.66 | 0.480 | -20.5 | 85.2 | 0.386 |
| ss_hot_bcs | 57.88 | 1.67 | 0.15 | 0.631 | -20.3 | 96.6 | 0.389 |
| ss_cold_high | 59.86 | 1.91 | 0 | 0.443 | -19.5 | 88.6 | 0.402 |
| ff_hot_low | 58.13 | 1.70 | 0 | 0.606 | -18.4 | 100.7 | 0.417 |
| ff_hot_low_wcs | 60.09 | 1.46 | 0 | 0.590 | -17.0 | 104.1 | 0.425 |
| ff_cold_wcs | 59.94 | 1.92 | 0 | 0.445 | -17.1 | 92.2 | 0.404 |
| sf_hot_low | 58.92 | 1.57 | 0 | 0.616 | -18.0 | 100.5 | 0.400 |
| fs_cold_low | 58.93 | 1.83 | 0.02 | 0.470 | -19.4 | 88.6 | 0.396 |

| corner | interpolator INL (deg) | reversals | smallest step (ps) | largest step (ps) | demux setup margin (ps) | trim step (mV) | trim span (mV) | slicer decision (ps) |
|---|---|---|---|---|---|---|---|---|
| limit | at most 20 | 0 | at least 9 | at most 25 | at least 0 | 0.4 to 1.2 | beyond -20 and +20 | at most 400 |
| ss_cold_bcs | 5.27 | 0 | 12.11 | 18.41 | 176 | 0.718 | -22.4, +22.8 | 372 |
| ss_hot_bcs | 3.14 | 0 | 14.11 | 16.92 | 168 | 0.864 | -26.8, +27.6 | 319 |
| ss_cold_high | 3.67 | 0 | 14.03 | 17.59 | 435 | 0.819 | -25.6, +26.0 | 258 |
| ff_hot_low | 1.91 | 0 | 13.90 | 16.91 | 419 | 1.079 | -31.6, +36.4 | 189 |
| ff_hot_low_wcs | 2.62 | 0 | 13.35 | 19.41 | 419 | 1.016 | -30.0, +34.0 | 193 |
| ff_cold_wcs | 2.61 | 0 | 13.60 | 17.24 | 607 | 0.991 | -28.8, +33.6 | 161 |
| sf_hot_low | 2.11 | 0 | 14.27 | 17.34 | 325 | 0.914 | -28.4, +29.2 | 246 |
| fs_cold_low | 2.15 | 0 | 14.52 | 16.65 | 287 | 0.832 | -24.4, +28.0 | 276 |

The postamplifier's own figures at code 40, from the same runs, are not rows but show how far the crossings move it.

| corner | gain (dB) | bandwidth (GHz) | peaking (dB) | supply (mA) |
|---|---|---|---|---|
| ss_cold_bcs | 28.4 | 2.18 | 0.01 | 5.31 |
| ss_hot_bcs | 25.0 | 2.11 | 0.02 | 5.57 |
| ss_cold_high | 32.7 | 2.37 | 0.52 | 5.61 |
| ff_hot_low | 25.2 | 2.16 | 0.01 | 6.15 |
| ff_hot_low_wcs | 28.7 | 2.24 | 0.01 | 6.12 |
| ff_cold_wcs | 32.7 | 2.43 | 0.22 | 6.25 |
| sf_hot_low | 26.7 | 2.18 | 0.01 | 5.76 |
| fs_cold_low | 30.2 | 2.24 | 0.01 | 5.68 |

## What the crossings show

Every row is met at every crossing. The postamp bench now runs at ss_cold_high and fs_cold_low, where its earlier nested sweep on the schematic TIA stopped on a convergence failure at code 232 and at code 176. Its DAC sweep ramps the bits of each code step and holds the DAC's inverters meanwhile (`doc/notes/postamp-bench-operating-point.md`), and at none of the eight crossings did a sweep point fail or an operating point need the transient fallback. The solves that start each analysis needed gmin stepping at most crossings and source stepping for the two operating points at ss_cold_bcs.

The margins that shrink most are these:

- The TIA bandwidth is lowest with fast transistors, hot, at the low supply and with slow passives (ff_hot_low_wcs, 1.46 GHz), just below the locked ss corner (1.48 GHz). The slow corner is not quite the worst case for bandwidth.
- The TIA peaks by 0.66 dB at ss_cold_bcs against 1 dB, where the locked corners peak by at most 0.64 dB (ff). On the schematic TIA the crossings showed no peaking, so the extracted layout's capacitance is what brings it.
- The slicer decision takes 372 ps at ss_cold_bcs against the 400 ps that the timing bench assumes.
- The trim span shrinks to -22.4 and +22.8 mV at ss_cold_bcs against 20 mV.
- The DAC reaches 85.2 mV at code 255 at ss_cold_bcs against 80 mV, and its smallest step there is 0.386 mV against 0.37 mV.
- The postamplifier gain drops to 25.0 dB at ss_hot_bcs and 25.2 dB at ff_hot_low, 3.5 to 3.7 dB under tt. The hot corners with bcs passives are the only ones this low, and the 10 % lower rppd alone would explain less than 1 dB, so the cause still has to be traced. The slicer input swing falls with the gain, which only the lane at such a corner would judge.

The interpolator's INL reaches 5.27 degrees at ss_cold_bcs and its largest step 19.41 ps at ff_hot_low_wcs, against 4.21 degrees and 19.07 ps at the locked corners. Both are far inside their limits.

The noise bench holds the DAC at code 66 at every corner, which leaves up to 117 mV of offset at the slicer input at the crossings (ff_hot_low_wcs). On the schematic TIA, a hand run of that deck at code 56, 6 mV from balance, gave 0.568 instead of 0.567 uA rms, so the offset does not bias the noise figure.

The timing bench has no rppd or cap_cmim, so ff_hot_low and ff_hot_low_wcs give the same figures.

## Run time

On two cores the whole set took 22 minutes. Each bench prints its own CPU seconds a corner: the tia bench 2.5 to 4, the noise bench 3 to 12, the timing bench 37 to 54, the slicer bench 45 to 60, the postamp bench 60 to 128 and the interpolator sweep 100 to 180.
