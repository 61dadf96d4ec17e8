postamp bench: gain, bandwidth, offset DAC thresholds and supply of the postamplifier

.include cells/postamp.spice

* supplies
* The TIA and the bias block have rails of their own, so supply_ma is the postamplifier alone.
vdd vdd 0 {vdd}
vtia vddt 0 {vdd}
vbias vb 0 {vdd}

* bias block from the 50 uA reference, as in the lane
* The four clock-path outputs have no load here, so they are sunk to ground.
iref vb iref 50u
xbias iref ibt ib1 ib2 ib3 ibdac 0 0 0 0 vb 0 bias

* The TIA drives stage 1, so the input common mode is the TIA's own at each corner.
ipd vddt pd dc 10u ac 1u
xtia pd tout tref ibt vddt 0 tia

* vth shifts inn below the TIA output; at the output crossing, tref - inn is the threshold
vth tout inn dc 0

* DAC code from one source
vcode code 0 0
bd0 d0 0 v = {vdd}*(floor(floor(v(code)+0.5)/1) - 2*floor(floor(v(code)+0.5)/2))
bd1 d1 0 v = {vdd}*(floor(floor(v(code)+0.5)/2) - 2*floor(floor(v(code)+0.5)/4))
bd2 d2 0 v = {vdd}*(floor(floor(v(code)+0.5)/4) - 2*floor(floor(v(code)+0.5)/8))
bd3 d3 0 v = {vdd}*(floor(floor(v(code)+0.5)/8) - 2*floor(floor(v(code)+0.5)/16))
bd4 d4 0 v = {vdd}*(floor(floor(v(code)+0.5)/16) - 2*floor(floor(v(code)+0.5)/32))
bd5 d5 0 v = {vdd}*(floor(floor(v(code)+0.5)/32) - 2*floor(floor(v(code)+0.5)/64))
bd6 d6 0 v = {vdd}*(floor(floor(v(code)+0.5)/64) - 2*floor(floor(v(code)+0.5)/128))
bd7 d7 0 v = {vdd}*(floor(floor(v(code)+0.5)/128) - 2*floor(floor(v(code)+0.5)/256))

xpa tref inn outp outn d0 d1 d2 d3 d4 d5 d6 d7 ib1 ib2 ib3 ibdac vdd 0 postamp

* four slicer inputs at 8 fF each, and the lane's 150 um of Metal3 at 0.2 fF/um
cslp outp 0 62f
csln outn 0 62f

.control
set num_threads=1

* results live in the constants plot, so they outlast each analysis
let threshold = vector(256)
let tia_offset = 0
let code_now = 0

* TIA offset at 10 uA
op
let tia_offset[0] = v(tref) - v(tout)

* One nested sweep, vth inside the code, so the operating point is solved only once.
* Each code's output rises through zero once, and the rise number is the code plus one.
dc vth -0.035 0.105 0.0005 vcode 0 255 1
let vd = v(outp) - v(outn)
while code_now < 256
  let rise_number = code_now + 1
  meas dc crossing when vd=0 rise=$&rise_number
  let threshold[code_now] = (crossing + tia_offset)*1000
  let code_now[0] = code_now + 1
end

setplot const
let step = threshold[1,255] - threshold[0,254]
let dac_low_mv = threshold[0]
let dac_high_mv = threshold[255]
let dac_step_min_mv = vecmin(step)
let dac_step_max_mv = vecmax(step)
print dac_low_mv dac_high_mv dac_step_min_mv dac_step_max_mv

* code for 10 mV, the balance of 10 uA average on a 1 kOhm TIA
let below = threshold lt 10
let dac_code_10mv = mean(below)*length(below)
print dac_code_10mv

* supply and gain with the output balanced at code 40
alter vcode dc = 40
let balance = threshold[40]/1000 - tia_offset
alter vth dc = $&balance
op
let supply_ma = -i(vdd)*1000
let out_cm_v = (v(outp) + v(outn))/2
let in_cm_v = v(tref)
print supply_ma out_cm_v in_cm_v

ac dec 50 1e6 2e10
let gain = db(v(outp) - v(outn)) - db(v(tref) - v(inn))
meas ac gain_db find gain at=1e6
let drop = gain - gain_db + 3
meas ac corner when drop=0 fall=last
meas ac gain_max max gain
let bw_ghz = corner/1e9
let peaking_db = gain_max - gain_db
print bw_ghz peaking_db
.endc

.end
