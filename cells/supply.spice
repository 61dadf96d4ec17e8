* On-chip supply network of the lane

.subckt supply vdda vssa vddc vssc vdda_tia pdbias

* TIA and replica filter, 23 MHz
xrtia vdda vdda_tia vssa rppd w=20u l=1.5u b=0 m=4 $ 5.75 Ohm, 29 mV of drop at ss_cold against 40 mV allowed
xdectia vdda_tia vssa decap units=105 strips=500 $ 1.2 nF, its strips under 0.1 Ohm so the filter keeps falling past 1 GHz

* photodiode bias, 5 MHz
* The photodiode's 0.5 pF and this decap divide the signal above the corner, so the decap is 90
* times the photodiode. With 23 pF the TIA lost 0.2 dB of its high band.
xrpd vdda pdbias vssa rppd w=4u l=10.5u b=0 $ 700 Ohm, leaves 0.51 V across the photodiode at 40 uA at ss_cold
xdecpd pdbias vssa decap units=4 strips=20 $ 45 pF

* analog decoupling
xdeca vdda vssa decap units=9 strips=10 $ 100 pF at 4.6 Ohm, sqrt(L/C) of the one pin pair's 2 nH

* clock decoupling
* Each clock edge takes about 150 fC in some 40 ps, faster than a damped decap can give it, so
* 45 pF is left nearly undamped. With all 150 pF damped, vddc rippled 30 mVpp under such edges.
* Its 1 um fingers keep the channel's own resistance near 0.07 Ohm (0.5 Ohm with 3 um fingers),
* which the quasi-static runs leave out (doc/notes/vddc-decap-channel-resistance.md).
xdecc_fast vddc vssc decap units=4 strips=80 finger=1 fingers=1 $ 45 pF at 0.6 Ohm, 26 ps
xdecc vddc vssc decap units=10 strips=13 $ 114 pF at 3.5 Ohm, the least peaking beside the fast part

.ends supply
