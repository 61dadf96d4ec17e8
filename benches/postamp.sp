postamp bench: gain, bandwidth, offset DAC thresholds and supply of the postamplifier

.include benches/package.spice
.include cells/supply.spice
.include cells/postamp.spice

* board supplies through the package, and the on-chip network
vboarda vdda_board 0 dc {vdd}
vboardc vddc_board 0 dc {vdd}
xpackage vdda_board vddc_board vdda vssa vddc vssc package
xsupply vdda vssa vddc vssc vdda_tia pdbias supply

* bias block from the 50 uA reference, as in the lane
* The four clock-path outputs have no load here, so they are sunk to vssa.
iref vdda iref 50u
xbias iref ibt ib1 ib2 ib3 ibdac vssa vssa vssa vssa vdda vssa bias

* The TIA drives stage 1, so the input common mode is the TIA's own at each corner.
ipd pdbias pdn dc 10u ac 1u
cpd pdbias pdn 0.5p
lbond pdn pd 1n
* pad: the kit's bondpad model is an empty placeholder, so a plain 150 fF stands for it
cpad pd vssa 150f
xesd1 vdda pd vssa diodevdd_2kv
xesd2 vdda pd vssa diodevss_2kv
xtia pd tout tref ibt tia_supply vssa tia

* TIA supply from its filter, switched off for the DAC sweeps
* While the TIA is off, itiaload draws its current from the filter in its place, so vdda and
* the postamplifier's own supply stay where the running TIA holds them.
vtia vdda_tia tia_feed 0
rtialink tia_feed tia_supply 1m
rtiaoff tia_supply vssa 1e15
itiaload vdda_tia vssa dc 0

* vpa reads the postamplifier's current alone
vpa vdda pa_supply 0

* For the DAC sweeps the inputs are held at the TIA's own levels and the TIA is switched off.
* Solved with the stages at each of the 3,200 points, its 450 extracted finger devices made every
* fallback to gmin stepping at ss_cold and ff far slower.
rlinkp tref inp 1m
rlinkn tout ref_n 1m
vholdp holdp 0 dc 0
vholdn holdn 0 dc 0
rholdp holdp inp 1e15
rholdn holdn ref_n 1e15

* vth and the sweep source shift inn below the TIA output; at the output crossing, inp - inn is
* the threshold
vth ref_n mid dc 0
bwin mid inn v = v(en)*(v(line0) + (v(line1) - v(line0))*v(wincode)/255 + (1 - 2*v(winodd))*(0.003*v(winstep) - 0.0075)) + v(endmode)*v(endin)

* One index drives both sweeps, the end codes' with endmode set and the window sweep with en set.
vidx idx 0 dc 0
ven en 0 dc 0
vendmode endmode 0 dc 0

* End sweep: code 0 from -35 to +105 mV in 2 mV steps, six points that take the DAC to code 255,
* and code 255 back down
bendin endin 0 v = min(min(-0.035 + 0.002*v(idx), 0.105), 0.105 - 0.002*(v(idx) - 77))

* Window sweep: every code in turn, twelve points a code. The first six take the DAC from the
* previous code to this one, and the last six are inputs at 3 mV about the line through the end
* codes' thresholds, upwards on even codes and downwards on odd ones.
vline0 line0 0 dc 0
vline1 line1 0 dc 0
bwincode wincode 0 v = floor((v(idx) + 0.5)/12)
bwinpoint winpoint 0 v = floor(v(idx) + 0.5) - 12*v(wincode)
bwinstep winstep 0 v = max(v(winpoint) - 6, 0)
bwinodd winodd 0 v = v(wincode) - 2*floor(v(wincode)/2 + 0.25)

* DAC code from vcode or from either sweep, and the code it comes from
vcode codeset 0 0
bcode code 0 v = v(codeset) + v(en)*v(wincode) + v(endmode)*(v(idx) > 70.5 ? 255 : 0)
bprev prev 0 v = v(endmode) > 0.5 ? 0 : max(v(code) - v(en), 0)
.func bitof(c, weight) = floor(floor(c + 0.5)/weight) - 2*floor(floor(c + 0.5)/(2*weight))

* code steps
* A switch pair whose gates jump by much more than 0.2 V in one step sends Newton into a cycle
* that no iteration limit ends, and ngspice then solves the whole deck again from scratch, which
* at the cold corners often needs its transient fallback. So the bits that change move in five
* steps of a sixth of vdd, and meanwhile a 10 mS hold ties each inverter output in the DAC to the
* complement of its bit, because the inverter alone would still flip its switch gate in one step.
* One more point settles the new code with the hold on. The hold is zero wherever a threshold is read.
* Code 0 opens the window sweep with no bit to move, so it has no hold. Held there, the sweep's
* first solve from scratch failed at ss_cold once the ESD diodes sat on the pad.
bramp ramp 0 v = v(endmode) > 0.5 ? min(max(v(idx) - 70, 0)/6, 1) : 1 - v(en)*max(5 - v(winpoint), 0)/6
bhold hold 0 v = v(endmode)*(abs(v(idx) - 73.5) < 3.1 ? 1 : 0) + v(en)*(v(winpoint) < 5.5 && v(wincode) > 0.5 ? 1 : 0)
bd0 d0 0 v = {vdd}*(bitof(v(prev), 1) + v(ramp)*(bitof(v(code), 1) - bitof(v(prev), 1)))
bd1 d1 0 v = {vdd}*(bitof(v(prev), 2) + v(ramp)*(bitof(v(code), 2) - bitof(v(prev), 2)))
bd2 d2 0 v = {vdd}*(bitof(v(prev), 4) + v(ramp)*(bitof(v(code), 4) - bitof(v(prev), 4)))
bd3 d3 0 v = {vdd}*(bitof(v(prev), 8) + v(ramp)*(bitof(v(code), 8) - bitof(v(prev), 8)))
bd4 d4 0 v = {vdd}*(bitof(v(prev), 16) + v(ramp)*(bitof(v(code), 16) - bitof(v(prev), 16)))
bd5 d5 0 v = {vdd}*(bitof(v(prev), 32) + v(ramp)*(bitof(v(code), 32) - bitof(v(prev), 32)))
bd6 d6 0 v = {vdd}*(bitof(v(prev), 64) + v(ramp)*(bitof(v(code), 64) - bitof(v(prev), 64)))
bd7 d7 0 v = {vdd}*(bitof(v(prev), 128) + v(ramp)*(bitof(v(code), 128) - bitof(v(prev), 128)))
bgate0 xpa.xdac.dn0 0 i = v(hold)*10m*(v(xpa.xdac.dn0) - ({vdd} - v(d0)))
bgate1 xpa.xdac.dn1 0 i = v(hold)*10m*(v(xpa.xdac.dn1) - ({vdd} - v(d1)))
bgate2 xpa.xdac.dn2 0 i = v(hold)*10m*(v(xpa.xdac.dn2) - ({vdd} - v(d2)))
bgate3 xpa.xdac.dn3 0 i = v(hold)*10m*(v(xpa.xdac.dn3) - ({vdd} - v(d3)))
bgate4 xpa.xdac.dn4 0 i = v(hold)*10m*(v(xpa.xdac.dn4) - ({vdd} - v(d4)))
bgate5 xpa.xdac.dn5 0 i = v(hold)*10m*(v(xpa.xdac.dn5) - ({vdd} - v(d5)))
bgate6 xpa.xdac.dn6 0 i = v(hold)*10m*(v(xpa.xdac.dn6) - ({vdd} - v(d6)))
bgate7 xpa.xdac.dn7 0 i = v(hold)*10m*(v(xpa.xdac.dn7) - ({vdd} - v(d7)))

xpa inp inn outp outn d0 d1 d2 d3 d4 d5 d6 d7 ib1 ib2 ib3 ibdac pa_supply vssa postamp drive={pa_drive}

* starting guesses for the bias lines, the PMOS gate lines below vdd
* Every analysis, and every sweep point that Newton cannot reach from the last one, starts with a
* solve from scratch. Without these guesses that solve needed source stepping or the transient
* fallback at ss_cold, depending on the solution it started from. The solution does not depend on them.
.nodeset v(iref)=0.44 v(ibt)=0.44 v(ib1)=0.39 v(ib2)=0.39 v(ib3)=0.39 v(ibdac)=0.39
+ v(xbias.pg)={vdd - 0.6} v(xpa.x1.pg)={vdd - 0.63} v(xpa.x2.pg)={vdd - 0.63} v(xpa.x3.pg)={vdd - 0.63}
+ v(xpa.xdac.casg)=0.69 v(xpa.xdac.pg)={vdd - 0.67}
+ v(xtia.pbias)={vdd - 0.6} v(xtia.vcas)=0.94 v(xtia.vcg)={vdd - 0.4} v(xtia.vsink)=0.67

* the rate's slicer inputs at 8 fF each (a 6 um StrongARM pair) and their wire
cslp outp vssa {slicer_loads*8f + slicer_wire}
csln outn vssa {slicer_loads*8f + slicer_wire}

.control
set num_threads=1

* results live in the constants plot, so they outlast each analysis
let threshold = vector(256)
let tia_offset = 0
let code_now = 0
let misses = 0
let tia_current = 0

* TIA levels at 10 uA, then the TIA off and its levels held
op
let tia_offset[0] = v(tref) - v(tout)
let level_p = v(tref)
let level_n = v(tout)
let tia_current[0] = i(vtia)
alter vholdp dc = $&level_p
alter vholdn dc = $&level_n
alter rholdp = 1m
alter rholdn = 1m
alter rlinkp = 1e15
alter rlinkn = 1e15
alter rtialink = 1e15
alter rtiaoff = 1m
alter itiaload dc = $&tia_current
alter ipd dc = 0

* end codes first
alter vendmode dc = 1
dc vidx 0 147 1
let vd = v(outp) - v(outn)
meas dc end_low find v(endin) when vd=0 cross=1
meas dc end_high find v(endin) when vd=0 cross=2
alter vendmode dc = 0
alter vline0 dc = $&end_low
alter vline1 dc = $&end_high
alter ven dc = 1

* Every code's output crosses zero once, in code order, so crossing n belongs to code n - 1.
* A crossing found outside its code's six window points means the window missed, and no DAC
* figure is printed.
dc vidx 0 3071 1
let vd = v(outp) - v(outn)
let vin = v(inp) - v(inn)
while code_now < 256
  let cross_number = code_now + 1
  meas dc at_index when vd=0 cross=$&cross_number
  meas dc level find vin when vd=0 cross=$&cross_number
  if (at_index < 12*code_now + 6) or (at_index > 12*code_now + 11)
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
alter rtialink = 1m
alter rtiaoff = 1e15
alter itiaload dc = 0
alter ipd dc = 10u
alter vcode dc = 40
let balance = threshold[40]/1000 - tia_offset
alter vth dc = $&balance
op
let supply_ma = i(vpa)*1000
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

* CPU seconds from /proc, because ngspice's rusage gives only elapsed time
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
