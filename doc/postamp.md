# Postamplifier, offset DAC and bias mirrors

The postamplifier takes the TIA output (`inn`) and the filtered replica (`inp`) and brings a 6 to 10 mVpp signal up to the 150 to 200 mVpp the slicers need. It has three resistor-loaded NMOS differential stages, DC-coupled, all from one cell (`pa_stage`). An 8-bit current-steering DAC (`pa_dac`) sets the decision threshold by pulling current out of the stage-1 loads. Every stage and the DAC take a 50 uA bias from the bias block (`bias`), which mirrors the bench's 50 uA reference.

## Gain stage

Each stage is an NMOS pair with a mirrored tail, rppd loads and a PMOS bleed. The load drop is held near 0.29 V so that every output can feed the next pair, and at that drop a plain resistor load gives only about 9 dB. The bleed therefore supplies 0.35 mA of the 0.95 mA per side, which lets the loads be 520 Ohm for the same drop. Cross-coupled cap_cmim (48 fF, about 2.5 times Cgd) from each input to the output of the same sign cancel the Miller capacitance, so the next stage looks almost capacitance-free. The kit's overlap capacitance is large, and without the neutralization the three stages stay below 2.1 GHz at ss.

Stage 1 is the same cell with `first=1`. The TIA holds its output at 0.70 to 0.78 V over the corners, and the 40 um pair needs 0.6 to 0.7 V of VGS, which would leave the tail with almost no voltage. With `first=1` the pair doubles to 80 um (VGS near 0.5 V), a 50 Ohm rppd sits between two split tails to linearize the DAC range, and the neutralization caps shrink to the kit's minimum because in stage 1 they only slowed the output. In stages 2 and 3 the same split tails are joined by 5 Ohm.

| device | size | reason |
|---|---|---|
| input pair | 40 um (80 um in stage 1), L = 0.13 um, 4 um fingers | 24 uA/um for gm/Id near 10 at the 0.29 V drop |
| tails | 2 x 19 units of 16/1 um | 0.95 mA a side, 1 um long so the ratio holds at 0.15 to 0.4 V |
| loads | rppd 3 x 5.69 um, 520 Ohm | 0.55 mA at 0.29 V |
| bleed | 32 x PMOS 1/0.13 um a side | 0.35 mA, short because only 0.3 V is left across it |
| neutralization | cap_cmim 5.6 x 5.6 um (1.14 um in stage 1) | 2.5 times Cgd of the 40 um pair |
| degeneration | rppd 4 x 0.5 um, 50 Ohm (5 Ohm with m = 10) | keeps stage 1 linear over the DAC range |

The level above (`cells/postamp.spice`) wires the three stages in a row with the DAC on the stage-1 outputs and puts 5 fF on each side of each inner node for 25 um of Metal2. The outputs carry no wire load of their own, because the lane adds the run to the slicers. The postamplifier and noise benches take the load from the rate file that each configuration includes (`slicer_loads` inputs at 8 fF, a 6 um StrongARM input pair, plus `slicer_wire`). That is 62 fF a side at 2 Gb/s (four slicers and 30 fF) and 124 fF in the 3.2 Gb/s variant (eight slicers and 60 fF). The level's `drive` parameter goes to stage 3 alone and is 1 at 2 Gb/s (see below).

## Offset DAC

Every bit has 2^i unit sources (1/2 um, 1.72 uA each) under unit cascodes (1/0.5 um) and a switch pair that steers the current to `outp` when the bit is 1 and to `outn` when it is 0. A larger code pulls more from `outp`, so the postamplifier needs a larger `inp - inn`, that is a larger `ref - out`, before it says 1. PMOS sources put 213 units into `outn` and 41 into `outp`. That returns the 255 steered units to the loads, so the stage-1 common mode does not move with the code, and the difference of 172 units is the offset that puts code 0 near -19 mV. The reference diode is cascoded like the bits, and the switch sizes are chosen so every cascode node sits near 0.4 V, which keeps the binary weights within 2 %.

The threshold referred to the TIA output is the step times the code less an offset of about 45 codes. The step is twice the unit current over the stage-1 transconductance, so it is smallest at the cold corners, where gm is highest, and it grows by 15 % (ff) to 33 % (ss) from the bottom to the top code as the degenerated pair compresses.

| code | tt (mV) | ss (mV) | ss_cold (mV) | ff (mV) |
|---|---|---|---|---|
| 0 | -18.8 | -18.9 | -19.5 | -18.2 |
| 40 | -1.8 | -1.2 | -3.2 | -2.3 |
| 64 | 8.5 | 9.5 | 6.6 | 7.3 |
| 128 | 36.1 | 38.5 | 33.1 | 33.1 |
| 192 | 64.5 | 68.5 | 60.4 | 59.7 |
| 255 | 93.9 | 100.2 | 88.8 | 87.1 |
| first code at or above 10 mV | 68 | 66 | 73 | 71 |

For example, a 10 mV threshold, the balance of 10 uA of average light on a 1 kOhm TIA, takes code 68 at tt and code 73 at ss_cold.

## Bias mirrors

The reference current goes into a 10-unit NMOS diode (4/8 um units, 0.43 V at tt). One unit copies 5 uA into a PMOS diode, and each output is ten PMOS units of 8/4 um. The PMOS diode is 2.5 % wider than an output unit to centre the spread over the corners. Cascodes do not fit, because at ss a 0.75 V load leaves 0.39 V for the source. The long devices hold each output within 1 % over the 0.4 to 0.75 V pin range.

| corner | output at 0.4 V (uA) | output at 0.75 V (uA) | iref pin (V) | block current with iref (uA) |
|---|---|---|---|---|
| tt | 50.3 | 49.9 | 0.43 | 508 |
| ss | 49.2 | 48.7 | 0.47 | 498 |
| ss_cold | 49.3 | 48.7 | 0.47 | 498 |
| ff | 51.8 | 51.4 | 0.40 | 522 |

## Results

The figures below come from `signoff sim signoff/quelor.toml postamp` at each corner, with the TIA
from its extracted layout and the postamplifier, DAC and bias cell from their schematics. The TIA
drives stage 1 at 10 uA of average light, so the input common mode is the TIA's own. Gain and
bandwidth are taken with the output balanced at code 40.

The threshold of a code is the input `inp - inn` at which the postamplifier output crosses
zero. The extracted TIA's 450 finger devices made a nested sweep of every code take over 30
minutes at ss_cold, so the bench reads the end codes in one short sweep and then walks every
code in one serpentine sweep of an index, with twelve points a code. Six of them take the DAC from
the previous code, with the bits that change ramped in steps of a sixth of vdd and the DAC's
inverter outputs held at the complement of their bits. The other six are inputs at 3 mV about the
line through the end codes. Without the ramp and the hold, Newton could not step to a code that
changes three or more bits at the cold corners, and ngspice fell back to its transient operating
point (`doc/notes/postamp-bench-operating-point.md`). During both sweeps the postamplifier's
inputs are held at the TIA's own levels from the first operating point and the TIA is switched
off. The TIA drives stage 1 again for the gain and bandwidth. The DAC figures agree with a nested
0.5 mV sweep within 5 uV at tt, ss and ff (`doc/notes/postamp-bench-extracted-tia.md`), and the
ramp and hold moved no DAC figure by more than 0.01 uV. A corner takes 1.2 to 1.4 minutes.

| corner | gain (dB) | bandwidth (GHz) | peaking (dB) | input CM (V) | output CM (V) | supply (mA) |
|---|---|---|---|---|---|---|
| tt | 28.7 | 2.26 | 0.01 | 0.710 | 0.912 | 5.90 |
| ss | 28.7 | 2.18 | 0.01 | 0.721 | 0.845 | 5.53 |
| ss_cold | 31.9 | 2.28 | 0.19 | 0.775 | 0.857 | 5.25 |
| ff | 29.2 | 2.29 | 0.01 | 0.703 | 0.981 | 6.30 |

| corner | code 0 (mV) | code 255 (mV) | smallest step (mV) | largest step (mV) | monotonic |
|---|---|---|---|---|---|
| tt | -18.78 | 94.33 | 0.417 | 0.487 | yes |
| ss | -18.86 | 99.37 | 0.395 | 0.529 | yes |
| ss_cold | -19.50 | 88.10 | 0.395 | 0.468 | yes |
| ff | -18.23 | 88.78 | 0.395 | 0.457 | yes |

Supply is the postamplifier and the DAC, without the 50 uA bias currents. The stage-1 tail sits at 0.16 to 0.18 V over the corners.

## Last stage at 3.2 Gb/s

In the 3.2 Gb/s variant stage 3 drives eight slicer inputs and 60 fF of wire, twice the 2 Gb/s load. The `drive` parameter of `pa_stage` scales the stage for it. With drive D the tails and bleeds get D times as many units off the same 50 uA reference (rounded to whole units), and the pair fingers, the loads, the degeneration and the neutralization caps get D times as wide. The transconductance grows with D at the same current density and the load resistance falls by D, so the gain and the 0.29 V load drop stay where they are. The stage's own output capacitance also grows with D, but the slicer load does not, so the output pole moves up. Stage 2 sees D times the input capacitance of stage 3, which the neutralization keeps small.

The front end (photocurrent to slicer input) is slowest at ss. We swept the drive on the noise bench with the variant's eight loads. Unscaled, the front end keeps 1.23 GHz at ss, which is only 2 % above the variant's 1.2 GHz budget, and the postamplifier's own wiring is not drawn yet (extraction cost the TIA 2 to 6 % of its bandwidth).

| drive at ss | 1 | 1.2 | 1.25 | 1.3 | 1.4 | 1.5 |
|---|---|---|---|---|---|---|
| front-end bandwidth (GHz) | 1.228 | 1.309 | 1.327 | 1.342 | 1.376 | 1.407 |

For comparison, the 2 Gb/s front end with four loads has 1.319 GHz at ss. We chose `pa_drive=1.25` (in `benches/rate3g2.spice`). It gives the variant the same front end at ss as the 2 Gb/s lane, 10 % above the budget. Beyond it each 0.1 of drive buys about 0.03 GHz for another 0.2 mA, because the TIA sets the rest of the response, and the whole-band noise at the slicer input grows with the bandwidth. At drive 1.25 the tails have 24 units a side (19 at drive 1) and the bleeds 40 (32).

The figures below come from `signoff sim signoff/quelor32.toml postamp --corner C` and `signoff sim signoff/quelor32.toml noise --corner C` at each corner, on the working tree of 21 December 2026 over commit 0808f04, with the TIA from its extracted layout and the postamplifier, DAC and bias cell from their schematics. The columns at drive 1 and the sweep above are the same decks run by hand with ngspice, with the rate file's line replaced by the same parameters at the other drive.

| corner | front-end bandwidth, drive 1 / 1.25 (GHz) | front-end transimpedance, drive 1 / 1.25 (dBOhm) | postamplifier gain, drive 1 / 1.25 (dB) | postamplifier bandwidth, drive 1 / 1.25 (GHz) | postamplifier peaking at 1.25 (dB) | supply, drive 1 / 1.25 (mA) |
|---|---|---|---|---|---|---|
| tt | 1.463 / 1.546 | 87.60 / 87.72 | 28.72 / 28.84 | 1.90 / 2.07 | 0.01 | 5.89 / 6.38 |
| ss | 1.228 / 1.327 | 88.29 / 88.41 | 28.65 / 28.77 | 1.83 / 1.99 | 0.01 | 5.52 / 5.97 |
| ss_cold | 1.475 / 1.585 | 91.53 / 91.65 | 31.89 / 32.01 | 1.93 / 2.08 | 0.45 | 5.24 / 5.67 |
| ff | 1.720 / 1.785 | 87.20 / 87.33 | 29.18 / 29.30 | 1.92 / 2.08 | 0.01 | 6.29 / 6.81 |

The front end shows no peaking at any corner at drive 1.25. The gain rises by 0.12 dB and the output common mode falls by 5 mV, which is about what the rounding gives, since 24 tail units for 23.75 put 1.7 % more current into the loads. The DAC figures do not move. The drive costs 0.49 mA at tt (0.43 to 0.52 mA over the corners), which is 0.18 pJ/bit at 3.2 Gb/s on 1.2 V.

### Noise in the variant

The noise bench prints `input_ua_rms_3g2`, the input-referred noise integrated to 3.2 GHz that the variant's input_noise row reads (at most 1.6 uA rms). Beside it the bench prints the output noise at the slicer input over the whole band (100 kHz to 50 GHz) and refers it to the input by the front end's transimpedance at 1 MHz (`input_ua_rms_output_referred`). Most of the power of the 3.2 GHz input-referred figure lies above the front end's corner, where the slicer never sees it, so the model takes the second figure as its front-end noise. Integrating to 100 GHz instead of 50 GHz moves it by less than 0.01 %.

| corner | input noise to 3.2 GHz (uA rms) | output noise, whole band (uV rms) | referred to the input (uA rms) |
|---|---|---|---|
| tt | 1.110 | 10595 | 0.436 |
| ss | 1.458 | 11209 | 0.426 |
| ss_cold | 1.024 | 14615 | 0.382 |
| ff | 0.858 | 10095 | 0.434 |

These are from the same noise runs at drive 1.25. Because every source reaches the slicer input through the output node, the load and the drive barely move the input-referred figure (1.455 uA rms at ss with drive 1). At 2 Gb/s the same bench gives 0.541 uA rms to 2 GHz and 1.102 to 3.2 GHz at tt (`signoff sim signoff/quelor.toml noise --corner tt`), as before the drive went in.

## Open points

The gain is 28.7 dB at tt against the 30 dB plan and the bandwidth is 2.18 GHz at ss against 2.5 GHz. The gain is set by the 0.29 V load drop and the bandwidth by the kit's overlap capacitance, and 0.6 mA of the 6.5 mA budget is still unused. The output common mode follows vdd and reaches 0.98 V at ff, above the 0.95 V the slicers were sized for. Stage 1 presents about 120 fF at the TIA output (tt, 0.1 to 1 GHz), and with `first=1` in the TIA bench the TIA bandwidth at ss falls from 1.70 to 1.47 GHz. The variant's drive was chosen on the schematic postamplifier, so once the postamplifier is drawn, the front end at ss must be checked against 1.2 GHz again.
