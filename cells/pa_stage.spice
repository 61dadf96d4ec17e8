* Postamplifier gain stage, resistor loads with a PMOS bleed

.subckt pa_stage inp inn outp outn ib vdd vss first=0 drive=1

* stage 1 takes the TIA output at 0.70 to 0.78 V, so first=1 doubles the pair and degenerates it

* drive scales current, widths and load conductance together, so gain and load drop stay put.
* Tails and bleeds take drive times as many units, rounded, rather than wider fingers, so every
* mirror keeps the geometry of its reference.
.param finger={4u*drive}

* tail mirror
xref ib ib vss vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 50 uA in, 1 um long so the tail ratio holds at 0.15 V
xtailp sp ib vss vss sg13_lv_nmos w=16u l=1u ng=4 m={floor(19*drive+0.5)} as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 0.95 mA a side at drive=1
xtailn sn ib vss vss sg13_lv_nmos w=16u l=1u ng=4 m={floor(19*drive+0.5)} as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 0.95 mA a side at drive=1
xdegen sp sn vss rppd w={4u*drive} l=0.5u b=0 m={10-9*first} $ 50 Ohm keeps the DAC range linear in stage 1, 5 Ohm joins the tails in stages 2 and 3

* input pair
xinp outn inp sp vss sg13_lv_nmos w={10*finger} l=0.13u ng=10 m={1+first} as={finger*2.2u} ad={finger*1.9u} ps={12*finger+4.4u} pd={10*finger+3.8u} $ 40 um at 24 uA/um for 10 dB on a 0.29 V drop, 80 um in stage 1 for a 0.5 V VGS
xinn outp inn sn vss sg13_lv_nmos w={10*finger} l=0.13u ng=10 m={1+first} as={finger*2.2u} ad={finger*1.9u} ps={12*finger+4.4u} pd={10*finger+3.8u} $ matches xinp

* loads
xloadp vdd outn vss rppd w={3u*drive} l=5.69u b=0 $ 520 Ohm at drive=1, 0.55 mA a side for a 0.29 V drop
xloadn vdd outp vss rppd w={3u*drive} l=5.69u b=0 $ matches xloadp

* bleed
xbleedref pg ib vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 12.5 uA into the PMOS diode
xbleeddiode pg pg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.13 um like the bleeds it sets
xbleedp outn pg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m={floor(32*drive+0.5)} as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.35 mA at drive=1, so the loads can be 520 Ohm at a 0.29 V drop
xbleedn outp pg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m={floor(32*drive+0.5)} as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xbleedp

* cross-coupled neutralization
* The caps exceed Cgd, so the next stage sees a small input capacitance. In stage 1 they
* only slowed the first output, so they shrink to the kit's minimum there.
xneutp inp outp cap_cmim w={sqrt(drive)*(5.6u-4.46u*first)} l={sqrt(drive)*(5.6u-4.46u*first)} $ 48 fF at drive=1, 2.5 times Cgd of the 40 um pair
xneutn inn outn cap_cmim w={sqrt(drive)*(5.6u-4.46u*first)} l={sqrt(drive)*(5.6u-4.46u*first)} $ matches xneutp

.ends pa_stage
