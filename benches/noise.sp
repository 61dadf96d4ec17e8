noise bench: input-referred noise of TIA and postamplifier, integrated to 2 GHz

* photodiode, its cathode at vdd, at the lane's 10 uA average
ipd vdd pd dc 10u ac 1
cpd pd vss 0.5p
lbond pd pad 1n

* photocurrent shot noise
* ngspice has no noise current source, so a plain diode makes it. ishot holds the diode at the
* 10 uA average at every temperature, its shot noise of 2qI returns through cshot and vshot,
* and fshot copies that current into the photodiode node. The diode model has no flicker
* noise and no series resistance, so 2qI is all it adds.
ishot vss shot dc 10u
dshot shot vss shotdiode
.model shotdiode d
cshot shot shot_return 1u
vshot shot_return vss 0
fshot vdd pd vshot 1

* pad: the kit's bondpad model is an empty placeholder, so a plain 150 fF stands for it
cpad pad vss 150f
xesd1 vdd pad vss diodevdd_2kv
xesd2 vdd pad vss diodevss_2kv

* bias block from the 50 uA reference, as in the lane
iref vdd iref 50u
* The four clock-path outputs have no load here, so they are sunk to vss.
xbias iref ib_tia ib_pa1 ib_pa2 ib_pa3 ib_dac vss vss vss vss vdd vss bias

* TIA and postamplifier, loaded by four slicer inputs and their wire
.include cells/postamp.spice
xtia pad out ref ib_tia vdd vss tia
xpa ref out sp sn d0 d1 d2 d3 d4 d5 d6 d7 ib_pa1 ib_pa2 ib_pa3 ib_dac vdd vss postamp
csp sp vss 60f
csn sn vss 60f

* DAC at code 66, within 2 mV of balance at 10 uA on every corner, so no stage is limiting
vd0 d0 vss 0
vd1 d1 vss {vdd}
vd2 d2 vss 0
vd3 d3 vss 0
vd4 d4 vss 0
vd5 d5 vss 0
vd6 d6 vss {vdd}
vd7 d7 vss 0

vsup vdd 0 {vdd}
vgnd vss 0 0

.control
set num_threads=1

* output balance, which must stay far inside the last stage's swing
op
let out_offset_mv = (v(sp) - v(sn))*1000
print out_offset_mv

noise v(sp, sn) ipd dec 50 100k 2g
setplot noise2
let input_ua_rms = inoise_total * 1e6
print input_ua_rms

* CPU seconds from /proc, because ngspice's rusage gives only elapsed time
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
