* Quelor analog lane, the level above the leaf cells

.subckt lane pd ip in qp qn iref
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pdsi pdsq
+ pe0 pe1 pe2 pe3 pe4 pe5 pe6 pe7 pe8 pe9 pe10 pe11 pe12 pe13 pe14 pe15 pesi pesq
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7
+ td0_0 td0_1 td0_2 td0_3 td0_4 td0_5 td1_0 td1_1 td1_2 td1_3 td1_4 td1_5
+ rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 clk500 vdda vssa vddc vssc pdbias

* on-chip supply network
xsupply vdda vssa vddc vssc vdda_tia pdbias supply

* bias from the 50 uA reference
xbias iref ib_tia ib_pa1 ib_pa2 ib_pa3 ib_dac ib_pid ib_pie ib_ckd ib_cke vdda vssa bias

* front end
xtia pd tia_out tia_ref ib_tia vdda_tia vssa tia
xpa tia_ref tia_out sp sn dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 ib_pa1 ib_pa2 ib_pa3 ib_dac vdda vssa postamp
* postamplifier to the four slicers, 150 um of Metal3 a side at 0.2 fF/um
csp sp vssa 30f
csn sn vssa 30f

* interpolators and clock buffers
xpid ip in qp qn pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pdsi pdsq
+ pidp pidn ib_pid vddc vssc pi
xpie ip in qp qn pe0 pe1 pe2 pe3 pe4 pe5 pe6 pe7 pe8 pe9 pe10 pe11 pe12 pe13 pe14 pe15 pesi pesq
+ piep pien ib_pie vddc vssc pi
xc2cd pidp pidn ckd_in ib_ckd vddc vssc c2c
xc2ce piep pien cke_in ib_cke vddc vssc c2c
xbufd ckd_in ckd ckdb vddc vssc clkbuf
xbufe cke_in cke ckeb vddc vssc clkbuf
* clock wires at 0.2 fF/um of Metal2: ck and ckb 150 um to D0 or D1, the four demuxes and div2,
* the edge clocks 100 um
cckd ckd vssc 30f
cckdb ckdb vssc 30f
ccke cke vssc 20f
cckeb ckeb vssc 20f

* dummy loads on the edge clock
* cke and ckeb carry cap_cmim up to the loads of ckd and ckdb, so that both buffers have the same
* delay. Bare, the edge buffer ran 6 to 33 ps ahead of the data buffer and the edge samples left the
* quarter period after the data samples that the model and the CDR assume. Each capacitor is the
* one that gave the same buffer delay as the data clock at tt, measured with the demux cells, div2
* and the slicers in place (doc/notes/retime-flop.md).
xdummy_cke cke vssc cap_cmim w=7.5u l=7.5u    $ 84 fF, the demuxes and div2 on ckd and 10 fF of extra wire
xdummy_ckeb ckeb vssc cap_cmim w=7.3u l=7.3u  $ 80 fF, the demuxes on ckdb and 10 fF of extra wire

* slicers; the edge slicers hold their trim at mid-code
xd0 sp sn ckd td0_0 td0_1 td0_2 td0_3 td0_4 td0_5 qd0 qd0b vddc vssc slicer
xd1 sp sn ckdb td1_0 td1_1 td1_2 td1_3 td1_4 td1_5 qd1 qd1b vddc vssc slicer
xe0 sp sn cke vssc vssc vssc vssc vssc vddc qe0 qe0b vddc vssc slicer
xe1 sp sn ckeb vssc vssc vssc vssc vssc vddc qe1 qe1b vddc vssc slicer

* retime, 1:2 demux and divide-by-two
xdm0 qd0 ckd ckdb clk500 rx0 rx1 vddc vssc demux_r
xdm1 qd1 ckd ckdb clk500 rx2 rx3 vddc vssc demux_f
xdm2 qe0 ckd ckdb clk500 rx4 rx5 vddc vssc demux_r
xdm3 qe1 ckd ckdb clk500 rx6 rx7 vddc vssc demux_f
xdiv ckd clk500 clk500b vddc vssc div2

* rx_bits to the logic, 200 um of Metal2 each at 0.2 fF/um
crx0 rx0 vssc 40f
crx1 rx1 vssc 40f
crx2 rx2 vssc 40f
crx3 rx3 vssc 40f
crx4 rx4 vssc 40f
crx5 rx5 vssc 40f
crx6 rx6 vssc 40f
crx7 rx7 vssc 40f
.ends lane
