* 1:2 demux with retiming, for the falling-edge slicers D1 and E1

.subckt demux_f d ck ckb en q0 q1 vdd vss

* retime on ckb, then on ck
* The first flop takes ckb on its ck pin and ck on its ckb pin, so it captures on the rising edge
* of ckb. The bit then has half a period to cross to ck.
xfall d ckb ck half half_b vdd vss dff             $ drives one flop
xretime half ck ckb retimed retimed_b vdd vss dff  $ drives one flop and one mux input
xshift retimed ck ckb previous previous_b vdd vss dff $ a full period of slack

* local enable
* en is registered again here, and the register's qb selects the load. With en itself on the mux
* select, div2's clock-to-output, the en route and the mux used up the period at ss. qb equals
* the present period's en only because en alternates every period, which div2 guarantees.
xenable en ck ckb hold select vdd vss dff          $ en route has the full period to reach it

* load muxes, loading when select is high and otherwise holding the output
* Transmission gates, because the enable flop already gives both select polarities.
XMl0n previous select load0 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ one flop input, as the flop's own gates
XMl0p previous hold load0 vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u $ 1.5 times XMl0n
XMh0n q0 hold load0 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ as XMl0n
XMh0p q0 select load0 vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u $ as XMl0p
XMl1n retimed select load1 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ as XMl0n
XMl1p retimed hold load1 vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u $ as XMl0p
XMh1n q1 hold load1 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ as XMl0n
XMh1p q1 select load1 vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u $ as XMl0p

* output register
xout0 load0 ck ckb q0 q0_b vdd vss dff             $ rx_bits route has a nanosecond to settle
xout1 load1 ck ckb q1 q1_b vdd vss dff             $ as xout0

* wire loads
* slicer output to the first flop, 50 um of Metal2 at 0.2 fF/um
cd d vss 10f
* clocks and enable across the cell, 30 um of Metal2 each at 0.2 fF/um
cck ck vss 6f
cckb ckb vss 6f
cen en vss 6f
.ends demux_f
