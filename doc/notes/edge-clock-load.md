# Edge clock buffer lighter than the data clock buffer

## What failed

The edge interpolator runs 16 codes after the data interpolator, so the edge slicers should decide
exactly a quarter period (half a UI) after the data slicers. The model and the CDR both rely on
this, because the model takes the edge instants from the data slicers' list at code c + 16. In
the lane the edge slicers decided 22 to 43 ps early on the rising edge and 12 to 16 ps early on
the falling edge, so a locked lane would have put its data samples that far from the centre the
model predicts.

## Cause

The two clock buffers are the same cell, but they did not carry the same load. The data clock ck
drives slicer D0, five flops in each of the four demuxes, the div2 flop and 150 um of wire, about
126 fF, and ckb drives D1, two flops and 100 um, about 53 fF. The edge clock drove only E0 or E1
and 100 um of wire a side. The lighter edge buffer ran ahead of the data buffer, by 17 ps (ff) to
33 ps (ss) on cke and by 6 to 13 ps on ckeb. Its sharper edges also let the StrongARM decide a few
picoseconds sooner after its clock.

## Fix

cke and ckeb now carry dummy loads in `cells/lane.spice` that bring them to the loads of ck and
ckb:

| net | dummy |
|---|---|
| cke | 93 fF cap_cmim: 21 flop clock pins (the demuxes and div2) at 2.8 fF and 34 fF of demux wire and the extra 50 um of clock wire |
| ckeb | 18 fF cap_cmim: the two ckb pins of the demux_f at 2.8 fF and 12 fF of ckb wire in the demux_f |

The first fix used sg13g2_dfrbp_1 dummies with a multiplier (m=21 and m=2), which gave the figures
below in the scratch runs. ngspice refused the multiplier on the kit's flop in the lane as signoff
netlists it ("0 formal but 1 actual params"), and 23 separate flops would slow the lane transient,
so the flop pins became part of the cap_cmim at their Liberty capacitance. A flop's clock pin is a
gate, so its load varies a little along the edge, which the linear capacitor does not follow. The
dummies add about 110 fF to the edge clock, switched at 1 GHz.

`benches/pi.sp` now loads both buffers with the lane's loads, 126 fF on ck and 53 fF on ckb, in
place of the older estimates of 72 fF and 41 fF.

## Results

The figures are from the schematic. They come from scratch runs of the two clock paths as wired
in the lane (bias, both interpolators at codes 5 and 21, cml2cmos, clock buffers, all four
slicers, the demuxes, div2 and the clock loads) on the lane's bench clocks. Each slicer gets its
own stepped input, and three runs of five probes find where its decision flips, in the way
`quelor.clockruns` does for D0 and D1. The runs without dummies use the clock loads of the lane
before the fix. Each figure is the edge decision minus the data decision minus 250 ps, in ps.

| corner | rising, before | rising, after | falling, before | falling, after |
|---|---|---|---|---|
| tt | -30.5 | -3.1 | -12.1 | -1.2 |
| ss | -42.5 | -1.0 | -16.2 | 2.3 |
| ss_cold | -42.5 | -0.5 | -15.8 | 1.6 |
| ff | -21.6 | -2.7 | -14.9 | -2.6 |

Part of each figure is the interpolators' own phase difference between codes 5 and 21 (-1.2 ps,
-0.9 ps at ff) and a small code dependence of cml2cmos. The model carries both, because they are
in its per-code instants. The part it does not carry is the delay from each cml2cmos output to the
decision, and this is where the loads show:

| corner | rising, before | rising, after | falling, before | falling, after |
|---|---|---|---|---|
| tt | -27.7 | -0.9 | -11.9 | -0.2 |
| ss | -40.2 | 1.4 | -17.2 | 1.2 |
| ss_cold | -39.8 | 1.8 | -16.9 | 1.3 |
| ff | -19.5 | -0.5 | -11.9 | 0.8 |

The last bracket of each search is 1.4 to 2.6 ps wide, and the clock edges move by up to 2 ps
from one run to the next as the slicers and flops take different data, so these figures hold to
about 1 ps. On cke the late residue of about 1 ps at ss and ss_cold fits the cap_cmim, which is
10 % high at cap_wcs while the wire estimates stay fixed.

The pi bench with the new loads (schematic, `signoff sim signoff/quelor.toml pi` at each corner)
still meets every row. It reports the worse of the two interpolators:

| corner | INL (deg) | reversals | steps (ps) | ckb against ck (ps) |
|---|---|---|---|---|
| tt | 1.8 | 0 | 14.6 to 16.7 | 5.5 |
| ss | 3.3 | 0 | 13.2 to 17.8 | 8.6 |
| ss_cold | 3.2 | 0 | 14.2 to 17.9 | 9.2 |
| ff | 4.2 | 0 | 13.4 to 19.1 | 5.0 |

The skew of ckb against ck grew from at most 3.7 ps with the old loads. The ck driver of `clkbuf`
is a third stronger than the ckb driver, which suits about 30 fF more on ck, and the lane has
73 fF more.
