* Supply decoupling unit, gate-oxide capacitance behind a damping resistor

.subckt decap top bot units=1 damping=1

* 10 pF a unit at about 11 fF/um2, 3 um long so the channel adds little series resistance
xcap bot gate bot bot sg13_lv_nmos w=100u l=3u ng=10 m={3*units} as=22p ad=19p ps=124.4u pd=103.8u

* damping, about 40 Ohm a unit, shorted out of the way by damping=0 through parallel copies
xdamp top gate bot rppd w=10u l=1.5u b=0 m={units*damping+100*units*(1-damping)}

.ends decap
