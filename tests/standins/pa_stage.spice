* stand-in pa_stage: 3.3 V/V, 0.3 V differential limit, 1 kOhm output, 4 GHz
.subckt pa_stage inp inn outp outn ib vdd vss first=0
bp op vss v = 0.9 + 0.15 * tanh(11 * (v(inp) - v(inn)))
bn on vss v = 0.9 - 0.15 * tanh(11 * (v(inp) - v(inn)))
rp op outp 1k
rn on outn 1k
cp outp vss 40f
cn outn vss 40f
rib ib vss 12k
.ends pa_stage
