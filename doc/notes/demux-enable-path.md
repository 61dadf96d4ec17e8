# Demux load enable at the slow corner

## What failed

The first demux cells took `en` from div2 straight to the select of the sg13g2_mux2_1 in front of
each output register flop. The output register's setup margin was 282 ps at tt and -24 ps at ss,
counting 180 ps of setup.

## Cause

That path starts at a `ck` edge and runs through div2's flop, its buf_4 and about 90 fF of `en`
and clk500 route, then through the mux's own select inverter into the output flop. At tt it took
606 ps (231 ps clock to Q, 185 ps in the buffer and route, 190 ps in the mux), and at ss it used up
the period. It is the R3 problem of the design review again, this time on the enable.

## Fix

Each demux cell registers `en` in a local flop on `ck` and selects the load with that flop's Q_N.
Because `en` alternates every period, Q_N is high in exactly the periods where `en` is, and `en`
now has a whole period to reach a flop input. The div2 driver went from buf_4 to buf_8. With the
clock buffer cell in the bench, the output register keeps 168 ps at ss and 176 ps at ss_cold, and
the enable flops 339 ps and 343 ps.

## Run

Hand runs of benches/timing.sp at tt and ss with the first cells and a stdcell inverter chain in
place of the clock buffer.
