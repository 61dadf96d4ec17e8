tia bench: transimpedance, bandwidth and peaking with the postamplifier's first stage as load

* Levels, package and the cells around the TIA. They are included here so that the TIA's own
* configuration, which lists the TIA alone, simulates the same deck.
.include benches/package.spice
.include cells/supply.spice
.include cells/decap.spice
.include cells/bias.spice
.include cells/pa_stage.spice

* board supplies through the package, and the on-chip network
vboarda vdda_board 0 dc {vdd}
vboardc vddc_board 0 dc {vdd}
xpackage vdda_board vddc_board vdda vssa vddc vssc package
xsupply vdda vssa vddc vssc vdda_tia pdbias supply

* bias block from the 50 uA reference; the outputs with no block here are sunk to vssa
iref vdda iref 50u
xbias iref ib_tia ib_pa vssa vssa vssa vssa vssa vssa vssa vdda vssa bias

* photodiode between its bias pin and the bond wire, at the lane's 10 uA average
ipd pdbias pdn dc 10u ac 1
cpd pdbias pdn 0.5p
lbond pdn pad 1n

* pad: the kit's bondpad model is an empty placeholder, so a plain 150 fF stands for it
cpad pad vssa 150f
xesd1 vdda pad vssa diodevdd_2kv
xesd2 vdda pad vssa diodevss_2kv

* TIA on its filtered supply, and the first postamplifier stage
* vtia only reads the TIA's current apart from the stage's.
xtia pad out ref ib_tia tia_supply vssa tia
vtia vdda_tia tia_supply 0
xpa ref out pa_p pa_n ib_pa vdda vssa pa_stage first=1

.control
set num_threads=1

* levels, the TIA's supply current with its 50 uA bias input, the filter's drop and the photodiode's bias
op
let out_v = v(out)
let ref_v = v(ref)
let supply_ma = (i(vtia) + 50e-6) * 1e3
let filter_drop_mv = (v(vdda) - v(vdda_tia)) * 1e3
let pd_bias_v = v(pdbias) - v(pdn)
echo "out_v = $&out_v"
echo "ref_v = $&ref_v"
echo "supply_ma = $&supply_ma"
echo "filter_drop_mv = $&filter_drop_mv"
echo "pd_bias_v = $&pd_bias_v"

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
