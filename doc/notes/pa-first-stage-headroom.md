# First stage starved at the TIA's output level

## What failed
With stage 1 the same as stages 2 and 3, the DC servo of the threshold sweep railed at tt and ss for codes above about 225, and the stage-1 tail sat at 0.07 to 0.10 V once the real TIA drove it.

## Cause
The TIA settles its output at 0.70 V (ff), 0.71 V (tt), 0.72 V (ss) and 0.78 V (ss_cold). The 40 um pair needs 0.60 to 0.70 V of VGS at 0.95 mA, which leaves almost nothing for the tail. At high DAC codes the reference-side device also carries most of the tail current, so its VGS rises further and the tail drops out.

## Fix
pa_stage got a parameter, first=1 for stage 1, which doubles the pair to 80 um so the VGS falls to about 0.5 V, and degenerates it with 50 Ohm between split tails (see pa-dac-range-compression.md). The neutralization caps shrink to the kit's minimum in stage 1, because at 2.5 times Cgd they cut the overall bandwidth from 2.37 to 2.06 GHz at tt.

## Runs
Hand run of the TIA alone at the four corners (out and ref at 0 and 10 uA), and the postamplifier threshold sweep at tt and ss with `cells/tia.spice` as the driver.
