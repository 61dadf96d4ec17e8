* Supply decoupling, gate-oxide capacitance behind a damping resistor

.subckt decap top bot units=1 strips=1

* 11.4 pF a unit at tt, 3 % less at ss_cold
xcap bot gate bot bot sg13_lv_nmos w=100u l=3u ng=10 m={3*units} as=22p ad=19p ps=124.4u pd=103.8u $ 3 um long, short enough for a low channel resistance

* damping, strips in parallel
xdamp top gate bot rppd w=10u l=1.5u b=0 m={strips} $ 46 Ohm a strip, 39 Ohm of body and 7 Ohm of heads

.ends decap
