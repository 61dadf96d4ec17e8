* stand-in pi32: weighted sum of the two input pairs, slowed to about 190 ps
.subckt pi32 ip in qp qn s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 si sq outp outn ib vdd vss
bq wq vss v = (u(v(s0)-0.6) + u(v(s1)-0.6) + u(v(s2)-0.6) + u(v(s3)-0.6) + u(v(s4)-0.6) + u(v(s5)-0.6)
+ + u(v(s6)-0.6) + u(v(s7)-0.6) + u(v(s8)-0.6) + u(v(s9)-0.6) + u(v(s10)-0.6) + u(v(s11)-0.6)
+ + u(v(s12)-0.6) + u(v(s13)-0.6) + u(v(s14)-0.6) + u(v(s15)-0.6) + u(v(s16)-0.6) + u(v(s17)-0.6)
+ + u(v(s18)-0.6) + u(v(s19)-0.6) + u(v(s20)-0.6) + u(v(s21)-0.6) + u(v(s22)-0.6) + u(v(s23)-0.6)
+ + u(v(s24)-0.6) + u(v(s25)-0.6) + u(v(s26)-0.6) + u(v(s27)-0.6) + u(v(s28)-0.6) + u(v(s29)-0.6)
+ + u(v(s30)-0.6) + u(v(s31)-0.6)) / 32
bsum sum vss v = (1 - 2*u(v(si)-0.6)) * (1 - v(wq)) * (v(ip) - v(in)) + (1 - 2*u(v(sq)-0.6)) * v(wq) * (v(qp) - v(qn))
rs sum slow 1k
cs slow vss 190f
bp op vss v = 0.9 + 0.2 * tanh(3 * v(slow))
bn on vss v = 0.9 - 0.2 * tanh(3 * v(slow))
rp op outp 1k
rn on outn 1k
cp outp vss 20f
cn outn vss 20f
rip ip vss 10k
rin in vss 10k
rqp qp vss 10k
rqn qn vss 10k
* two stand-ins share one 50 uA bias line, as the cell does
rib ib vss 24k
.ends pi32
