timing bench: retime, 1:2 demux and div2 at 1 GHz, with the slicers' latest outputs

.param tref=0.6n

* Sparse's pivot order at ss_cold fills the matrix in and doubles the run time, so we use KLU
.options klu

vsupclk vddclk 0 {vdd}
vsupdig vdddig 0 {vdd}
vsupdut vdddut 0 {vdd}

* bench clock, 1 GHz with 80 ps edges through 50 Ohm
vck ck_src 0 pulse({vdd} 0 0.46n 80p 80p 420p 1n)
rck ck_src ck_drive 50

* cml2cmos output stage and the data clock buffer
xc2c ck_in ck_drive vddclk 0 sg13g2_inv_4
xclk ck_in ck ckb vddclk 0 clkbuf

* D0 and D1 slicer clock inputs, about 15 fF each
cslck ck 0 15f
cslckb ckb 0 15f
* clock routes, 250 um of Metal2 each at 0.2 fF/um, less the 8 fF or so that the four flops under
* test below put on each clock
cwck ck 0 42f
cwckb ckb 0 42f

* slicer outputs
* Every slicer is taken to settle q 400 ps after its clock edge, later than its own budget of
* 350 ps at ss. So D0 moves at ck + 400 ps, E0 at ck + 650 ps, D1 at ck falling + 400 ps
* (ck + 900 ps) and E1 at ck falling + 650 ps (ck + 1.15 ns). Bit m of a stream is decided at
* ck rising edge m, counting the first edge as 0, and the time of that edge replaces td before
* the main run. The streams are PRBS7 fragments.
vsd0 sd0 0 pwl(
+ 0.000n 0 0.370n 0 0.430n {vdd} 1.370n {vdd} 1.430n 0 2.370n 0 2.430n {vdd} 5.370n {vdd}
+ 5.430n 0 7.370n 0 7.430n {vdd} 9.370n {vdd} 9.430n 0 11.370n 0 11.430n {vdd}
+ 12.370n {vdd} 12.430n 0 13.370n 0 13.430n {vdd} 14.370n {vdd} 14.430n 0 15.370n 0
+ 15.430n {vdd} 16.370n {vdd} 16.430n 0 17.370n 0 17.430n {vdd}
+ ) td={tref}
vsd1 sd1 0 pwl(
+ 0.000n 0 0.870n 0 0.930n {vdd} 3.870n {vdd} 3.930n 0 4.870n 0 4.930n {vdd} 5.870n {vdd}
+ 5.930n 0 6.870n 0 6.930n {vdd} 7.870n {vdd} 7.930n 0 9.870n 0 9.930n {vdd} 14.870n {vdd}
+ 14.930n 0 15.870n 0 15.930n {vdd} 16.870n {vdd} 16.930n 0
+ ) td={tref}
vse0 se0 0 pwl(
+ 0.000n {vdd} 0.620n {vdd} 0.680n 0 3.620n 0 3.680n {vdd} 4.620n {vdd} 4.680n 0 5.620n 0
+ 5.680n {vdd} 7.620n {vdd} 7.680n 0 9.620n 0 9.680n {vdd} 12.620n {vdd} 12.680n 0
+ 13.620n 0 13.680n {vdd} 14.620n {vdd} 14.680n 0 15.620n 0 15.680n {vdd} 16.620n {vdd}
+ 16.680n 0
+ ) td={tref}
vse1 se1 0 pwl(
+ 0.000n {vdd} 1.120n {vdd} 1.180n 0 2.120n 0 2.180n {vdd} 4.120n {vdd} 4.180n 0 5.120n 0
+ 5.180n {vdd} 6.120n {vdd} 6.180n 0 7.120n 0 7.180n {vdd} 9.120n {vdd} 9.180n 0 10.120n 0
+ 10.180n {vdd} 14.120n {vdd} 14.180n 0 15.120n 0 15.180n {vdd} 17.120n {vdd} 17.180n 0
+ ) td={tref}

* SR latch output, about 1 kOhm
rsd0 sd0 qd0 1k
rsd1 sd1 qd1 1k
rse0 se0 qe0 1k
rse1 se1 qe1 1k

* retime, demux and div2
xdm0 qd0 ck ckb clk500 rx0 rx1 vdddig 0 demux_r
xdm1 qd1 ck ckb clk500 rx2 rx3 vdddig 0 demux_f
xdm2 qe0 ck ckb clk500 rx4 rx5 vdddig 0 demux_r
xdm3 qe1 ck ckb clk500 rx6 rx7 vdddig 0 demux_f
xdiv ck clk500 clk500b vdddig 0 div2

* rx_bits routes, 200 um of Metal2 at 0.2 fF/um, and a 5 fF logic input each
crx0 rx0 0 45f
crx1 rx1 0 45f
crx2 rx2 0 45f
crx3 rx3 0 45f
crx4 rx4 0 45f
crx5 rx5 0 45f
crx6 rx6 0 45f
crx7 rx7 0 45f

* flops under test
* Each flop on ck and ckb takes its d through 1 kOhm and 10 fF, as a slicer output reaches the
* retime flop. Its next stage is a flop whose master is held open, the heavier load of the two
* states. The setup pair makes one transition towards the tested edge, the hold pair makes one
* well ahead of it and returns after it. td places each transition for a probe run.
vsetr setr_src 0 pwl(0 0 1.0n 0 1.06n {vdd}) td=0
vsetf setf_src 0 pwl(0 {vdd} 1.0n {vdd} 1.06n 0) td=0
vholr holr_src 0 pwl(0 0 1.0n 0 1.06n {vdd} 1.5n {vdd} 1.56n 0) td=0.45n
vholf holf_src 0 pwl(0 {vdd} 1.0n {vdd} 1.06n 0 1.5n 0 1.56n {vdd}) td=0.45n
rsetr setr_src dsetr 1k
rsetf setf_src dsetf 1k
rholr holr_src dholr 1k
rholf holf_src dholf 1k
cdsetr dsetr 0 10f
cdsetf dsetf 0 10f
cdholr dholr 0 10f
cdholf dholf 0 10f
xsetr dsetr ck ckb qsetr qsetr_b vdddut 0 dff
xsetf dsetf ck ckb qsetf qsetf_b vdddut 0 dff
xholr dholr ck ckb qholr qholr_b vdddut 0 dff
xholf dholf ck ckb qholf qholf_b vdddut 0 dff
xnsetr qsetr 0 vdddut nsetr nsetr_b vdddut 0 dff
xnsetf qsetf 0 vdddut nsetf nsetf_b vdddut 0 dff
xnholr qholr 0 vdddut nholr nholr_b vdddut 0 dff
xnholf qholf 0 vdddut nholf nholf_b vdddut 0 dff
* wire to the next stage, 30 um of Metal2
cqsetr qsetr 0 6f
cqsetf qsetf 0 6f
cqholr qholr 0 6f
cqholf qholf 0 6f

.control
set num_threads=1
save ck ckb clk500 vdddig vsupdig#branch rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 qd0 qd1 qe0 qe1
save xdm0.load0 xdm0.load1 xdm1.load0 xdm1.load1 xdm2.load0 xdm2.load1 xdm3.load0 xdm3.load1
save xdm1.half xdm3.half xdm0.retimed xdm1.retimed xdm2.retimed xdm3.retimed xdiv.state_b
save dsetr dsetf dholr dholf qsetr qsetf qholr qholf

* figures kept across runs
* These vectors live in the constants plot, which every later run can read. They are updated
* element by element, because a plain let would make a new vector in the run's own plot.
let missing = 0
let supply = 0
let vh = 0
let tfirst = 0
let tedge = 0
let tcq = vector(4)
let failing = vector(4)
let passing = vector(4)
let best = vector(4)
let dff_setup = 0
let dff_hold = 0
let dff_clk_to_q = 0

* first run: ck edges and clock-to-q with ample setup and hold
tran 10p 2.4n
let supply[0] = v(vdddig)[0]
let vh[0] = supply / 2
let tx = -1
meas tran tx when v(ck)=$&vh rise=1 > /dev/null
let tfirst[0] = tx
let tx = -1
meas tran tx when v(ck)=$&vh rise=2 > /dev/null
let tedge[0] = tx
if tfirst < 0
  let missing[0] = missing + 1
end
if tedge < 0
  let missing[0] = missing + 1
end
let tfrom = tedge - 100e-12
let tlate = tedge + 450e-12

* The flops under test are probed on the second ck edge, tedge. Index 0 and 1 are the setup pair
* (d rises, d falls), 2 and 3 the hold pair.
set flops = ( setr setf holr holf )
set finals = ( 1 0 1 0 )
let i = 0
foreach flop $flops
  let tq = -1
  let tdata = -1
  meas tran tq when v(q$flop)=$&vh cross=1 from=$&tfrom > /dev/null
  if i < 2
    meas tran tdata when v(d$flop)=$&vh cross=1 > /dev/null
    let passing[i] = tedge - 1.03e-9
    let failing[i] = -100e-12
    let best[i] = tedge - tdata
  else
    meas tran tdata when v(d$flop)=$&vh cross=2 > /dev/null
    let passing[i] = 1.98e-9 - tedge
    let failing[i] = -250e-12
    let best[i] = tdata - tedge
  end
  if tq < 0
    let missing[0] = missing + 1
  end
  if tdata < 0
    let missing[0] = missing + 1
  end
  let tcq[i] = tq - tedge
  let i = i + 1
end

* setup and hold by bisection
* A probe passes when q is past vdd/2 towards its new level 10 % later than the clock-to-q with
* ample margin, and stays there until tlate. The setup search moves the d transition towards
* the edge, the hold search moves the return of d back towards it. best keeps the d crossing of
* the last pass.
repeat 8
  let i = 0
  foreach flop $flops
    let probe = (failing[i] + passing[i]) / 2
    if i < 2
      let delay = tedge - probe - 1.03e-9
    else
      let delay = tedge + probe - 1.53e-9
    end
    alter v$flop td = $&delay
    let i = i + 1
  end
  tran 10p 2.4n
  let tlate = tedge + 450e-12
  let i = 0
  foreach flop $flops
    let k = i + 1
    set final = $finals[$&k]
    let probe = (failing[i] + passing[i]) / 2
    let tcheck = tedge + 1.1 * tcq[i]
    let tdata = -1
    let qcheck = -10
    let qlow = -10
    let qhigh = -10
    meas tran qcheck find v(q$flop) at=$&tcheck > /dev/null
    meas tran qlow min v(q$flop) from=$&tcheck to=$&tlate > /dev/null
    meas tran qhigh max v(q$flop) from=$&tcheck to=$&tlate > /dev/null
    if i < 2
      meas tran tdata when v(d$flop)=$&vh cross=1 > /dev/null
    else
      meas tran tdata when v(d$flop)=$&vh cross=2 > /dev/null
    end
    if tdata < 0
      let missing[0] = missing + 1
    end
    if qlow < -5
      let missing[0] = missing + 1
    end
    let pass = 1
    if (qcheck > vh) ne $final
      let pass = 0
    end
    if $final
      if qlow < vh
        let pass = 0
      end
    else
      if qhigh > vh
        let pass = 0
      end
    end
    if pass
      let passing[i] = probe
      if i < 2
        let best[i] = tedge - tdata
      else
        let best[i] = tdata - tedge
      end
    else
      let failing[i] = probe
    end
    let i = i + 1
  end
end
let dff_setup[0] = max(best[0], best[1])
let dff_hold[0] = max(best[2], best[3])
let dff_clk_to_q[0] = vecmax(tcq)

* slicer streams from the first ck edge
alter vsd0 td = $&tfirst
alter vsd1 td = $&tfirst
alter vse0 td = $&tfirst
alter vse1 td = $&tfirst

* main run
tran 50p 18n
let period = 1e-9
let tref = -1
meas tran tref when v(ck)=$&vh rise=1 > /dev/null
if tref < 0
  let missing = missing + 1
end
let tstart = 3.5e-9
let tend = 16.8e-9

* setup and hold of the flops under test
let tsu = dff_setup
let thold = dff_hold

* flop inputs and their clocks
* groups: 1 output register, 2 retime, 3 shift, 4 enable, 5 div2
set nodes = ( xdm0.load0 xdm0.load1 xdm1.load0 xdm1.load1 xdm2.load0 xdm2.load1 xdm3.load0 xdm3.load1 qd0 qe0 qd1 qe1 xdm1.half xdm3.half xdm0.retimed xdm1.retimed xdm2.retimed xdm3.retimed clk500 xdiv.state_b )
set clocks = ( ck ck ck ck ck ck ck ck ck ck ckb ckb ck ck ck ck ck ck ck ck )
set groups = ( 1 1 1 1 1 1 1 1 2 2 2 2 2 2 3 3 3 3 4 5 )

* setup and hold at every input transition
let worst1 = 1
let worst2 = 1
let worst3 = 1
let worst4 = 1
let worst5 = 1
let worst_hold = 1
let i = 1
foreach node $nodes
  set clock = $clocks[$&i]
  let group = $groups[$&i]
  let found = 0
  let high = v($node) gt vh
  let n = length(high)
  let count = floor(mean(abs(high[1,n-1] - high[0,n-2])) * (n - 1) + 0.5)
  let k = 1
  while k <= count
    let tx = -1
    meas tran tx when v($node)=$&vh cross=$&k > /dev/null
    if tx < 0
      let missing = missing + 1
    end
    if tx > tstart
      if tx < tend
        let tnext = -1
        let tlast = -1
        meas tran tnext when v($clock)=$&vh rise=1 from=$&tx > /dev/null
        meas tran tlast when v($clock)=$&vh rise=last to=$&tx > /dev/null
        if tnext < 0
          let missing = missing + 1
        end
        if tlast < 0
          let missing = missing + 1
        end
        let found = found + 1
        let setup = tnext - tx - tsu
        if group = 1
          let worst1 = min(worst1, setup)
        end
        if group = 2
          let worst2 = min(worst2, setup)
        end
        if group = 3
          let worst3 = min(worst3, setup)
        end
        if group = 4
          let worst4 = min(worst4, setup)
        end
        if group = 5
          let worst5 = min(worst5, setup)
        end
        let worst_hold = min(worst_hold, tx - tlast - thold)
      end
    end
    let k = k + 1
  end
  if found = 0
    let missing = missing + 1
  end
  let i = i + 1
end

* rx_bits against clk500 rising
let worst_capture = 1
let worst_capture_hold = 1
foreach node rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7
  let found = 0
  let high = v($node) gt vh
  let n = length(high)
  let count = floor(mean(abs(high[1,n-1] - high[0,n-2])) * (n - 1) + 0.5)
  let k = 1
  while k <= count
    let tx = -1
    meas tran tx when v($node)=$&vh cross=$&k > /dev/null
    if tx < 0
      let missing = missing + 1
    end
    if tx > tstart
      if tx < tend
        let tnext = -1
        let tlast = -1
        meas tran tnext when v(clk500)=$&vh rise=1 from=$&tx > /dev/null
        meas tran tlast when v(clk500)=$&vh rise=last to=$&tx > /dev/null
        if tnext < 0
          let missing = missing + 1
        end
        if tlast < 0
          let missing = missing + 1
        end
        let found = found + 1
        let worst_capture = min(worst_capture, tnext - tx)
        let worst_capture_hold = min(worst_capture_hold, tx - tlast)
      end
    end
    let k = k + 1
  end
  if found = 0
    let missing = missing + 1
  end
end

* bit check
* A word loaded at ck edge n holds the D0 and E0 bits decided at edges n-3 (q0) and n-2 (q1),
* and the D1 and E1 bits decided half a period after edges n-4 and n-3. The bit sent is read
* from the stream in the middle of its valid window.
set outputs = ( rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 )
set streams = ( qd0 qd0 qd1 qd1 qe0 qe0 qe1 qe1 )
set ages = ( 3 2 4 3 3 2 4 3 )
set middles = ( 0.9e-9 0.9e-9 1.4e-9 1.4e-9 1.15e-9 1.15e-9 1.65e-9 1.65e-9 )
let bit_errors = 0
let bits_checked = 0
let high = v(clk500) gt vh
let n = length(high)
let count = floor(mean(high[1,n-1] gt high[0,n-2]) * (n - 1) + 0.5)
let k = 1
while k <= count
  let tword = -1
  meas tran tword when v(clk500)=$&vh rise=$&k > /dev/null
  if tword < 0
    let missing = missing + 1
  end
  let load = floor((tword - tref) / period) - 1
  if load >= 4
    let i = 1
    foreach output $outputs
      set stream = $streams[$&i]
      let age = $ages[$&i]
      let middle = $middles[$&i]
      let tbit = tref + (load - age) * period + middle
      let got = -10
      let sent = -10
      meas tran got find v($output) at=$&tword > /dev/null
      meas tran sent find v($stream) at=$&tbit > /dev/null
      if got < -5
        let missing = missing + 1
      end
      if sent < -5
        let missing = missing + 1
      end
      if (got > vh) ne (sent > vh)
        let bit_errors = bit_errors + 1
      end
      let bits_checked = bits_checked + 1
      let i = i + 1
    end
  end
  let k = k + 1
end

* demux and div2 supply current over 12 periods
let tfrom = tref + 4 * period
let tto = tfrom + 12 * period
let idig = 1
meas tran idig avg i(vsupdig) from=$&tfrom to=$&tto > /dev/null
if idig > 0
  let missing = missing + 1
end

if bits_checked = 0
  let missing = missing + 1
end

* figures
if missing > 0
  echo "error: $&missing measures found no value"
else
  let setup_ps = worst1 * 1e12
  let retime_setup_ps = worst2 * 1e12
  let shift_setup_ps = worst3 * 1e12
  let enable_setup_ps = worst4 * 1e12
  let div2_setup_ps = worst5 * 1e12
  let hold_ps = worst_hold * 1e12
  let capture_ps = worst_capture * 1e12
  let capture_hold_ps = worst_capture_hold * 1e12
  let demux_current_ua = -idig * 1e6
  let dff_clk_to_q_ps = dff_clk_to_q * 1e12
  let dff_setup_ps = dff_setup * 1e12
  let dff_hold_ps = dff_hold * 1e12
  echo "setup_ps = $&setup_ps"
  echo "retime_setup_ps = $&retime_setup_ps"
  echo "shift_setup_ps = $&shift_setup_ps"
  echo "enable_setup_ps = $&enable_setup_ps"
  echo "div2_setup_ps = $&div2_setup_ps"
  echo "hold_ps = $&hold_ps"
  echo "capture_ps = $&capture_ps"
  echo "capture_hold_ps = $&capture_hold_ps"
  echo "bit_errors = $&bit_errors"
  echo "bits_checked = $&bits_checked"
  echo "demux_current_ua = $&demux_current_ua"
  echo "dff_clk_to_q_ps = $&dff_clk_to_q_ps"
  echo "dff_setup_ps = $&dff_setup_ps"
  echo "dff_hold_ps = $&dff_hold_ps"
end

* CPU seconds from /proc, because ngspice's rusage gives only elapsed time
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
