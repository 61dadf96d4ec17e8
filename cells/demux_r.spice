* 1:2 demux with retiming, for the rising-edge slicers D0 and E0

.subckt demux_r d ck ckb en q0 q1 vdd vss
* ckb has no load in this variant. The port is kept so that both demux cells share one port list.

* retime and shift
xretime retimed retimed_b ck d vdd vdd vss sg13g2_dfrbp_1       $ x1, drives one flop and one mux input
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
* clock and enable across the cell, 30 um of Metal2 each at 0.2 fF/um
cck ck vss 6f
cen en vss 6f
.ends demux_r
