* 64-code current-steering phase interpolator, 1 GHz
.subckt pi ip in qp qn s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 si sq outp outn ib vdd vss

* input slowing
* Every input is divided towards vdd and low-passed to about 200 ps before the mixer, because
* the sum of sharp I and Q edges steps from one to the other instead of blending. The divider
* passes 0.4 of the bench swing and sets the common mode near vdd - 0.24 V.
Xrsip ip ipf vss rppd w=0.5u l=11.5u b=0 $ 6 kOhm, with Xrbip 2.4 kOhm into the filter
Xrbip ipf vdd vss rppd w=0.5u l=7.7u b=0 $ 4 kOhm, 0.4 of the swing, 60 uA from vdd on average
Xcip ipf vss cap_cmim w=6u l=6u $ 54 fF, with 30 fF of mixer gates about 200 ps
Xrsin in inf vss rppd w=0.5u l=11.5u b=0 $ as Xrsip
Xrbin inf vdd vss rppd w=0.5u l=7.7u b=0 $ as Xrbip
Xcin inf vss cap_cmim w=6u l=6u $ as Xcip
Xrsqp qp qpf vss rppd w=0.5u l=11.5u b=0 $ as Xrsip
Xrbqp qpf vdd vss rppd w=0.5u l=7.7u b=0 $ as Xrbip
Xcqp qpf vss cap_cmim w=6u l=6u $ as Xcip
Xrsqn qn qnf vss rppd w=0.5u l=11.5u b=0 $ as Xrsip
Xrbqn qnf vdd vss rppd w=0.5u l=7.7u b=0 $ as Xrbip
Xcqn qnf vss cap_cmim w=6u l=6u $ as Xcip

* bias
XMd ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 50 uA in, long for matching

* unit cells
* The units are not equal. The first is the smallest and units 12 to 14 are the largest, which
* evens out the steps against the bench at all four corners (1.2 mA in all).
Xsel0 sb0 s0 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc0 t0 ib vss vss sg13_lv_nmos w=1.56u l=1u ng=1 m=6 as=0.5304p ad=0.5304p ps=3.8u pd=3.8u $ 58 uA
XMq0 tq s0 t0 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi0 ti sb0 t0 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
Xsel1 sb1 s1 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc1 t1 ib vss vss sg13_lv_nmos w=1.96u l=1u ng=1 m=6 as=0.6664p ad=0.6664p ps=4.6u pd=4.6u $ 74 uA
XMq1 tq s1 t1 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi1 ti sb1 t1 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
Xsel2 sb2 s2 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc2 t2 ib vss vss sg13_lv_nmos w=1.9u l=1u ng=1 m=6 as=0.646p ad=0.646p ps=4.48u pd=4.48u $ 71 uA
XMq2 tq s2 t2 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi2 ti sb2 t2 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
Xsel3 sb3 s3 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc3 t3 ib vss vss sg13_lv_nmos w=1.84u l=1u ng=1 m=6 as=0.6256p ad=0.6256p ps=4.36u pd=4.36u $ 69 uA
XMq3 tq s3 t3 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi3 ti sb3 t3 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
Xsel4 sb4 s4 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc4 t4 ib vss vss sg13_lv_nmos w=1.77u l=1u ng=1 m=6 as=0.6018p ad=0.6018p ps=4.22u pd=4.22u $ 66 uA
XMq4 tq s4 t4 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi4 ti sb4 t4 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
Xsel5 sb5 s5 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc5 t5 ib vss vss sg13_lv_nmos w=1.72u l=1u ng=1 m=6 as=0.5848p ad=0.5848p ps=4.12u pd=4.12u $ 64 uA
XMq5 tq s5 t5 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi5 ti sb5 t5 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
Xsel6 sb6 s6 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc6 t6 ib vss vss sg13_lv_nmos w=1.77u l=1u ng=1 m=6 as=0.6018p ad=0.6018p ps=4.22u pd=4.22u $ 66 uA
XMq6 tq s6 t6 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi6 ti sb6 t6 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
Xsel7 sb7 s7 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc7 t7 ib vss vss sg13_lv_nmos w=1.78u l=1u ng=1 m=6 as=0.6052p ad=0.6052p ps=4.24u pd=4.24u $ 67 uA
XMq7 tq s7 t7 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi7 ti sb7 t7 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
Xsel8 sb8 s8 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc8 t8 ib vss vss sg13_lv_nmos w=1.86u l=1u ng=1 m=6 as=0.6324p ad=0.6324p ps=4.4u pd=4.4u $ 70 uA
XMq8 tq s8 t8 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi8 ti sb8 t8 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
Xsel9 sb9 s9 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc9 t9 ib vss vss sg13_lv_nmos w=1.95u l=1u ng=1 m=6 as=0.663p ad=0.663p ps=4.58u pd=4.58u $ 73 uA
XMq9 tq s9 t9 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi9 ti sb9 t9 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
Xsel10 sb10 s10 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc10 t10 ib vss vss sg13_lv_nmos w=2.12u l=1u ng=1 m=6 as=0.7208p ad=0.7208p ps=4.92u pd=4.92u $ 80 uA
XMq10 tq s10 t10 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi10 ti sb10 t10 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
Xsel11 sb11 s11 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc11 t11 ib vss vss sg13_lv_nmos w=2.25u l=1u ng=1 m=6 as=0.765p ad=0.765p ps=5.18u pd=5.18u $ 84 uA
XMq11 tq s11 t11 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi11 ti sb11 t11 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
Xsel12 sb12 s12 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc12 t12 ib vss vss sg13_lv_nmos w=2.43u l=1u ng=1 m=6 as=0.8262p ad=0.8262p ps=5.54u pd=5.54u $ 91 uA
XMq12 tq s12 t12 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi12 ti sb12 t12 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
Xsel13 sb13 s13 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc13 t13 ib vss vss sg13_lv_nmos w=2.47u l=1u ng=1 m=6 as=0.8398p ad=0.8398p ps=5.62u pd=5.62u $ 93 uA
XMq13 tq s13 t13 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi13 ti sb13 t13 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
Xsel14 sb14 s14 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc14 t14 ib vss vss sg13_lv_nmos w=2.5u l=1u ng=1 m=6 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 94 uA
XMq14 tq s14 t14 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi14 ti sb14 t14 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
Xsel15 sb15 s15 vdd vss sg13g2_inv_1 $ static select, smallest cell
XMc15 t15 ib vss vss sg13_lv_nmos w=2.14u l=1u ng=1 m=6 as=0.7276p ad=0.7276p ps=4.96u pd=4.96u $ 80 uA
XMq15 tq s15 t15 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop
XMi15 ti sb15 t15 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as the unit, little drop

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

.ends pi
