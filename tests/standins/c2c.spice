* stand-in c2c: limiting comparator to rail levels
.subckt c2c inp inn out ib vdd vss
bo o1 vss v = 0.6 + 0.6 * tanh(30 * (v(inp) - v(inn)))
ro o1 out 1k
co out vss 20f
rib ib vss 12k
.ends c2c
