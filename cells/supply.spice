* On-chip supply network: the TIA's filter, the photodiode bias and the decoupling of both domains

.subckt supply vdda vssa vddc vssc vdda_tia pdbias

* TIA and replica supply filter, 5 Ohm and 1.2 nF, 26 MHz
xrtia vdda vdda_tia vssa rppd w=20u l=1.5u b=0 m=4
xdectia vdda_tia vssa decap units=120 damping=0

* photodiode bias, 5 kOhm and 10 pF, 3 MHz
xrpd vdda pdbias vssa rppd w=1u l=19.2u b=0
xdecpd pdbias vssa decap units=1 damping=0

* analog decoupling, 100 pF damped near sqrt(L/C)
xdeca vdda vssa decap units=10

* clock decoupling, 50 pF plain for the edges and 100 pF damped
xdecc_fast vddc vssc decap units=5 damping=0
xdecc vddc vssc decap units=10

.ends supply
