* clock buffer: true and complement clocks, matched in delay
.subckt clkbuf in ck ckb vdd vss

* phase split
* The true path has four inverters, the complement a pass gate and three, and the two paths are
* tied together by cross-coupled inverters at every level so that their edges line up.
XMa1n x1 in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load on cml2cmos
XMa1p x1 in vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 1.5 times the NMOS, as in every stage here
XMtn x2 vdd in vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pass gate as slow as XMa1
XMtp x2 vss in vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as XMtn

* second level
XMa2n y1 x1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ fan-out near 3
XMa2p y1 x1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 m=1 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ with XMa2n
XMb2n y2 x2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ as XMa2n
XMb2p y2 x2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 m=1 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ as XMa2p
XMk2an y2 y1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 3/4 of the path inverter
XMk2ap y2 y1 vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u $ with XMk2an
XMk2bn y1 y2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as XMk2an
XMk2bp y1 y2 vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u $ as XMk2ap

* third level
XMa3n z1 y1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ fan-out near 3 into the drivers
XMa3p z1 y1 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 m=1 as=1.53p ad=0.855p ps=10.36u pd=5.26u $ with XMa3n
XMb3n z2 y2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ as XMa3n
XMb3p z2 y2 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 m=1 as=1.53p ad=0.855p ps=10.36u pd=5.26u $ as XMa3p
XMk3an z2 z1 vss vss sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u $ 3/4 of the path inverter
XMk3ap z2 z1 vdd vdd sg13_lv_pmos w=3.375u l=0.13u ng=1 m=1 as=1.148p ad=1.148p ps=7.43u pd=7.43u $ with XMk3an
XMk3bn z1 z2 vss vss sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u $ as XMk3an
XMk3bp z1 z2 vdd vdd sg13_lv_pmos w=3.375u l=0.13u ng=1 m=1 as=1.148p ad=1.148p ps=7.43u pd=7.43u $ as XMk3ap

* drivers
* The two drivers are equal, because every demux flop loads ck and ckb alike and the edge clock
* carries dummy loads up to the data clock's. Both outputs see about 120 fF.
XMa4n ck z1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 120 fF in 48 to 66 ps at tt, 20 to 80 %
XMa4p ck z1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 m=1 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ with XMa4n
XMb4n ckb z2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ as XMa4n
XMb4p ckb z2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 m=1 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ as XMa4p
XMk4an ckb ck vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ pulls the later output along
XMk4ap ckb ck vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 m=1 as=1.53p ad=0.855p ps=10.36u pd=5.26u $ with XMk4an
XMk4bn ck ckb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ as XMk4an
XMk4bp ck ckb vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 m=1 as=1.53p ad=0.855p ps=10.36u pd=5.26u $ as XMk4ap

.ends clkbuf
