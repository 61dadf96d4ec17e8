* stand-in bias: ideal 50 uA into every block
.subckt bias iref ib_tia ib_pa1 ib_pa2 ib_pa3 ib_dac ib_pid ib_pie ib_ckd ib_cke vdd vss
rref iref vss 12k
itia vdd ib_tia 50u
ipa1 vdd ib_pa1 50u
ipa2 vdd ib_pa2 50u
ipa3 vdd ib_pa3 50u
idac vdd ib_dac 50u
ipid vdd ib_pid 50u
ipie vdd ib_pie 50u
ickd vdd ib_ckd 50u
icke vdd ib_cke 50u
.ends bias
