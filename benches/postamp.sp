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

* For the DAC sweeps the inputs are held at the TIA's own levels and the TIA is switched off.
* Solved with the stages at each of the 1,700 points, its 450 extracted finger devices made every
* fallback to gmin stepping at ss_cold and ff far slower.
rlinkp tref inp 1m
rlinkn tout ref_n 1m
vholdp holdp 0 dc 0
vholdn holdn 0 dc 0
rholdp holdp inp 1e15
rholdn holdn ref_n 1e15

* vth and the window source shift inn below the TIA output; at the output crossing, inp - inn is
* the threshold
vth ref_n mid dc 0
bwin mid inn v = v(en)*(v(line0) + (v(line1) - v(line0))*v(wincode)/255 + (1 - 2*v(winodd))*(0.003*v(winstep) - 0.0075))

* Window sweep: one index walks every code in turn, six inputs a code at 3 mV about the line
* through the end codes' thresholds, upwards on even codes and downwards on odd ones. Each point
* then moves the input by 3 mV or the code by one, which Newton takes in a few iterations.
vidx idx 0 dc 0
ven en 0 dc 0
vline0 line0 0 dc 0
vline1 line1 0 dc 0
bwincode wincode 0 v = floor((v(idx) + 0.5)/6)
bwinstep winstep 0 v = floor(v(idx) + 0.5) - 6*v(wincode)
bwinodd winodd 0 v = v(wincode) - 2*floor(v(wincode)/2 + 0.25)

* DAC code from vcode, or from the window sweep's index
vcode codeset 0 0
bcode code 0 v = v(codeset) + v(en)*v(wincode)
bd0 d0 0 v = {vdd}*(floor(floor(v(code)+0.5)/1) - 2*floor(floor(v(code)+0.5)/2))
bd1 d1 0 v = {vdd}*(floor(floor(v(code)+0.5)/2) - 2*floor(floor(v(code)+0.5)/4))
bd2 d2 0 v = {vdd}*(floor(floor(v(code)+0.5)/4) - 2*floor(floor(v(code)+0.5)/8))
bd3 d3 0 v = {vdd}*(floor(floor(v(code)+0.5)/8) - 2*floor(floor(v(code)+0.5)/16))
bd4 d4 0 v = {vdd}*(floor(floor(v(code)+0.5)/16) - 2*floor(floor(v(code)+0.5)/32))
bd5 d5 0 v = {vdd}*(floor(floor(v(code)+0.5)/32) - 2*floor(floor(v(code)+0.5)/64))
bd6 d6 0 v = {vdd}*(floor(floor(v(code)+0.5)/64) - 2*floor(floor(v(code)+0.5)/128))
bd7 d7 0 v = {vdd}*(floor(floor(v(code)+0.5)/128) - 2*floor(floor(v(code)+0.5)/256))

xpa inp inn outp outn d0 d1 d2 d3 d4 d5 d6 d7 ib1 ib2 ib3 ibdac vdd 0 postamp

* four slicer inputs at 8 fF each, and the lane's 150 um of Metal3 at 0.2 fF/um
cslp outp 0 62f
csln outn 0 62f

.control
set num_threads=1

* results live in the constants plot, so they outlast each analysis
let threshold = vector(256)
let tia_offset = 0
let code_now = 0
let misses = 0
let tia_supply = 0

* TIA levels at 10 uA, then the TIA off and its levels held
op
let tia_offset[0] = v(tref) - v(tout)
let level_p = v(tref)
let level_n = v(tout)
let tia_supply[0] = v(vddt)
alter vholdp dc = $&level_p
alter vholdn dc = $&level_n
alter rholdp = 1m
alter rholdn = 1m
alter rlinkp = 1e15
alter rlinkn = 1e15
alter vtia dc = 0
alter ipd dc = 0

* end codes first, vth swept at codes 0 and 255
dc vth -0.035 0.105 0.002 vcode 0 255 255
let vd = v(outp) - v(outn)
meas dc end_low when vd=0 rise=1
meas dc end_high when vd=0 rise=2
alter vline0 dc = $&end_low
alter vline1 dc = $&end_high
alter ven dc = 1

* Every code's output crosses zero once, in code order, so crossing n belongs to code n - 1.
* A crossing found outside its code's six points means the window missed, and no DAC figure
* is printed.
dc vidx 0 1535 1
let vd = v(outp) - v(outn)
let vin = v(inp) - v(inn)
while code_now < 256
  let cross_number = code_now + 1
  meas dc at_index when vd=0 cross=$&cross_number
  meas dc level find vin when vd=0 cross=$&cross_number
  if floor((at_index + 0.5)/6) <> code_now
    let misses[0] = misses + 1
  end
  let threshold[code_now] = level*1000
  let code_now[0] = code_now + 1
end
alter ven dc = 0
echo "dac_window_misses = $&misses"

setplot const
let step = threshold[1,255] - threshold[0,254]
let dac_low_mv = threshold[0]
let dac_high_mv = threshold[255]
let dac_step_min_mv = vecmin(step)
let dac_step_max_mv = vecmax(step)
if misses = 0
  print dac_low_mv dac_high_mv dac_step_min_mv dac_step_max_mv
end

* code for 10 mV, the balance of 10 uA average on a 1 kOhm TIA
let below = threshold lt 10
let dac_code_10mv = mean(below)*length(below)
print dac_code_10mv

* supply and gain with the output balanced at code 40, the TIA back on and driving stage 1
alter rlinkp = 1m
alter rlinkn = 1m
alter rholdp = 1e15
alter rholdn = 1e15
alter vtia dc = $&tia_supply
alter ipd dc = 10u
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
