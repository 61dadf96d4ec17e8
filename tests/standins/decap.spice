* stand-in decap: 9.9 pF a unit behind 46 Ohm a damping strip
.subckt decap top bot units=1 strips=1
rdamp top gate {46/strips}
cgate gate bot {9.9p*units}
.ends decap
