* 1:2 demux with retiming, for the falling-edge slicers D1 and E1

.subckt demux_f d ck ckb en q0 q1 vdd vss

* retime on ckb, then on ck
* The bit crosses from ckb to ck in half a period, so it travels inverted from Q_N, one stage
* sooner than Q. The ck flop inverts it back.
xfall half half_b ckb d vdd vdd vss sg13g2_dfrbp_1               $ x1, Q_N drives one flop
xretime retimed_b retimed ck half_b vdd vdd vss sg13g2_dfrbp_1   $ x1, Q_N drives one flop and one mux input
xshift previous previous_b ck retimed vdd vdd vss sg13g2_dfrbp_1 $ x1, a full period of slack

* local enable
* en is registered again here and the register's Q_N selects the load. With en itself on the mux
* select, div2's clock-to-output, the en route and the mux used up the period at ss. Q_N equals
* the present period's en only because en alternates every period, which div2 guarantees.
xenable enable select ck en vdd vdd vss sg13g2_dfrbp_1           $ x1, en route has the full period to reach it

* output register, loaded when select is high
xload0 load0 q0 previous select vdd vss sg13g2_mux2_1           $ x1, one flop input
xload1 load1 q1 retimed select vdd vss sg13g2_mux2_1            $ x1, one flop input
xout0 q0 q0_b ck load0 vdd vdd vss sg13g2_dfrbp_1               $ x1, rx_bits route has a nanosecond to settle
xout1 q1 q1_b ck load1 vdd vdd vss sg13g2_dfrbp_1               $ x1, as xout0

* wire loads
* slicer output to the retime flop, 50 um of Metal2 at 0.2 fF/um
cd d vss 10f
* clocks and enable across the cell, 30 um of Metal2 each at 0.2 fF/um
cck ck vss 6f
cckb ckb vss 6f
cen en vss 6f
.ends demux_f
