* stand-in pa_dac: -15 to +80 mV at the TIA output, through a 3.3 V/V first stage with 1 kOhm loads
.subckt pa_dac d0 d1 d2 d3 d4 d5 d6 d7 outp outn ib vdd vss
bcode code vss v = u(v(d0)-0.6) + 2*u(v(d1)-0.6) + 4*u(v(d2)-0.6) + 8*u(v(d3)-0.6)
+ + 16*u(v(d4)-0.6) + 32*u(v(d5)-0.6) + 64*u(v(d6)-0.6) + 128*u(v(d7)-0.6)
bshiftp vss outp i = -3.3 * (-15m + v(code) * 95m / 255) / 2k
bshiftn vss outn i = 3.3 * (-15m + v(code) * 95m / 255) / 2k
rib ib vss 12k
.ends pa_dac
