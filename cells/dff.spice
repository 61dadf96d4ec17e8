* D flip-flop on the rising edge of ck, static, no reset
.subckt dff d ck ckb q qb vdd vss
* ck and ckb come from the clock buffer. There is no clock inverter inside, so a skew between them
* eats into hold, and every user must bring both.

* master, open while ck is low
XMmn d ckb m vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ small, it is most of the clock load
XMmp d ck m vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u $ 1.5 times XMmn
XMan mb m vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ drives the slave gate and node s only
XMap mb m vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u $ 1.5 times XMan

* master keeper, on while ck is high
XMkmn m ck km_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds only, narrow to keep the clock load low
XMkmnd km_n mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMkmn
XMkmp m ckb km_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMkmn
XMkmpd km_p mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMkmn

* slave, open while ck is high
XMsn mb ck s vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ as XMmn
XMsp mb ckb s vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u $ as XMmp
XMqn q s vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ 45 fF of rx_bits route well inside a period
XMqp q s vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u $ 1.5 times XMqn

* slave keeper, on while ck is low
XMksn s ckb ks_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMkmn
XMksnd ks_n q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMkmn
XMksp s ck ks_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMkmn
XMkspd ks_p q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMkmn

* complement output
* qb is buffered from q rather than taken from node s. In a toggle loop s would otherwise meet the
* opposite level stored on m when the master opens, and the charge sharing glitches q.
XMbn qb q vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ one flop input or a mux select
XMbp qb q vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u $ 1.5 times XMbn
.ends dff
