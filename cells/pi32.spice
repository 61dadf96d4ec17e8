* 128-code current-steering phase interpolator, 800 MHz
.subckt pi32 ip in qp qn s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 si sq outp outn ib vdd vss

* input slowing
* As in pi, each input is divided towards vdd and low-passed before the mixer, here to about
* 250 ps, because adjacent inputs are only 312 ps apart at 800 MHz and sharp edges would step
* from one to the other instead of blending.
Xrsip ip ipf vss rppd w=0.5u l=11.5u b=0 $ 6 kOhm, with Xrbip 2.4 kOhm into the filter
Xrbip ipf vdd vss rppd w=0.5u l=7.7u b=0 $ 4 kOhm, 0.4 of the swing, 60 uA from vdd on average
Xcip ipf vss cap_cmim w=7u l=7u $ 74 fF, with 30 fF of mixer gates about 250 ps
Xrsin in inf vss rppd w=0.5u l=11.5u b=0 $ as Xrsip
Xrbin inf vdd vss rppd w=0.5u l=7.7u b=0 $ as Xrbip
Xcin inf vss cap_cmim w=7u l=7u $ as Xcip
Xrsqp qp qpf vss rppd w=0.5u l=11.5u b=0 $ as Xrsip
Xrbqp qpf vdd vss rppd w=0.5u l=7.7u b=0 $ as Xrbip
Xcqp qpf vss cap_cmim w=7u l=7u $ as Xcip
Xrsqn qn qnf vss rppd w=0.5u l=11.5u b=0 $ as Xrsip
Xrbqn qnf vdd vss rppd w=0.5u l=7.7u b=0 $ as Xrbip
Xcqn qnf vss cap_cmim w=7u l=7u $ as Xcip

* bias
* Two interpolators share one 50 uA output of the bias block, so each diode takes 25 uA and the
* pair's ib node is a single gate line at the same density as in pi.
XMd ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 25 uA in, long for matching

* unit cells
* The units are not equal, and follow pi's profile split in halves, because the inputs have the
* same shape in fractions of the period (1.20 mA in all).
Xsel0 sb0 s0 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc0 t0 ib vss vss sg13_lv_nmos w=1.55u l=1u ng=1 m=3 as=0.527p ad=0.527p ps=3.78u pd=3.78u $ 29 uA
XMq0 tq s0 t0 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi0 ti sb0 t0 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq0
Xsel1 sb1 s1 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc1 t1 ib vss vss sg13_lv_nmos w=1.55u l=1u ng=1 m=3 as=0.527p ad=0.527p ps=3.78u pd=3.78u $ 29 uA
XMq1 tq s1 t1 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi1 ti sb1 t1 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq1
Xsel2 sb2 s2 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc2 t2 ib vss vss sg13_lv_nmos w=1.97u l=1u ng=1 m=3 as=0.6698p ad=0.6698p ps=4.62u pd=4.62u $ 37 uA
XMq2 tq s2 t2 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi2 ti sb2 t2 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq2
Xsel3 sb3 s3 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc3 t3 ib vss vss sg13_lv_nmos w=1.97u l=1u ng=1 m=3 as=0.6698p ad=0.6698p ps=4.62u pd=4.62u $ 37 uA
XMq3 tq s3 t3 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi3 ti sb3 t3 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq3
Xsel4 sb4 s4 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc4 t4 ib vss vss sg13_lv_nmos w=1.89u l=1u ng=1 m=3 as=0.6426p ad=0.6426p ps=4.46u pd=4.46u $ 35 uA
XMq4 tq s4 t4 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi4 ti sb4 t4 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq4
Xsel5 sb5 s5 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc5 t5 ib vss vss sg13_lv_nmos w=1.89u l=1u ng=1 m=3 as=0.6426p ad=0.6426p ps=4.46u pd=4.46u $ 35 uA
XMq5 tq s5 t5 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi5 ti sb5 t5 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq5
Xsel6 sb6 s6 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc6 t6 ib vss vss sg13_lv_nmos w=1.84u l=1u ng=1 m=3 as=0.6256p ad=0.6256p ps=4.36u pd=4.36u $ 34 uA
XMq6 tq s6 t6 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi6 ti sb6 t6 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq6
Xsel7 sb7 s7 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc7 t7 ib vss vss sg13_lv_nmos w=1.84u l=1u ng=1 m=3 as=0.6256p ad=0.6256p ps=4.36u pd=4.36u $ 34 uA
XMq7 tq s7 t7 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi7 ti sb7 t7 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq7
Xsel8 sb8 s8 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc8 t8 ib vss vss sg13_lv_nmos w=1.76u l=1u ng=1 m=3 as=0.5984p ad=0.5984p ps=4.2u pd=4.2u $ 33 uA
XMq8 tq s8 t8 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi8 ti sb8 t8 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq8
Xsel9 sb9 s9 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc9 t9 ib vss vss sg13_lv_nmos w=1.76u l=1u ng=1 m=3 as=0.5984p ad=0.5984p ps=4.2u pd=4.2u $ 33 uA
XMq9 tq s9 t9 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi9 ti sb9 t9 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq9
Xsel10 sb10 s10 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc10 t10 ib vss vss sg13_lv_nmos w=1.71u l=1u ng=1 m=3 as=0.5814p ad=0.5814p ps=4.1u pd=4.1u $ 32 uA
XMq10 tq s10 t10 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi10 ti sb10 t10 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq10
Xsel11 sb11 s11 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc11 t11 ib vss vss sg13_lv_nmos w=1.71u l=1u ng=1 m=3 as=0.5814p ad=0.5814p ps=4.1u pd=4.1u $ 32 uA
XMq11 tq s11 t11 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi11 ti sb11 t11 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq11
Xsel12 sb12 s12 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc12 t12 ib vss vss sg13_lv_nmos w=1.76u l=1u ng=1 m=3 as=0.5984p ad=0.5984p ps=4.2u pd=4.2u $ 33 uA
XMq12 tq s12 t12 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi12 ti sb12 t12 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq12
Xsel13 sb13 s13 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc13 t13 ib vss vss sg13_lv_nmos w=1.76u l=1u ng=1 m=3 as=0.5984p ad=0.5984p ps=4.2u pd=4.2u $ 33 uA
XMq13 tq s13 t13 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi13 ti sb13 t13 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq13
Xsel14 sb14 s14 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc14 t14 ib vss vss sg13_lv_nmos w=1.79u l=1u ng=1 m=3 as=0.6086p ad=0.6086p ps=4.26u pd=4.26u $ 34 uA
XMq14 tq s14 t14 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi14 ti sb14 t14 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq14
Xsel15 sb15 s15 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc15 t15 ib vss vss sg13_lv_nmos w=1.79u l=1u ng=1 m=3 as=0.6086p ad=0.6086p ps=4.26u pd=4.26u $ 34 uA
XMq15 tq s15 t15 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi15 ti sb15 t15 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq15
Xsel16 sb16 s16 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc16 t16 ib vss vss sg13_lv_nmos w=1.87u l=1u ng=1 m=3 as=0.6358p ad=0.6358p ps=4.42u pd=4.42u $ 35 uA
XMq16 tq s16 t16 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi16 ti sb16 t16 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq16
Xsel17 sb17 s17 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc17 t17 ib vss vss sg13_lv_nmos w=1.87u l=1u ng=1 m=3 as=0.6358p ad=0.6358p ps=4.42u pd=4.42u $ 35 uA
XMq17 tq s17 t17 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi17 ti sb17 t17 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq17
Xsel18 sb18 s18 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc18 t18 ib vss vss sg13_lv_nmos w=1.95u l=1u ng=1 m=3 as=0.663p ad=0.663p ps=4.58u pd=4.58u $ 37 uA
XMq18 tq s18 t18 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi18 ti sb18 t18 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq18
Xsel19 sb19 s19 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc19 t19 ib vss vss sg13_lv_nmos w=1.95u l=1u ng=1 m=3 as=0.663p ad=0.663p ps=4.58u pd=4.58u $ 37 uA
XMq19 tq s19 t19 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi19 ti sb19 t19 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq19
Xsel20 sb20 s20 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc20 t20 ib vss vss sg13_lv_nmos w=2.13u l=1u ng=1 m=3 as=0.7242p ad=0.7242p ps=4.94u pd=4.94u $ 40 uA
XMq20 tq s20 t20 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi20 ti sb20 t20 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq20
Xsel21 sb21 s21 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc21 t21 ib vss vss sg13_lv_nmos w=2.13u l=1u ng=1 m=3 as=0.7242p ad=0.7242p ps=4.94u pd=4.94u $ 40 uA
XMq21 tq s21 t21 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi21 ti sb21 t21 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq21
Xsel22 sb22 s22 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc22 t22 ib vss vss sg13_lv_nmos w=2.24u l=1u ng=1 m=3 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u $ 42 uA
XMq22 tq s22 t22 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi22 ti sb22 t22 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq22
Xsel23 sb23 s23 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc23 t23 ib vss vss sg13_lv_nmos w=2.24u l=1u ng=1 m=3 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u $ 42 uA
XMq23 tq s23 t23 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi23 ti sb23 t23 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq23
Xsel24 sb24 s24 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc24 t24 ib vss vss sg13_lv_nmos w=2.43u l=1u ng=1 m=3 as=0.8262p ad=0.8262p ps=5.54u pd=5.54u $ 46 uA
XMq24 tq s24 t24 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi24 ti sb24 t24 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq24
Xsel25 sb25 s25 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc25 t25 ib vss vss sg13_lv_nmos w=2.43u l=1u ng=1 m=3 as=0.8262p ad=0.8262p ps=5.54u pd=5.54u $ 46 uA
XMq25 tq s25 t25 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi25 ti sb25 t25 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq25
Xsel26 sb26 s26 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc26 t26 ib vss vss sg13_lv_nmos w=2.48u l=1u ng=1 m=3 as=0.8432p ad=0.8432p ps=5.64u pd=5.64u $ 46 uA
XMq26 tq s26 t26 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi26 ti sb26 t26 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq26
Xsel27 sb27 s27 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc27 t27 ib vss vss sg13_lv_nmos w=2.48u l=1u ng=1 m=3 as=0.8432p ad=0.8432p ps=5.64u pd=5.64u $ 46 uA
XMq27 tq s27 t27 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi27 ti sb27 t27 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq27
Xsel28 sb28 s28 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc28 t28 ib vss vss sg13_lv_nmos w=2.51u l=1u ng=1 m=3 as=0.8534p ad=0.8534p ps=5.7u pd=5.7u $ 47 uA
XMq28 tq s28 t28 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi28 ti sb28 t28 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq28
Xsel29 sb29 s29 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc29 t29 ib vss vss sg13_lv_nmos w=2.51u l=1u ng=1 m=3 as=0.8534p ad=0.8534p ps=5.7u pd=5.7u $ 47 uA
XMq29 tq s29 t29 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi29 ti sb29 t29 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq29
Xsel30 sb30 s30 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc30 t30 ib vss vss sg13_lv_nmos w=2.13u l=1u ng=1 m=3 as=0.7242p ad=0.7242p ps=4.94u pd=4.94u $ 40 uA
XMq30 tq s30 t30 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi30 ti sb30 t30 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq30
Xsel31 sb31 s31 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc31 t31 ib vss vss sg13_lv_nmos w=2.13u l=1u ng=1 m=3 as=0.7242p ad=0.7242p ps=4.94u pd=4.94u $ 40 uA
XMq31 tq s31 t31 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi31 ti sb31 t31 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMq31

* signs
Xsigni sib si vdd vss sg13g2_inv_1 $ static sign, smallest cell
Xsignq sqb sq vdd vss sg13g2_inv_1 $ static sign, smallest cell
XMip tip sib ti vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ 1.2 mA at 60 mV
XMin tin si ti vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ as XMip
XMqp tqp sqb tq vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ as XMip
XMqn tqn sq tq vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ as XMip

* mixer
XM1 outn ipf tip vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ 90 % switched at 0.3 V differential
XM2 outp inf tip vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ as XM1
XM3 outp ipf tin vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ as XM1
XM4 outn inf tin vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ as XM1
XM5 outn qpf tqp vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ as XM1
XM6 outp qnf tqp vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ as XM1
XM7 outp qpf tqn vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ as XM1
XM8 outn qnf tqn vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ as XM1
Xrlp outp vdd vss rppd w=2u l=2.6u b=0 $ 400 Ohm, 0.4 V single-ended swing at 1.2 mA
Xrln outn vdd vss rppd w=2u l=2.6u b=0 $ as Xrlp

.ends pi32
