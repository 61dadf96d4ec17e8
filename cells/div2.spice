* Divide-by-two of the data clock, making clk500

.subckt div2 ck q qb vdd vss
* No reset. The start state only decides which bit of a pair lands first in a word.

xtoggle state state_b ck state_b vdd vdd vss sg13g2_dfrbp_1  $ x1, Q_N loaded by its own D and one buffer
xdrive q state vdd vss sg13g2_buf_8                          $ x8, about 90 fF of en and clk500 route
xdrive_b qb state_b vdd vss sg13g2_buf_1                     $ x1, qb has no load in the lane

* wire loads
* en to four demux cells, 250 um of Metal2, and clk500 to the logic, 150 um, at 0.2 fF/um
cq q vss 80f
* logic clock input, about 5 fF
cq_logic q vss 5f
.ends div2
