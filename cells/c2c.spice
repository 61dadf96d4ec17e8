* cml2cmos: interpolator output to a full-swing clock
.subckt c2c inp inn out ib vdd vss

* limiting preamplifier
XMd ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 50 uA in, long for matching
XMt tail ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 200 uA
XM1 pn inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ switches fully on the 0.4 V interpolator swing
XM2 pp inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ as XM1
Xr1 pp vdd vss rppd w=1u l=8.5u b=0 $ 2.3 kOhm, 0.45 V swing, output pole near 40 ps
Xr2 pn vdd vss rppd w=1u l=8.5u b=0 $ as Xr1

* switching threshold
* A shorted replica of the first inverters sets the bias of their AC-coupled inputs. Self-biasing
* each inverter instead lets its input drift with the waveform's asymmetry, which moves the duty
* cycle and settles over tens of nanoseconds.
XMnr vm vm vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ half of XMnap, same ratio
XMpr vm vm vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ half of XMpap
Xrbp vm ap vss rhigh w=0.5u l=22u b=0 $ 60 kOhm, 13 ns with Xcp
Xrbn vm an vss rhigh w=0.5u l=22u b=0 $ as Xrbp
Xcp pp ap cap_cmim w=12u l=12u $ 216 fF, 20 times the inverter input
Xcn pn an cap_cmim w=12u l=12u $ as Xcp

* inverters, true and complement
XMnap bp ap vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ full swing at ss_cold from 0.3 V
XMpap bp ap vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice XMnap, threshold near vdd/2
XMnan bn an vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as XMnap
XMpan bn an vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as XMpap
XMnbp out bp vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ drives the clock buffer input
XMpbp out bp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice XMnbp
XMnbn outb bn vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as XMnbp
XMpbn outb bn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as XMpbp

* cross-coupling
* Each path errs in duty cycle in its own sense, so tying out to outb averages the error away.
XMnk1 outb out vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ half of the path inverter
XMpk1 outb out vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ twice XMnk1
XMnk2 out outb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as XMnk1
XMpk2 out outb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as XMpk1

.ends c2c
