* Divide-by-two of the data clock, making clk500

.subckt div2 ck q qb vdd vss
* No reset. The start state only decides which bit of a pair lands first in a word.

* local clock pair
* The cell has no ckb port, so the flop's complement clock is made here. A pass gate that is
* always on stands against the inverter, as in the clock buffer, so that the two edges arrive
* together and the flop's master and slave never conduct at once.
XMin ck_b ck vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ one flop clock pin
XMip ck_b ck vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u $ 1.5 times XMin
XMtn ck vdd ck_local vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ as slow as XMin
XMtp ck vss ck_local vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u $ as XMtn

xtoggle state_b ck_local ck_b state state_b vdd vss dff $ qb loaded by its own d and one buffer
xdrive q state vdd vss sg13g2_buf_8                    $ x8, about 90 fF of en and clk500 route
xdrive_b qb state_b vdd vss sg13g2_buf_1               $ x1, qb has no load in the lane

* wire loads
* en to four demux cells, 250 um of Metal2, and clk500 to the logic, 150 um, at 0.2 fF/um
cq q vss 80f
* logic clock input, about 5 fF
cq_logic q vss 5f
.ends div2
