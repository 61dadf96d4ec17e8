* Bias mirrors, nine 50 uA outputs from the 50 uA reference

.subckt bias iref ib_tia ib_pa1 ib_pa2 ib_pa3 ib_dac ib_pid ib_pie ib_ckd ib_cke vdd vss

* reference and the PMOS gate line
xref iref iref vss vss sg13_lv_nmos w=4u l=8u ng=1 m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 8 um long so the 1:10 copy holds against a 0.3 V higher drain
xrefcopy pg iref vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 uA, keeps the block within 0.51 mA
xpdiode pg pg vdd vdd sg13_lv_pmos w=8.2u l=4u ng=1 as=2.788p ad=2.788p ps=17.08u pd=17.08u $ 2.5 % wider than an output unit, which centres the spread over the corners

* outputs, each ten units at 5 uA
* Long single PMOS rather than cascodes, because at ss a 0.75 V pin leaves 0.39 V.
xout_tia ib_tia pg vdd vdd sg13_lv_pmos w=8u l=4u ng=1 m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 4 um long for 1 % over the 0.4 to 0.75 V pin range
xout_pa1 ib_pa1 pg vdd vdd sg13_lv_pmos w=8u l=4u ng=1 m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xout_pa2 ib_pa2 pg vdd vdd sg13_lv_pmos w=8u l=4u ng=1 m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xout_pa3 ib_pa3 pg vdd vdd sg13_lv_pmos w=8u l=4u ng=1 m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xout_dac ib_dac pg vdd vdd sg13_lv_pmos w=8u l=4u ng=1 m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xout_pid ib_pid pg vdd vdd sg13_lv_pmos w=8u l=4u ng=1 m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xout_pie ib_pie pg vdd vdd sg13_lv_pmos w=8u l=4u ng=1 m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xout_ckd ib_ckd pg vdd vdd sg13_lv_pmos w=8u l=4u ng=1 m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xout_cke ib_cke pg vdd vdd sg13_lv_pmos w=8u l=4u ng=1 m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends bias
