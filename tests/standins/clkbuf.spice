* stand-in clkbuf: true and complement with 20 ps edges
.subckt clkbuf in ck ckb vdd vss
bt t1 vss v = 0.6 + 0.6 * tanh(30 * (v(in) - 0.6))
bc c1 vss v = 0.6 - 0.6 * tanh(30 * (v(in) - 0.6))
rt t1 ck 100
rc c1 ckb 100
ct ck vss 100f
cc ckb vss 100f
.ends clkbuf
