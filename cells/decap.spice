* Supply decoupling, gate-oxide capacitance behind a damping resistor

.subckt decap top bot units=1 strips=1 finger=3 fingers=10

* 11.4 pF a unit at tt, 3 % less at ss_cold
* The kit's MOS model is quasi-static at rfmode=0, so no run sees the channel's resistance, which
* grows with the square of the finger length. A decap that must be fast takes 1 um fingers (finger=1).
* The kit's RF model also charges each instance one gate connection of 40 Ohm, so a fast decap is
* listed as one instance a finger (fingers=1), as every finger's gate is contacted in the drawing.
xcap bot gate bot bot sg13_lv_nmos w={fingers*10u} l={finger*1u} ng={fingers} m={90*units/(finger*fingers)}
+ as={fingers*2.2p} ad={fingers*1.9p} ps={fingers*12.44u} pd={fingers*10.38u} $ 10 um fingers, 900 um2 of gate a unit

* damping, strips in parallel
xdamp top gate bot rppd w=10u l=1.5u b=0 m={strips} $ 46 Ohm a strip, 39 Ohm of body and 7 Ohm of heads

.ends decap
