* stand-in bias: resistive loads in place of the mirrors
.subckt bias iref ib_tia ib_pa1 ib_pa2 ib_pa3 ib_dac ib_pid ib_pie ib_ckd ib_cke vdd vss
rref iref vss 12k
.ends bias
