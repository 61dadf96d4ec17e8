tia bench: transimpedance, bandwidth and peaking with the postamplifier's first stage as load

* photodiode, its cathode at vdd, biased at the lane's 10 uA average
ipd vdd pd dc 10u ac 1
cpd pd vss 0.5p
lbond pd pad 1n

* pad: the kit's bondpad model is an empty placeholder, so a plain 150 fF stands for it
cpad pad vss 150f
xesd1 vdd pad vss diodevdd_2kv
xesd2 vdd pad vss diodevss_2kv

* TIA and the first postamplifier stage. The stage is included here as the TIA's load,
* so that the TIA's own configuration, which lists the TIA alone, simulates the same deck.
.include cells/pa_stage.spice
* The TIA has its own supply source, so that its current is read apart from the stage's.
xtia pad out ref ib_tia vdd_tia vss tia
vtia vdd vdd_tia 0
xpa ref out pa_p pa_n ib_pa vdd vss pa_stage first=1

* stand-ins for the bias block's 50 uA outputs
itia vdd ib_tia 50u
ipa vdd ib_pa 50u

vsup vdd 0 {vdd}
vgnd vss 0 0

.control
set num_threads=1

* levels and the TIA's supply current, its 50 uA bias input included
op
let out_v = v(out)
let ref_v = v(ref)
let supply_ma = (i(vtia) + 50e-6) * 1e3
echo "out_v = $&out_v"
echo "ref_v = $&ref_v"
echo "supply_ma = $&supply_ma"

ac dec 100 1meg 20g

* Zt is taken on ref - out, the differential input the postamplifier sees, so any
* signal that reaches the replica through the shared bias lines counts against it.
let zt = db(mag(v(ref) - v(out)))
meas ac zt_dbohm find zt at=1meg
let corner_db = zt_dbohm - 3
meas ac bw_hz when zt=corner_db fall=1
let bw_ghz = bw_hz / 1e9
* Peaking is taken against zt[0], the 1 MHz point itself, because a rounding residue below
* zero would fail the row for meeting its max only by being negative.
let peaking_db = vecmax(zt) - zt[0]
echo "bw_ghz = $&bw_ghz"
echo "peaking_db = $&peaking_db"

* CPU seconds from /proc, because ngspice's rusage gives only elapsed time
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
