# Crossed corners

The locked corners (tt, ss, ss_cold and ff) move the passives with the transistors, wcs with ss and bcs with ff, and they put the fast corner cold at the high supply. The specification allows 1.14 to 1.26 V and -40 to 85 C, and rppd and cap_cmim can land at either end whatever the transistors do. Before the corners count as closed, we run the shortest bench of each block once at the crossings that this range allows. CI never runs them, and every figure on this page is from the schematic with estimated wire loads.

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

1. `tools/crossed.py` reads `signoff/quelor.toml` and the locked limits it includes and writes `build/crossed/quelor_crossed.toml`. It keeps the kind, the kit, the cells and the spice settings, puts in the crossed corners in place of the locked ones, and copies the benches tia, noise, postamp, pi, timing and slicer with every row they print, locked or project, with its limit as written. Rows held at named corners (such as slicer_decision at ss) or run on mismatch samples are left out.
2. `signoff validate` checks that configuration.
3. `signoff sim` runs those benches at every crossed corner with two cores, into `build/sim-crossed`, and leaves its tables in `build/sim-crossed/spec`.

The target fails when a row is missed or goes unmeasured, as the DAC rows do now at two corners.

We generate a configuration rather than drive the decks by hand, because signoff then builds each corner's model header and cell netlists exactly as CI does and judges the same rows. It has to be generated. A configuration cannot override the locked corners it includes, and a copy under `signoff/` would be run by CI, which runs every configuration there. Generating it from the project's own file keeps the benches and limits in step when they change.

## Results

Every figure below is from the schematic, run by `make crossed` into `build/sim-crossed` (one run of each bench at each corner). The limits are the specification's rows and the project's rows as they stand in `signoff/quelor.toml`.

| corner | transimpedance (dBOhm) | bandwidth (GHz) | peaking (dB) | input noise (uA rms) | DAC at code 0 (mV) | DAC at code 255 (mV) | smallest DAC step (mV) |
|---|---|---|---|---|---|---|---|
| limit | at least 56 | at least 1.2 | at most 1 | at most 0.7 | at most -15 | at least 80 | at least 0.37 |
| ss_cold_bcs | 57.90 | 2.03 | 0 | 0.467 | -20.5 | 85.2 | 0.386 |
| ss_hot_bcs | 57.88 | 1.76 | 0 | 0.607 | -20.3 | 96.6 | 0.388 |
| ss_cold_high | 59.86 | 2.01 | 0 | 0.432 | failed | failed | failed |
| ff_hot_low | 58.13 | 1.77 | 0 | 0.587 | -18.4 | 100.7 | 0.417 |
| ff_hot_low_wcs | 60.09 | 1.40 | 0 | 0.567 | -17.0 | 104.0 | 0.425 |
| ff_cold_wcs | 59.94 | 1.98 | 0 | 0.437 | -17.1 | 92.2 | 0.404 |
| sf_hot_low | 58.92 | 1.61 | 0 | 0.591 | -18.0 | 100.5 | 0.400 |
| fs_cold_low | 58.93 | 1.92 | 0 | 0.458 | failed | failed | failed |

| corner | interpolator INL (deg) | reversals | smallest step (ps) | largest step (ps) | demux setup margin (ps) | trim step (mV) | trim span (mV) | slicer decision (ps) |
|---|---|---|---|---|---|---|---|---|
| limit | at most 20 | 0 | at least 9 | at most 25 | at least 0 | 0.4 to 1.2 | beyond -20 and +20 | at most 400 |
| ss_cold_bcs | 5.85 | 0 | 12.18 | 22.23 | 176 | 0.718 | -22.4, +22.8 | 372 |
| ss_hot_bcs | 3.14 | 0 | 14.08 | 16.89 | 168 | 0.864 | -26.8, +27.6 | 319 |
| ss_cold_high | 3.71 | 0 | 14.02 | 17.55 | 435 | 0.819 | -25.6, +26.0 | 258 |
| ff_hot_low | 1.97 | 0 | 13.80 | 16.88 | 419 | 1.079 | -31.6, +36.4 | 189 |
| ff_hot_low_wcs | 2.64 | 0 | 13.35 | 19.44 | 419 | 1.016 | -30.0, +34.0 | 193 |
| ff_cold_wcs | 2.64 | 0 | 13.55 | 17.27 | 607 | 0.991 | -28.8, +33.6 | 161 |
| sf_hot_low | 2.12 | 0 | 14.30 | 17.30 | 325 | 0.914 | -28.4, +29.2 | 246 |
| fs_cold_low | 2.15 | 0 | 14.22 | 16.77 | 287 | 0.832 | -24.4, +28.0 | 276 |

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

Every row that ran is met at every crossing. The two postamp runs marked failed did not finish. At ss_cold_high the threshold sweep stopped at code 232 and at fs_cold_low at code 176, each with "Timestep too small" on the bias reference node `iref` after the direct solve, gmin stepping, source stepping and the transient operating point had all failed at one point of the sweep. Up to those codes the thresholds rise monotonically by 0.40 to 0.45 mV a code, and at ss_cold_high code 231 sits at 77.6 mV, so code 255 would land near 88 mV by the same steps. This is a convergence failure of the bench at the cold crossings, the same one that makes the sweep fall back to the transient operating point at the locked ss_cold and ff corners (`doc/notes/pa-dac-startup-loop.md`). No row is shown to be missed, but the DAC rows stay unmeasured at these two corners until the bench runs there. A hand run of the same ss_cold_high deck with ideal 50 uA sources on the bias pins, as the bench had them before, did finish (code 255 at 88.3 mV, smallest step 0.400 mV, 16 transient fallbacks), so the DAC rows hold at ss_cold_high on that evidence. Which deck gets through is not robust, though. The ideal-source deck with the current DAC stopped at code 244 at the locked ss_cold corner, where the bench as committed finishes.

The margins that shrink most are these:

- The TIA bandwidth is lowest with fast transistors, hot, at the low supply and with slow passives (ff_hot_low_wcs, 1.40 GHz). That is below the locked ss corner (1.47 GHz), so the slow corner is not the worst case for bandwidth.
- The largest interpolator step reaches 22.2 ps at ss_cold_bcs against 25 ps, where the locked corners stay below 19.1 ps.
- The slicer decision takes 372 ps at ss_cold_bcs against the 400 ps that the timing bench assumes.
- The trim span shrinks to -22.4 and +22.8 mV at ss_cold_bcs against 20 mV.
- The postamplifier gain drops to 25.0 dB at ss_hot_bcs and 25.2 dB at ff_hot_low, 3.5 to 3.7 dB under tt. The hot corners with bcs passives are the only ones this low, and the 10 % lower rppd alone would explain less than 1 dB, so the cause still has to be traced. The slicer input swing falls with the gain, which only the lane at such a corner would judge.

The noise bench holds the DAC at code 66 at every corner, which leaves up to 117 mV of offset at the slicer input at the crossings (ff_hot_low_wcs). A hand run of the same deck at code 56, 6 mV from balance, gave 0.568 instead of 0.567 uA rms, so the offset does not bias the noise figure.

The timing bench has no rppd or cap_cmim, so ff_hot_low and ff_hot_low_wcs give the same figures.

## Run time

On two cores the whole set took about 55 minutes. Per corner the tia and noise benches take seconds, the slicer bench 100 to 125 CPU seconds, and the interpolator sweep, the timing bench and the postamp bench a few minutes each.
