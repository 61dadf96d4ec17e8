* Quelor quarter-rate lane at 3.2 Gb/s, the level above the leaf cells
.include clocks32.spice

.subckt lane32 pd c0p c0n c45p c45n c90p c90n c135p c135n iref
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31 psi psq
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7
+ td0_0 td0_1 td0_2 td0_3 td0_4 td0_5 td1_0 td1_1 td1_2 td1_3 td1_4 td1_5
+ td2_0 td2_1 td2_2 td2_3 td2_4 td2_5 td3_0 td3_1 td3_2 td3_3 td3_4 td3_5
+ rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 rx8 rx9 rx10 rx11 rx12 rx13 rx14 rx15 clk400 vdda vssa vddc vssc pdbias

* on-chip supply network
xsupply vdda vssa vddc vssc vdda_tia pdbias supply

* extra clock decoupling
* Four clock buffers of about 250 fC an edge switch every 156 ps, against 150 fC every 250 ps at
* 2 Gb/s, so vddc gets 100 pF more to hold each step near the half-rate lane's 1 mV. Its 2 Ohm is
* sqrt(L/C) of the two pin pairs' 1 nH and the 260 pF then on vddc, which resonate near 310 MHz.
xdecc32 vddc vssc decap units=9 strips=23 $ 103 pF at 2.0 Ohm

* bias from the 50 uA reference
* The bias block has two clock outputs and the lane needs four cml2cmos currents, so a second
* block, fed from the first's ib_cke, gives them. The interpolators share one output a pair.
* Unused outputs have their drain on vdda and carry nothing.
xbias iref ib_tia ib_pa1 ib_pa2 ib_pa3 ib_dac ib_pi ib_pie vdda ib_ref2 vdda vssa bias
xbias2 ib_ref2 vdda vdda vdda vdda vdda ib_ckd ib_ckq ib_cke ib_ckeq vdda vssa bias

* front end
xtia pd tia_out tia_ref ib_tia vdda_tia vssa tia
* The last stage's drive is set for eight slicer loads, as pa_drive in benches/rate3g2.spice.
xpa tia_ref tia_out sp sn dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 ib_pa1 ib_pa2 ib_pa3 ib_dac vdda vssa postamp
+ drive={pa_drive}
* postamplifier to the eight slicers, 300 um of Metal3 a side at 0.2 fF/um
csp sp vssa 60f
csn sn vssa 60f

* clock section, loads and dummies included
xclocks c0p c0n c45p c45n c90p c90n c135p c135n
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31 psi psq
+ ib_pi ib_pie ib_ckd ib_ckq ib_cke ib_ckeq ckd ckdb ckq ckqb cke ckeb ckeq ckeqb vddc vddc vddc vssc clocks32

* slicers, each at its place in the data clock's period of four UI
* The edge slicers hold their trim at mid-code.
xd0 sp sn ckd td0_0 td0_1 td0_2 td0_3 td0_4 td0_5 qd0 qd0b vddc vssc slicer $ 0 UI
xd1 sp sn ckq td1_0 td1_1 td1_2 td1_3 td1_4 td1_5 qd1 qd1b vddc vssc slicer $ 1 UI
xd2 sp sn ckdb td2_0 td2_1 td2_2 td2_3 td2_4 td2_5 qd2 qd2b vddc vssc slicer $ 2 UI
xd3 sp sn ckqb td3_0 td3_1 td3_2 td3_3 td3_4 td3_5 qd3 qd3b vddc vssc slicer $ 3 UI
xe0 sp sn cke vssc vssc vssc vssc vssc vddc qe0 qe0b vddc vssc slicer $ 0.5 UI
xe1 sp sn ckeq vssc vssc vssc vssc vssc vddc qe1 qe1b vddc vssc slicer $ 1.5 UI
xe2 sp sn ckeb vssc vssc vssc vssc vssc vddc qe2 qe2b vddc vssc slicer $ 2.5 UI
xe3 sp sn ckeqb vssc vssc vssc vssc vssc vddc qe3 qe3b vddc vssc slicer $ 3.5 UI

* retime, 1:2 demux and divide-by-two
* A decision is ready about 1.1 UI after its sample at ss and held until 4 UI after it. The rising
* edge of ckd at 4 UI takes D0 E0 D1 E1 D2 with 0.9 UI or more of setup. E2 D3 E3 would have 0.4 UI
* or less, so they are taken on the falling edge at 6 UI first and reach rx_bits one data-clock
* period after the others. Lags in data-clock periods: D0 D1 D2 E0 E1 none, E2 D3 E3 one.
xdm0 qd0 ckd ckdb clk400 rx0 rx1 vddc vssc demux_r
xdm1 qd1 ckd ckdb clk400 rx2 rx3 vddc vssc demux_r
xdm2 qd2 ckd ckdb clk400 rx4 rx5 vddc vssc demux_r
xdm3 qd3 ckd ckdb clk400 rx6 rx7 vddc vssc demux_f
xdm4 qe0 ckd ckdb clk400 rx8 rx9 vddc vssc demux_r
xdm5 qe1 ckd ckdb clk400 rx10 rx11 vddc vssc demux_r
xdm6 qe2 ckd ckdb clk400 rx12 rx13 vddc vssc demux_f
xdm7 qe3 ckd ckdb clk400 rx14 rx15 vddc vssc demux_f
xdiv ckd clk400 clk400b vddc vssc div2

* rx_bits to the logic, 200 um of Metal2 each at 0.2 fF/um
crx0 rx0 vssc 40f
crx1 rx1 vssc 40f
crx2 rx2 vssc 40f
crx3 rx3 vssc 40f
crx4 rx4 vssc 40f
crx5 rx5 vssc 40f
crx6 rx6 vssc 40f
crx7 rx7 vssc 40f
crx8 rx8 vssc 40f
crx9 rx9 vssc 40f
crx10 rx10 vssc 40f
crx11 rx11 vssc 40f
crx12 rx12 vssc 40f
crx13 rx13 vssc 40f
crx14 rx14 vssc 40f
crx15 rx15 vssc 40f
.ends lane32
