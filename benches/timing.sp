timing bench: retime, 1:2 demux and div2 at 1 GHz, with the slicers' latest outputs

.param tref=0.6n

* Sparse's pivot order at ss_cold fills the matrix in and doubles the run time, so we use KLU
.options klu

vsupclk vddclk 0 {vdd}
vsupdig vdddig 0 {vdd}

* bench clock, 1 GHz with 80 ps edges through 50 Ohm
vck ck_src 0 pulse({vdd} 0 0.46n 80p 80p 420p 1n)
rck ck_src ck_drive 50

* cml2cmos output stage and the data clock buffer
xc2c ck_in ck_drive vddclk 0 sg13g2_inv_4
xclk ck_in ck ckb vddclk 0 clkbuf

* D0 and D1 slicer clock inputs, about 15 fF each
cslck ck 0 15f
cslckb ckb 0 15f
* clock routes, 250 um (ck) and 150 um (ckb) of Metal2 at 0.2 fF/um
cwck ck 0 50f
cwckb ckb 0 30f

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

.control
set num_threads=1
let missing = 0

* first ck edge at the cells
tran 10p 1.2n
let vh = v(vdddig)[0] / 2
let tfirst = -1
meas tran tfirst when v(ck)=$&vh rise=1 > /dev/null
if tfirst < 0
  let missing = missing + 1
end
alter vsd0 td = $&tfirst
alter vsd1 td = $&tfirst
alter vse0 td = $&tfirst
alter vse1 td = $&tfirst

* main run
save ck ckb clk500 vdddig vsupdig#branch rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 qd0 qd1 qe0 qe1
save xdm0.load0 xdm0.load1 xdm1.load0 xdm1.load1 xdm2.load0 xdm2.load1 xdm3.load0 xdm3.load1
save xdm1.half_b xdm3.half_b xdm0.retimed xdm1.retimed xdm2.retimed xdm3.retimed xdiv.state_b
tran 50p 18n
let supply = v(vdddig)[0]
let vh = supply / 2
let period = 1e-9
let tref = -1
meas tran tref when v(ck)=$&vh rise=1 > /dev/null
if tref < 0
  let missing = missing + 1
end
let tstart = 3.5e-9
let tend = 16.8e-9

* sg13g2_dfrbp_1 setup and hold
* Setup is the Liberty value at the table's smallest slews, worse of rise and fall, from the
* corner nearest in supply: slow_1p08V_125C for ss and ss_cold, typ_1p20V_25C for tt and
* fast_1p32V_m40C for ff. Hold is taken as zero, above what the tables give for clock edges
* under 130 ps.
let thold = 0
if supply < 1.17
  let tsu = 188e-12
else
  if supply > 1.23
    let tsu = 73e-12
  else
    let tsu = 115e-12
  end
end

* flop inputs and their clocks
* groups: 1 output register, 2 retime, 3 shift, 4 enable, 5 div2
set nodes = ( xdm0.load0 xdm0.load1 xdm1.load0 xdm1.load1 xdm2.load0 xdm2.load1 xdm3.load0 xdm3.load1 qd0 qe0 qd1 qe1 xdm1.half_b xdm3.half_b xdm0.retimed xdm1.retimed xdm2.retimed xdm3.retimed clk500 xdiv.state_b )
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
let count = floor(mean(abs(high[1,n-1] - high[0,n-2])) * (n - 1) / 2 + 0.5)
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
end

* CPU seconds from /proc, because ngspice's rusage gives only elapsed time
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
