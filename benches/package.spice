* Package and board: bond wires from the board's supplies and ground, substrate between the grounds

.subckt package vdda_board vddc_board vdda vssa vddc vssc

* analog supply, one pin pair
lbond_vdda vdda_board bond_vdda 1n
rbond_vdda bond_vdda vdda 0.1
lbond_vssa 0 bond_vssa 1n
rbond_vssa bond_vssa vssa 0.1

* clock supply, two pin pairs for the edge currents
lbond_vddc1 vddc_board bond_vddc1 1n
rbond_vddc1 bond_vddc1 vddc 0.1
lbond_vddc2 vddc_board bond_vddc2 1n
rbond_vddc2 bond_vddc2 vddc 0.1
lbond_vssc1 0 bond_vssc1 1n
rbond_vssc1 bond_vssc1 vssc 0.1
lbond_vssc2 0 bond_vssc2 1n
rbond_vssc2 bond_vssc2 vssc 0.1

* substrate
rsubstrate vssa vssc 10

.ends package
