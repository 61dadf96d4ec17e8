noise bench: input-referred noise of TIA and postamplifier to 2 GHz and 3.2 GHz, front-end response and output noise

* levels, package and the cells around the front end
.include benches/package.spice
.include cells/supply.spice
.include cells/decap.spice
.include cells/bias.spice
.include cells/postamp.spice

* board supplies through the package, and the on-chip network
vboarda vdda_board 0 dc {vdd}
vboardc vddc_board 0 dc {vdd}
xpackage vdda_board vddc_board vdda vssa vddc vssc package
xsupply vdda vssa vddc vssc vdda_tia pdbias supply

* photodiode between its bias pin and the bond wire, at the lane's 10 uA average
ipd pdbias pdn dc 10u ac 1
cpd pdbias pdn 0.5p
lbond pdn pad 1n

* photocurrent shot noise
* ngspice has no noise current source, so a plain diode makes it. ishot holds the diode at the
* 10 uA average at every temperature, its shot noise of 2qI returns through cshot and vshot,
* and fshot copies that current into the photodiode. The diode model has no flicker noise and
* no series resistance, so 2qI is all it adds.
ishot 0 shot dc 10u
dshot shot 0 shotdiode
.model shotdiode d
cshot shot shot_return 1u
vshot shot_return 0 0
fshot pdbias pdn vshot 1

* pad: the kit's bondpad model is an empty placeholder, so a plain 150 fF stands for it
cpad pad vssa 150f
xesd1 vdda pad vssa diodevdd_2kv
xesd2 vdda pad vssa diodevss_2kv

* bias block from the 50 uA reference, as in the lane
iref vdda iref 50u
* The four clock-path outputs have no load here, so they are sunk to vssa.
xbias iref ib_tia ib_pa1 ib_pa2 ib_pa3 ib_dac vssa vssa vssa vssa vdda vssa bias

* TIA on its filtered supply, postamplifier loaded by the rate's slicer inputs at 8 fF each and their wire
xtia pad out ref ib_tia vdda_tia vssa tia
xpa ref out sp sn d0 d1 d2 d3 d4 d5 d6 d7 ib_pa1 ib_pa2 ib_pa3 ib_dac vdda vssa postamp drive={pa_drive}
csp sp vssa {slicer_loads*8f + slicer_wire}
csn sn vssa {slicer_loads*8f + slicer_wire}

* starting guesses for the bias lines, the PMOS gate lines below vdd, as in the postamp bench
* Without them the solve from scratch at ss_cold needed source stepping or the transient fallback,
* and which of them served, or whether either did, moved with the order of the extracted TIA's
* devices. The solution does not depend on them.
.nodeset v(iref)=0.44 v(ib_tia)=0.44 v(ib_pa1)=0.39 v(ib_pa2)=0.39 v(ib_pa3)=0.39 v(ib_dac)=0.39
+ v(xbias.pg)={vdd - 0.6} v(xpa.x1.pg)={vdd - 0.63} v(xpa.x2.pg)={vdd - 0.63} v(xpa.x3.pg)={vdd - 0.63}
+ v(xpa.xdac.casg)=0.69 v(xpa.xdac.pg)={vdd - 0.67}
+ v(xtia.pbias)={vdd - 0.6} v(xtia.vcas)=0.94 v(xtia.vcg)={vdd - 0.4} v(xtia.vsink)=0.67

* DAC at code 66, within 2 mV of balance at 10 uA on every corner, so no stage is limiting
vd0 d0 0 0
vd1 d1 0 {vdd}
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 {vdd}
vd7 d7 0 0

.control
set num_threads=1

* the front end's gain lives in the constants plot, so the whole-band noise run can read it
let frontend_gain = 0

* output balance, which must stay far inside the last stage's swing
op
let out_offset_mv = (v(sp) - v(sn))*1000
print out_offset_mv

* Each noise run leaves a spectrum plot and then an integrated one, so the second run's
* totals are in noise4.
noise v(sp, sn) ipd dec 50 100k 2g
setplot noise2
let input_ua_rms = inoise_total * 1e6
print input_ua_rms

noise v(sp, sn) ipd dec 50 100k 3.2g
setplot noise4
let input_ua_rms_3g2 = inoise_total * 1e6
print input_ua_rms_3g2

* front end from photocurrent to slicer input
ac dec 50 1meg 20g
let zt = db(v(sp) - v(sn))
meas ac frontend_dbohm find zt at=1meg
let drop = zt - frontend_dbohm + 3
meas ac frontend_corner when drop=0 fall=1
let frontend_bw_ghz = frontend_corner/1e9
let frontend_peaking_db = vecmax(zt) - frontend_dbohm
let frontend_gain[0] = 10^(frontend_dbohm/20)
print frontend_bw_ghz frontend_peaking_db

* Output noise over the whole band, referred to the input by the low-frequency gain. Most of
* the power in the input-referred figure to 3.2 GHz lies above the front end's corner, where
* the slicer never sees it, so the model takes this figure instead.
noise v(sp, sn) ipd dec 50 100k 50g
setplot noise6
let output_uv_rms = onoise_total * 1e6
let input_ua_rms_output_referred = onoise_total / frontend_gain * 1e6
print output_uv_rms input_ua_rms_output_referred

* CPU seconds from /proc, because ngspice's rusage gives only elapsed time
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
