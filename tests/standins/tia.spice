* stand-in tia: ideal 1 kOhm transimpedance with one 1.5 GHz pole
.subckt tia in out ref ib vdd vss
vsense in inx 0
bmid inx vss v = 0.55
bout o1 vss v = 0.75 - 1000 * i(vsense)
ro o1 out 1k
co out vss 106f
bref ref vss v = 0.75
rib ib vss 12k
.ends tia
