* pi bench: both interpolators with cml2cmos and clock buffers through all 64 codes

* supplies, split to measure each group
Vpi vddpi 0 {vdd}
Vc2c vddc2c 0 {vdd}
Vbuf vddbuf 0 {vdd}
Vbias vddbias 0 {vdd}

* bias block from the 50 uA reference, as in the lane
* The front end's five outputs have no load here, so they are sunk to ground.
Iref vddbias iref 50u
Xbias iref 0 0 0 0 0 ibpid ibpie ibckd ibcke vddbias 0 bias

* bench I/Q, 1 GHz, 80 ps edges, each side from 0 to vdd
* Every wave starts at mid-level, so the operating point has no differential input and the
* coupling capacitors in cml2cmos start at their running average. The first half period is
* shortened to 378 ps, which lands the input filters of the interpolators within 2 ps of their
* steady state at the first falling edge, so the transients can stay short. I rises at 878 ps
* and then every 1 ns.
Vip ipsrc 0 pwl(0 {vdd/2} 40p {vdd} 338p {vdd} 418p 0 838p 0 918p {vdd} 1338p {vdd} 1418p 0) r=418p
Vin insrc 0 pwl(0 {vdd/2} 40p 0 338p 0 418p {vdd} 838p {vdd} 918p 0 1338p 0 1418p {vdd}) r=418p
Vqp qpsrc 0 pwl(0 {vdd/2} 40p {vdd} 338p {vdd} 418p 0 838p 0 918p {vdd} 1338p {vdd} 1418p 0) r=418p td=250p
Vqn qnsrc 0 pwl(0 {vdd/2} 40p 0 338p 0 418p {vdd} 838p {vdd} 918p 0 1338p 0 1418p {vdd}) r=418p td=250p
Rip ipsrc ip 50
Rin insrc in 50
Rqp qpsrc qp 50
Rqn qnsrc qn 50

* select and sign lines, set for each code below
Vds0 ds0 0 0
Vds1 ds1 0 0
Vds2 ds2 0 0
Vds3 ds3 0 0
Vds4 ds4 0 0
Vds5 ds5 0 0
Vds6 ds6 0 0
Vds7 ds7 0 0
Vds8 ds8 0 0
Vds9 ds9 0 0
Vds10 ds10 0 0
Vds11 ds11 0 0
Vds12 ds12 0 0
Vds13 ds13 0 0
Vds14 ds14 0 0
Vds15 ds15 0 0
Vdsi dsi 0 0
Vdsq dsq 0 0
Ves0 es0 0 0
Ves1 es1 0 0
Ves2 es2 0 0
Ves3 es3 0 0
Ves4 es4 0 0
Ves5 es5 0 0
Ves6 es6 0 0
Ves7 es7 0 0
Ves8 es8 0 0
Ves9 es9 0 0
Ves10 es10 0 0
Ves11 es11 0 0
Ves12 es12 0 0
Ves13 es13 0 0
Ves14 es14 0 0
Ves15 es15 0 0
Vesi esi 0 0
Vesq esq 0 0

* data clock
Xpid ip in qp qn ds0 ds1 ds2 ds3 ds4 ds5 ds6 ds7 ds8 ds9 ds10 ds11 ds12 ds13 ds14 ds15 dsi dsq pidp pidn ibpid vddpi 0 pi
Xc2cd pidp pidn c2cd ibckd vddc2c 0 c2c
Xbufd c2cd ckd ckbd vddbuf 0 clkbuf

* edge clock
Xpie ip in qp qn es0 es1 es2 es3 es4 es5 es6 es7 es8 es9 es10 es11 es12 es13 es14 es15 esi esq piep pien ibpie vddpi 0 pi
Xc2ce piep pien c2ce ibcke vddc2c 0 c2c
Xbufe c2ce cke ckbe vddbuf 0 clkbuf

* clock loads as in the lane
* ck: slicer D0, 21 flop clock pins of four demuxes and div2 at 2.8 fF, 24 fF of wire inside the
* demuxes and 150 um of Metal2 at 0.2 fF/um. ckb: slicer D1, two flop pins, 12 fF and 100 um.
Cckd ckd 0 126f
Cckbd ckbd 0 53f
* The lane gives the edge buffer dummy flops and cap_cmim up to the data buffer's load, so that both
* paths have the same delay and the edge samples stay a quarter period after the data samples.
Ccke cke 0 126f
Cckbe ckbe 0 53f

.control
set num_threads=1
* Plain Newton iteration never finds the operating point of the cross-coupled inverters, so go
* straight to gmin stepping.
option noopiter
op
let half = v(vddpi)/2
set level = "$&v(vddpi)"
set half = "$&half"
echo path code sel si sq rise fall ckbrise ref > pi_phase.txt
setplot const
let code = 0
while code lt 64

* pins of the data code and of the edge code, 16 above it
  let quadrant = floor(code/16)
  let count = code - 16*quadrant
  let edgequadrant = quadrant + 1 - 4*floor((quadrant + 1)/4)
  let odd = quadrant - 2*floor(quadrant/2)
  let edgeodd = 1 - odd
  let sel = 0
  let edgesel = 0
  foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let on = (($unit lt count) and (odd eq 0)) or (($unit ge count) and (odd eq 1))
    let edgeon = (($unit lt count) and (edgeodd eq 0)) or (($unit ge count) and (edgeodd eq 1))
    let sel = sel + on*2^$unit
    let edgesel = edgesel + edgeon*2^$unit
    alter vds$unit dc = on*$level
    alter ves$unit dc = edgeon*$level
  end
  let si = (quadrant eq 1) or (quadrant eq 2)
  let sq = (quadrant eq 2) or (quadrant eq 3)
  let edgesi = (edgequadrant eq 1) or (edgequadrant eq 2)
  let edgesq = (edgequadrant eq 2) or (edgequadrant eq 3)
  alter vdsi dc = si*$level
  alter vdsq dc = sq*$level
  alter vesi dc = edgesi*$level
  alter vesq dc = edgesq*$level
  let edgecode = 16*edgequadrant + count
  set data = ( $&code $&sel $&si $&sq )
  set edge = ( $&edgecode $&edgesel $&edgesi $&edgesq )

* last settled period
* A 10 ps step limit keeps the phases within 0.5 ps of a 2 ps run.
  tran 10p 2.2n 0 10p
  let iref = v(ipsrc) - v(insrc)
  meas tran ref when iref=0 rise=last
  meas tran drise when v(ckd)=$half rise=last
  meas tran dfall when v(ckd)=$half fall=last
  meas tran dbrise when v(ckbd)=$half rise=last
  meas tran erise when v(cke)=$half rise=last
  meas tran efall when v(cke)=$half fall=last
  meas tran ebrise when v(ckbe)=$half rise=last
  echo data $data $&drise $&dfall $&dbrise $&ref >> pi_phase.txt
  echo edge $edge $&erise $&efall $&ebrise $&ref >> pi_phase.txt

* supply currents at code 0
  if const.code eq 0
    meas tran ipi avg i(vpi) from=1.2n to=2.2n
    meas tran ic2c avg i(vc2c) from=1.2n to=2.2n
    meas tran ibuf avg i(vbuf) from=1.2n to=2.2n
    let pima = -1000*ipi
    let c2cma = -1000*ic2c
    let bufma = -1000*ibuf
    echo pi_ma = $&pima
    echo c2c_ma = $&c2cma
    echo clkbuf_ma = $&bufma
  end

  destroy all
  setplot const
  let code = code + 1
end

* CPU seconds from /proc, because ngspice's rusage gives only elapsed time
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
