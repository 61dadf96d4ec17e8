* Quelor quarter-rate clock section: four pi32 paths to eight slicer clocks, with their dummy loads

* Stand-in for the data clock's demux and div2 clock pins, one gate pair a net
* The data clock drives 43 dff clock pins (five demux_r, three demux_f) and div2. Every dff pin
* is 0.72 um of NMOS and 0.94 um of PMOS gate, and div2 adds its clock inverter and, through its
* pass gate, one more flop pin on ck. Gates track the MOS corner as the flops do, where cap_cmim
* followed the capacitor corner and left the other clocks 11 to 17 ps late at ss. Source, drain
* and bulk sit on the rail, so each pair is a pure gate load. The 48 fF is the demuxes' own clock
* wire, 6 fF in each of the eight.
.subckt clockload ck ckb vdd vss
XMnck vss ck vss vss sg13_lv_nmos w=32.1u l=0.13u ng=16 m=1 $ 43 x 0.72 um and div2's 1.14 um
XMpck vdd ck vdd vdd sg13_lv_pmos w=42u l=0.13u ng=16 m=1 $ 43 x 0.94 um and div2's 1.58 um
XMnckb vss ckb vss vss sg13_lv_nmos w=30.96u l=0.13u ng=16 m=1 $ 43 x 0.72 um
XMpckb vdd ckb vdd vdd sg13_lv_pmos w=40.42u l=0.13u ng=16 m=1 $ 43 x 0.94 um
cck ck vss 48f
cckb ckb vss 48f
.ends clockload

.subckt clocks32 c0p c0n c45p c45n c90p c90n c135p c135n
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31 psi psq
+ ib_pi ib_pie ib_ckd ib_ckq ib_cke ib_ckeq ckd ckdb ckq ckqb cke ckeb ckeq ckeqb vddpi vddcc vddbuf vss

* interpolators, all four on one code
* A quadrature interpolator takes the later phase on its first pair and the earlier one inverted
* on its second, so it runs exactly one UI behind its partner.
xpid c0p c0n c90p c90n p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 p20 p21 p22 p23
+ p24 p25 p26 p27 p28 p29 p30 p31 psi psq pidp pidn ib_pi vddpi vss pi32
xpiq c90p c90n c0n c0p p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 p20 p21 p22 p23
+ p24 p25 p26 p27 p28 p29 p30 p31 psi psq piqp piqn ib_pi vddpi vss pi32
xpie c45p c45n c135p c135n p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 p20 p21 p22 p23
+ p24 p25 p26 p27 p28 p29 p30 p31 psi psq piep pien ib_pie vddpi vss pi32
xpieq c135p c135n c45n c45p p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 p20 p21 p22 p23
+ p24 p25 p26 p27 p28 p29 p30 p31 psi psq pieqp pieqn ib_pie vddpi vss pi32

* cml2cmos and clock buffers
xc2cd pidp pidn ckd_in ib_ckd vddcc vss c2c
xc2cq piqp piqn ckq_in ib_ckq vddcc vss c2c
xc2ce piep pien cke_in ib_cke vddcc vss c2c
xc2ceq pieqp pieqn ckeq_in ib_ckeq vddcc vss c2c
xbufd ckd_in ckd ckdb vddbuf vss clkbuf
xbufq ckq_in ckq ckqb vddbuf vss clkbuf
xbufe cke_in cke ckeb vddbuf vss clkbuf
xbufeq ckeq_in ckeq ckeqb vddbuf vss clkbuf

* route, 250 um of Metal2 at 0.2 fF/um on every net
* The data clock runs past all eight demuxes. The others reach one slicer in 100 um and are
* padded with 30 fF to the same load.
cckd ckd vss 50f
cckdb ckdb vss 50f
cckq ckq vss 50f
cckqb ckqb vss 50f
ccke cke vss 50f
cckeb ckeb vss 50f
cckeq ckeq vss 50f
cckeqb ckeqb vss 50f

* dummies up to the data clock's demux and div2 pins
xdummyq ckq ckqb vddbuf vss clockload
xdummye cke ckeb vddbuf vss clockload
xdummyeq ckeq ckeqb vddbuf vss clockload
.ends clocks32
