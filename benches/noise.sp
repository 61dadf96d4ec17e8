noise bench: input-referred noise of TIA and postamplifier, integrated to 2 GHz

* photodiode, its cathode at vdd, at the lane's 10 uA average
ipd vdd pd dc 10u ac 1
cpd pd vss 0.5p
lbond pd pad 1n

* pad: the kit's bondpad model is an empty placeholder, so a plain 150 fF stands for it
cpad pad vss 150f
xesd1 vdd pad vss diodevdd_2kv
xesd2 vdd pad vss diodevss_2kv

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

* stand-ins for the bias block's 50 uA outputs, noiseless
itia vdd ib_tia 50u
ipa1 vdd ib_pa1 50u
ipa2 vdd ib_pa2 50u
ipa3 vdd ib_pa3 50u
idac vdd ib_dac 50u

vsup vdd 0 {vdd}
vgnd vss 0 0

.control
set num_threads=1
noise v(sp, sn) ipd dec 50 100k 2g
setplot noise2
let input_ua_rms = inoise_total * 1e6
print input_ua_rms
.endc

.end
