# TIA and replica

The TIA is a shunt-feedback amplifier built on the topology of the published 1.8 V design
("2.5 Gb/s CMOS preamplifier for low-cost fiber-optic receivers", section 2). A cascoded
common-source stage (MIN, MCAS, R1) drives a source-coupled common-drain and common-gate stage
(MCD, MCG, MTAIL, R2), and the output returns to the input through an rppd feedback resistor with a
diode-connected level shifter. A cap_cmim across the feedback resistor (CF) is the phantom zero
that places the closed-loop poles for a flat response. The replica is the same amplifier at a
quarter scale, and its output reaches `ref` through a 10 MHz low-pass whose capacitor is split
between vdd and vss, so that `ref` follows a supply ripple as `out` does. Main and replica are one
cell because they are drawn as one matched pair.

Photocurrent flows into `in`, so `out` falls as the light rises. The postamplifier takes `ref`
as its positive input and `out` as its negative one, and we quote the transimpedance as
|v(ref) - v(out)| per ampere.

| port | direction | meaning |
|---|---|---|
| in | in | photodiode and pad node |
| out | out | main output, falls by about 0.9 mV per uA of photocurrent |
| ref | out | replica output after the low-pass, the dark level of `out` |
| ib | in | 50 uA sourced into the pin by the bias block |
| vdd, vss | supply | 1.2 V |

## How it works at 1.2 V

The loop holds `in` at one VGS of MIN, about 0.51 V at tt. The output must sit 0.15 to 0.23 V
higher, so that it stays between 0.65 and 0.85 V at every corner for the postamplifier's pair and
tail. A bare diode-connected shifter would drop 0.4 to 0.5 V at that point and put the output near
1 V. We therefore tap the feedback resistor. Its upper 360 Ohm (RSHIFT) carries a 0.55 mA current
that MSRC feeds into the output and MSINK draws from the tap, which gives a 0.2 V shift that does
not move with the threshold. MSHIFT, the diode-connected shifter, sits across RSHIFT. At a 0.2 V
shift it carries only nanoamps, also during power-up, so it would act only if the shift current
ran high and then bounds the shift near one VGS. The lower 580 Ohm (RF) carries only the
photocurrent, and the low-frequency transimpedance is close to 940 Ohm.

The stack is set from the bottom up. The cascode gate `vcas` is 0.3 V across RCAS plus the VGS of
MDCAS, which runs at the current density of MCAS, so MIN keeps about 0.3 V of VDS at every corner.
The common-gate gate `vcg` sits 0.32 V below vdd. Because the source-coupled pair is roughly
balanced, the first-stage output follows `vcg`, so the drop across R1 and hence the MIN current are
set by RCG and the mirror rather than by the supply. MCD is wide so that its VGS stays low and the
tail keeps 0.15 V at ss_cold.

| node | tt level |
|---|---|
| in | 0.51 V |
| casc (MIN drain) | 0.32 V |
| stage1 (first-stage output) | 0.73 V |
| tail | 0.26 V |
| out | 0.70 V |

Every current comes from the 50 uA at `ib`. MREF mirrors it into the tail and the bias branches,
and a PMOS mirror (MPREF, MPDIODE) feeds the cascode stack, MSRC and a separate gate line for the
shift-current sink. The sink has its own line because the tap swings with the signal. On the ib
line that swing came back through the tail current and bent the response. Every bias line also
carries a gate-oxide decap of 1 to 6.5 pF for the same reason.

## Sizes

| device | size | reason |
|---|---|---|
| MIN | 240/0.13 um, 60 fingers | 1.7 mA at 7 uA/um. Wide for low noise, and its 0.26 pF is a quarter of the input capacitance |
| MCAS | 96/0.13 um | keeps the Miller capacitance of MIN off the input |
| R1 | 280 Ohm | first-stage gain near 5 |
| MCD | 256/0.13 um | low VGS for tail headroom, its Cgs is partly bootstrapped |
| MCG | 128/0.13 um | half of MCD to keep the output capacitance down |
| MTAIL | 400/0.26 um | 2.2 mA at tt |
| R2 | 560 Ohm | 1 mA through MCG at tt, 0.7 to 1.3 mA over the corners |
| MSRC | 96/0.26 um PMOS | 0.6 mA, supplies the shift current so that R2 carries MCG alone |
| RSHIFT, RF | 360 and 580 Ohm | 0.2 V shift, 59 dBOhm at tt |
| MSINK | 20/1 um | 0.55 mA at 0.25 V overdrive. A low gm keeps its noise at the tap small |
| MSHIFT | 8/0.13 um | bounds the shift near one VGS, about 10 fF on `out` |
| CF | 8.8 by 8.8 um, 118 fF | phantom zero, flat response over the four corners with a 30 fF load or a postamplifier stage |
| replica | a quarter of each width, four times each resistor | same levels as the main amplifier at a quarter of the current |
| CIN_R | 12 by 12 um, 220 fF | a quarter of the photodiode and pad, so the replica loop is damped like the main one |
| RLP, CLP_A + CLP_B | 8 kOhm, 2 pF | 10 MHz at tt, 8 MHz at ss and 12 MHz at ff, below the 20 MHz ceiling |
| CLP_A, CLP_B | 17.1 and 32.25 um square, 0.44 and 1.56 pF | 22 % of the low-pass capacitance to vdd, the rest to vss, for the supply ripple |
| decaps | 1 to 6.5 pF of NMOS or PMOS gate | keep drain swing off the bias lines |

The replica resistors keep the length of the main ones at a quarter of the width. The replica
widths keep the finger width of the main devices, so the two halves can be drawn from the same
unit cells.

## Changes from the published design

The published design places a 43 nH inductor in series with the photodiode as a second phantom
zero and a shunt-peaking inductor at its output driver. We have neither. The output driver is gone
because the postamplifier sits on the same die, and the single CF has to do the compensation
alone. It therefore spans the whole feedback resistor, from `in` to `out`. Placed across RF only,
with RSHIFT in series, it gave no more than about 28 degrees of lead, and the response dipped and
peaked.

The supply drops from 1.8 V to 1.2 V, which is why the level shifter became a tapped resistor with
a mirrored current. The published bias comes from a single resistive divider. Ours is mirrored
from the 50 uA reference like every bias on the chip, and the cascode gate comes from a stack that
tracks VGS.

The replica is new. It gives the postamplifier a dark level that tracks the main output over
process, supply and temperature, and it needs CIN_R because it has no photodiode of its own.

## Schematic results

The figures below come from the hand-run schematic deck, which is `benches/tia.sp` behind the
corner header with `cells/tia.spice` included. The load is a 30 fF estimate on `out` and `ref` in
place of the postamplifier stage. The photocurrent is biased at the lane's 10 uA average.
Supply currents are those of the main amplifier, the replica and the bias branches (the 50 uA into
`ib` is not included).

| corner | zt_dbohm | bw_ghz | peaking_db | out | ref | main | replica | bias |
|---|---|---|---|---|---|---|---|---|
| tt | 58.97 | 1.99 | 0.02 | 0.701 V | 0.709 V | 4.39 mA | 1.10 mA | 0.23 mA |
| ss | 59.78 | 1.48 | 0.02 | 0.715 V | 0.723 V | 3.96 mA | 0.99 mA | 0.21 mA |
| ss_cold | 59.76 | 1.94 | 0.02 | 0.769 V | 0.778 V | 3.66 mA | 0.92 mA | 0.20 mA |
| ff | 58.10 | 2.46 | 0.02 | 0.690 V | 0.697 V | 4.82 mA | 1.21 mA | 0.25 mA |

With no light, `ref` sits 1.2 mV below `out` at tt, which the postamplifier DAC takes out with
the rest of the dark level. The input-referred noise of the TIA alone, integrated to 2 GHz, is
0.43 uA rms at tt and 0.48 uA rms at ss.

## Supply ripple and the replica low-pass

The TIA is single-ended, so a ripple on vdd that reaches `out` but not `ref` arrives at the
postamplifier as a signal. Below the low-pass corner `ref` follows the replica output, which moves
with vdd as `out` does. Above the corner `ref` takes the ripple through the low-pass capacitor
instead. We therefore split it: CLP_A goes to vdd and CLP_B to vss, and above the corner `ref`
carries CLP_A / (CLP_A + CLP_B) of the ripple. In the lane, vdd is `vdda_tia`, the RC-filtered
supply of the TIA and its replica, and both capacitors sit on that node.

The ratio is 0.22. It is the mean real part of v(out)/v(vdd) from 10 to 100 MHz, above the
low-pass corner and where the supply filter attenuates least, and the four corners give 0.218 to
0.226. In that band |v(out)/v(vdd)| lies between 0.20 and 0.27 and its phase between -3 and 33
degrees, and the replica output stays within 0.03 of `out`. The total of 2 pF is unchanged, so the
corner still lies between 8 and 12.5 MHz.

Above 100 MHz the loop gain falls and `out` takes a growing share of the ripple with a phase lead,
which no capacitor ratio can follow (0.58 at 51 degrees at 356 MHz and 1.5 at 1 GHz at tt). The
RC filter ahead of `vdda_tia` has to cover that range.

The table gives the input-referred supply sensitivity of the TIA alone, before the split (one 2 pF
capacitor to vss) and after it. It is |v(ref) - v(out)| for 1 V on the TIA's vdd pin, divided by
the transimpedance |v(ref) - v(out)| per ampere at the same frequency, in uA/mV. We ran it as a
hand-run AC deck on the extracted netlist behind each corner's header. The bench photodiode, bond
wire, pad, ESD diodes and the first postamplifier stage load the TIA as in `benches/tia.sp`, and
everything except the TIA's vdd pin sits on a quiet supply. The lane's figure, with the package
and the supply filter, comes from the supply bench.

| frequency | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| 1 MHz | 0.020 / 0.005 | 0.023 / 0.005 | 0.024 / 0.004 | 0.017 / 0.005 |
| 10 MHz | 0.205 / 0.036 | 0.204 / 0.036 | 0.209 / 0.040 | 0.199 / 0.035 |
| 30 MHz | 0.230 / 0.018 | 0.216 / 0.026 | 0.208 / 0.005 | 0.248 / 0.012 |
| 100 MHz | 0.278 / 0.144 | 0.274 / 0.152 | 0.241 / 0.129 | 0.285 / 0.135 |
| 356 MHz | 0.650 / 0.534 | 0.677 / 0.557 | 0.599 / 0.493 | 0.628 / 0.515 |
| 1 GHz | 1.726 / 1.517 | 1.807 / 1.580 | 1.609 / 1.409 | 1.656 / 1.466 |

On a quiet supply both capacitors are grounded for the signal, and the tia bench on the
extracted layout gives the same transimpedance, bandwidth and peaking at the four corners as with
the single capacitor (the ff peaking moved from 0.643 to 0.644 dB).

## Layout

`layout/tia.py` draws the cell from the kit's PCells (nmos, pmos, rppd, cmim, ptap1, ntap1) and
hand-placed wires, and `make layout` writes it to `build/gds/tia.gds`. The cell is 9147 um2, about
91 by 100 um (`doc/tia_layout.png`, made by `make layout-plot` from the built GDS).

![TIA layout](tia_layout.png)

The main amplifier sits on the left and the replica on the right, row for row, in the same
orientation and from the same unit fingers (4 um fingers for the input, cascode, follower and tail
devices, 1 um at 1 um length for the sinks). The five bias lines run on Metal3 down a channel
between the two halves, so each mirror gate is reached from the same side. MTAIL is two cells of 50
fingers and MTAIL_R 13 plus 12 fingers, which LVS merges into the schematic's devices. A ptap ring
on vss surrounds MIN and MIN_R, and an ntap ring on vdd surrounds the one NWell that holds every
PMOS device. The decaps sit along the bottom edge beside the ends of the bias lines they
decouple, and the low-pass capacitors are stacked over them, CLP_B on the left and CLP_A beside
it. CLP_B's Metal5 bottom plate lands on the vss column. CLP_A's lands on a vdd Metal3 column that
comes down from the vdd strip above the follower rows. The two bottom plates are 0.65 um apart,
above the 0.6 um that M5.f asks beside Metal5 wider than 10 um. The two top plates are joined on
TopMetal1 and reach RLP on Metal4.

The input node is short. It joins the MIN gate bar, RF's lower head and CF's top plate on Metal2
and TopMetal1 and stays away from the supply rails. CF sits beside RF and RSHIFT with its
top plate on `in` and its Metal5 bottom plate on `out`, as in the schematic. Extraction puts 21 fF
on `in`, 42 fF on `out`, 35 fF on `stage1`, 100 fF on `tail` and 15 fF on `ref`, 749 fF of
wiring in all.

Most of the capacitance on `tail`, `stage1` and `casc` is the drain strap of each wide device lying
over its own source columns. The straps of the 4 um rows therefore cover only the middle 0.8 um of
the fingers. That took the peaking at ff from 0.76 dB on the first layout to 0.64 dB. What is left
is mostly the Metal1 columns that the PCells draw themselves, so a further cut would need other
device sizes (`doc/notes/tia-layout-ff-peaking.md`).

`signoff run signoff/tia.toml` checks the cell on its own: no error in the kit's KLayout DRC deck
(antenna and density rules are not run on a cell), an LVS match of all 45 devices and 6 ports,
and the bench's transimpedance on the extracted netlist at the four corners. The planted fault
`tests/faults/tia_layout_cf_top_open.patch` leaves out the TopMetal1 strap from CF to `in`, and
LVS finds the floating plate. In `signoff/quelor.toml` the TIA has its layout key, so every row
that uses it, the lane included, simulates the extracted netlist.

The kit's deck reports no miss of the rules for the space beside wide metal (M1.e, M1.f, Mn.e and
Mn.f) where both facing shapes are wider than the rule's width, as the two low-pass plates are.
`make test` therefore measures those rules on `build/gds/tia.gds` with `python/quelor/widespace.py`
(`tests/test_widespace.py`). It finds no miss in the present layout, and it finds the planted fault
`tests/faults/tia_layout_clp_space.patch`, which draws CLP_A's plate 0.55 um from CLP_B's.

## Schematic against extracted layout

`make tia-compare` runs the tia and noise benches of `signoff/quelor.toml` at each corner with
`--schematic` and without, and prints this table. Both benches run on the package, with the TIA
behind its supply filter and the photodiode on `pdbias`. The tia bench loads the TIA with the
first postamplifier stage and the noise bench with the whole postamplifier, both on their
schematics. The supply current is the TIA's own, the 50 uA into `ib` included. The table is from
`make tia-compare TIA_COMPARE_JOBS=1` on the cells of commit b3f39dc, and its extracted column
equals the README's figures from the CI run of commit 36d5685.

| figure | tt sch / ext | ss sch / ext | ss_cold sch / ext | ff sch / ext |
|---|---|---|---|---|
| transimpedance (dBOhm) | 58.93 / 58.93 | 59.72 / 59.72 | 59.71 / 59.71 | 58.08 / 58.08 |
| bandwidth (GHz) | 1.79 / 1.73 | 1.39 / 1.41 | 1.68 / 1.64 | 2.21 / 2.08 |
| peaking (dB) | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.53 |
| input noise to 2 GHz (uA rms) | 0.525 / 0.541 | 0.600 / 0.633 | 0.461 / 0.478 | 0.459 / 0.466 |
| out level (V) | 0.697 / 0.697 | 0.707 / 0.707 | 0.762 / 0.762 | 0.691 / 0.691 |
| ref level (V) | 0.704 / 0.704 | 0.716 / 0.716 | 0.770 / 0.770 | 0.698 / 0.698 |
| supply current (mA) | 5.66 / 5.66 | 5.02 / 5.02 | 4.65 / 4.65 | 6.31 / 6.31 |

Cell area 9147 um2, wiring capacitance 749 fF (extracted).

The levels and currents do not move, because extraction adds capacitance only. The wiring
capacitance on the second stage costs 2 to 6 % of bandwidth at tt, ss_cold and ff and gives the
0.53 dB of peaking at ff, which leaves 0.47 dB to the specification's 1 dB. The noise at ss rises
by 5 %, to 0.633 uA rms against 0.7. Before the supply filter went in (the release run of commit
9a17a4c), the levels sat up to 8 mV higher and the currents up to 4 % higher.

The target took 241 s of wall time and 263 CPU seconds with one job: the DRC, LVS and extraction
of the TIA's own configuration, then 29 CPU seconds for the eight schematic runs and 178 for the
eight extracted ones, as the benches printed them. The extracted noise runs at ss_cold and ff took
62 and 57 CPU seconds on a loaded machine, where the operating point at ss_cold needed source
stepping after gmin stepping failed.

## Noise

The noise bench (`benches/noise.sp`) runs .noise from the bench photodiode to the slicer input
(`sp - sn`) through the TIA and all three postamplifier stages, and refers the output noise back
to the photocurrent. The front end is biased as in the lane. The bias block takes a 50 uA
reference and feeds the TIA, the stages and the DAC, and the DAC sits at code 66 so that no stage
limits. The integral to 2 GHz counts:

- the kit's own noise models of every device, which covers the transistors of the TIA, replica,
  postamplifier, DAC and bias block, the rppd resistors and the ESD diodes at the pad;
- the shot noise of the 10 uA average photocurrent, 2qI or 1.79 pA/sqrt(Hz), which is 0.080 uA rms
  over 2 GHz.

The 50 uA reference is noiseless, because it stands for the chip's bandgap. The photodiode
capacitance, bond wire and pad capacitor are ideal elements and add no noise.

ngspice has no independent noise current source, so we take the shot noise from a plain diode. A
current source holds the diode at 10 uA at every temperature, a 1 uF capacitor returns its noise
current through a zero-volt source, and a current-controlled source copies that current into the
photodiode node. The diode model has no flicker noise and no series resistance, so it adds exactly
2qI and no DC current.

| corner | input noise (uA rms) | output offset at code 66 (mV) |
|---|---|---|
| tt | 0.513 | -46.8 |
| ss | 0.582 | -44.6 |
| ss_cold | 0.450 | 51.4 |
| ff | 0.451 | -48.5 |

These are from `signoff sim signoff/quelor.toml noise` at each corner on the schematic, against the
specification's 0.7 uA rms. With ideal noiseless bias currents and no shot noise the same bench
gave 0.506 uA rms at tt. In quadrature the shot noise adds 0.08 uA rms, which raises the total by
about 0.007 uA rms, and the bias block raises it by about 0.0001 uA rms.

## Things to watch

CF is the most sensitive size, and its best value depends on the load on `out`. A postamplifier
stage as load damps the loop less than the 30 fF estimate at ff and more at ss, so CF is set a
little above the best value for 30 fF. With 20 % less area the peaking at ff rises to 0.4 dB with
the 30 fF estimate and to 1.1 to 1.6 dB with a postamplifier stage. With 20 % more area the
bandwidth at ss falls to 1.1 GHz and 1.3 to 1.4 GHz for the same loads. On the extracted
layout the wiring on the second stage brings the peaking at ff to 0.53 dB, so CF must not be cut
without a new extraction. Without CF the response peaks by 6 to 13 dB at every corner, which is
what `tests/faults/tia_no_phantom_zero.patch` relies on. It drops CF from the schematic and the
layout together, so that LVS still matches and the peaking row sees the extracted loop.
