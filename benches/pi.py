#!/usr/bin/env python3
"""Interpolator bench at 2 or 3.2 Gb/s: phase over every code, and at 3.2 Gb/s the spacing of the eight decision instants."""

import argparse
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from quelor import lanemeas, picode, pimeas, spacingruns, spicerun  # noqa: E402
from quelor.lanemeas import MeasurementError  # noqa: E402
from quelor.pimeas import PhaseFileError  # noqa: E402
from quelor.spicerun import BenchError  # noqa: E402

# clock loads of the 2 Gb/s lane, the same on the data and the edge buffer
# Every demux flop takes both clocks, so the two sides carry nearly the same: a slicer, the
# demuxes' and div2's clock pins with their wire, and 150 um of Metal2 at 0.2 fF/um
# (doc/notes/retime-flop.md).
CK_LOAD_2G = "120f"
CKB_LOAD_2G = "116f"

# data clock loads of the code sweep at 3.2 Gb/s
# ck: five demux_r, three demux_f and div2 (150 fF) and 250 um of Metal2 at 0.2 fF/um.
# ckb: the same demuxes (133 fF) and the same wire. The spacing runs carry lane32's own clock
# section and gate loads instead.
CK_LOAD_3G2 = "200f"
CKB_LOAD_3G2 = "183f"
# a slicer's clock pin: the 16 um tail and the four precharge devices
SLICER_PIN_3G2 = "25f"

UNITS_3G2 = 32
PERIOD_3G2 = 1.25e-9
SPACING_CODES = list(range(0, 4 * UNITS_3G2, 16))
STOP_3G2 = 3.7e-9
# the sweep changes code this long after each rising edge of the clock it measures
CHANGE_AFTER = 300e-12
SETTLE = 500e-12
TIME_STEP = 10e-12
# postamplifier output as the slicers see it: 0.29 V below vdd through the 520 Ohm loads
SLICER_DROP = 0.29
SLICER_INPUT = 10e-3


def deck_2g():
    """The 2 Gb/s deck: both interpolators through all 64 codes, one transient a code."""
    return f"""
* supplies, split to measure each group
Vpi vddpi 0 {{vdd}}
Vc2c vddc2c 0 {{vdd}}
Vbuf vddbuf 0 {{vdd}}
Vbias vddbias 0 {{vdd}}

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
Vip ipsrc 0 pwl(0 {{vdd/2}} 40p {{vdd}} 338p {{vdd}} 418p 0 838p 0 918p {{vdd}} 1338p {{vdd}} 1418p 0) r=418p
Vin insrc 0 pwl(0 {{vdd/2}} 40p 0 338p 0 418p {{vdd}} 838p {{vdd}} 918p 0 1338p 0 1418p {{vdd}}) r=418p
Vqp qpsrc 0 pwl(0 {{vdd/2}} 40p {{vdd}} 338p {{vdd}} 418p 0 838p 0 918p {{vdd}} 1338p {{vdd}} 1418p 0) r=418p td=250p
Vqn qnsrc 0 pwl(0 {{vdd/2}} 40p 0 338p 0 418p {{vdd}} 838p {{vdd}} 918p 0 1338p 0 1418p {{vdd}}) r=418p td=250p
Rip ipsrc ip 50
Rin insrc in 50
Rqp qpsrc qp 50
Rqn qnsrc qn 50

* select and sign lines, set for each code below
{select_sources("ds")}
{select_sources("es")}

* data clock
Xpid ip in qp qn {pin_nets("ds", picode.UNITS)} pidp pidn ibpid vddpi 0 pi
Xc2cd pidp pidn c2cd ibckd vddc2c 0 c2c
Xbufd c2cd ckd ckbd vddbuf 0 clkbuf

* edge clock
Xpie ip in qp qn {pin_nets("es", picode.UNITS)} piep pien ibpie vddpi 0 pi
Xc2ce piep pien c2ce ibcke vddc2c 0 c2c
Xbufe c2ce cke ckbe vddbuf 0 clkbuf

* clock loads as in the lane
* The lane gives the edge buffer dummy flops and cap_cmim up to the data buffer's load, so that both
* paths have the same delay and the edge samples stay a quarter period after the data samples.
Cckd ckd 0 {CK_LOAD_2G}
Cckbd ckbd 0 {CKB_LOAD_2G}
Ccke cke 0 {CK_LOAD_2G}
Cckbe ckbe 0 {CKB_LOAD_2G}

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
.endc

.end
"""


def select_sources(prefix, units=picode.UNITS):
    return "\n".join(f"V{prefix}{pin[1:]} {prefix}{pin[1:]} 0 0" for pin in picode.pin_order(units))


def pin_nets(prefix, units):
    return " ".join(f"{prefix}{pin[1:]}" for pin in picode.pin_order(units))


def head(runner, title):
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    lines = [f"Quelor pi bench, {title}, {runner.corner}",
             f".include {runner.env['SIGNOFF_HEADER']}",
             f".include {runner.folder / 'lane_cells.spice'}"]
    if not runner.has_stdcells:
        lines.append(f".include {pdk / spicerun.STDCELLS}")
    return "\n".join(lines) + "\n"


MEASURES_2G = ("ref", "drise", "dfall", "dbrise", "erise", "efall", "ebrise", "ipi", "ic2c", "ibuf")


def run_2g(runner):
    log = runner.run("pi", head(runner, "2 Gb/s, 64 codes") + deck_2g())
    # each code's crossings, as the deck printed them
    for name, value in re.findall(rf"^({'|'.join(MEASURES_2G)})\s+=\s+(\S+)", log, re.M):
        print(f"{name} = {value}")
    values = pimeas.figures(pimeas.read_phase_file(runner.folder / "pi_phase.txt"))
    values.update(pimeas.log_figures(log, ["pi_ma", "c2c_ma", "clkbuf_ma"]))
    return values


# 3.2 Gb/s

def phase_sources(vdd, prefix="ph"):
    """Bench clocks at 0, 45, 90 and 135 degrees of 800 MHz, 80 ps edges through 50 Ohm.

    As at 2 Gb/s, every wave starts at mid-level and its first half period is cut to 0.378 of
    the period (473 ps), which puts the 250 ps input filters on their steady swing at once. The
    0 degree input rises at 1097.5 ps and then every 1.25 ns.
    """
    high, mid = f"{vdd:.4f}", f"{vdd / 2:.4f}"
    period = PERIOD_3G2 * 1e12
    first = 0.378 * period
    points = [0, 40, first - 40, first + 40, first + period / 2 - 40, first + period / 2 + 40,
              first + period - 40, first + period + 40]
    rise = [mid, high, high, "0", "0", high, high, "0"]
    fall = [mid, "0", "0", high, high, "0", "0", high]
    lines = []
    for degrees in (0, 45, 90, 135):
        delay = f" td={degrees / 360 * period:g}p" if degrees else ""
        for side, levels in (("p", rise), ("n", fall)):
            wave = " ".join(f"{time:g}p {level}" for time, level in zip(points, levels))
            node = f"{prefix}{degrees}{side}"
            lines.append(f"v{node} {node}s 0 pwl({wave}) r={first + 40:g}p{delay}")
            lines.append(f"r{node} {node}s {node} 50")
    return "\n".join(lines) + "\n"


# the data interpolator's inputs: first pair, second pair, bias line, cml2cmos bias
DATA_PATH = ("ph0p ph0n", "ph90p ph90n", "ibpid", "ibckd")


def supplies():
    return "\n".join(["vpi vddpi 0 {vdd}", "vc2c vddc2c 0 {vdd}", "vbuf vddbuf 0 {vdd}", "vbias vddbias 0 {vdd}",
                      "vslicer vddsl 0 {vdd}", "iref vddbias iref 50u"]) + "\n"


def data_circuit(vdd):
    """Bias block, bench phases and the data path through cml2cmos and a clock buffer.

    The bias outputs that feed no block here are sunk to ground.
    """
    first, second, bias, c2c_bias = DATA_PATH
    lines = [supplies() + "xbias iref 0 0 0 0 0 ibpid 0 ibckd 0 vddbias 0 bias", phase_sources(vdd)]
    lines += [f"xpi_data {first} {second} {pin_nets('s', UNITS_3G2)} datap datan {bias} vddpi 0 pi32",
              f"xc2c_data datap datan c2c_data {c2c_bias} vddc2c 0 c2c",
              "xbuf_data c2c_data ck_data ckb_data vddbuf 0 clkbuf",
              f"cck_data ck_data 0 {CK_LOAD_3G2}",
              f"cckb_data ckb_data 0 {CKB_LOAD_3G2}",
              f"cpin_data ck_data 0 {SLICER_PIN_3G2}",
              f"cpinb_data ckb_data 0 {SLICER_PIN_3G2}"]
    return "\n".join(lines) + "\n"


def spacing_circuit(vdd):
    """lane32's clock section on the split supplies, with the eight slicers on one quiet input.

    The slicer inputs come from 0.29 V below vdd through 520 Ohm, as from the postamplifier's
    loads, with 10 mV between them.
    """
    middle = vdd - SLICER_DROP
    lines = [supplies() + spacingruns.bias_lines(ground="0", supply="vddbias") + phase_sources(vdd, "c"),
             spacingruns.clock_section(supplies=("vddpi", "vddc2c", "vddbuf"), ground="0"),
             f"vsp spsrc 0 {middle + SLICER_INPUT / 2:.4f}", f"vsn snsrc 0 {middle - SLICER_INPUT / 2:.4f}",
             "rsp spsrc sp 520", "rsn snsrc sn 520",
             "* 150 um of Metal3 a side at 0.2 fF/um",
             "csp sp 0 30f", "csn sn 0 30f"]
    for slicer, net in spacingruns.CLOCK_NETS.items():
        name = slicer.lower()
        # trim at mid-code; the outputs see a flop's data pin
        lines += [f"x{name} sp sn {net} 0 0 0 0 0 vddsl q{name} qb{name} vddsl 0 slicer",
                  f"cq{name} q{name} 0 3f", f"cqb{name} qb{name} 0 3f"]
    return "\n".join(lines) + "\n"


def control(commands, newton=False):
    """The control section; without newton the operating point goes straight to gmin stepping.

    Plain Newton iteration never finds the operating point of the cross-coupled inverters from
    nothing, but it does from nodesets, and gmin stepping from nodesets can fail.
    """
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    lines += [] if newton else ["option noopiter"]
    return "\n".join([*lines, *commands, ".endc", ".end"]) + "\n"


def nodesets(runner, name, body):
    """.nodeset lines from the operating point of body, for the runs after it to start from."""
    path = runner.folder / f"{name}.ic"
    runner.run(name, body + control(["op", f"wrnodev {path}"]))
    try:
        voltages = [line for line in path.read_text().splitlines() if line.startswith(".ic ")]
    except OSError as error:
        raise MeasurementError(f"{name}: no operating point ({error})") from error
    if not voltages:
        raise MeasurementError(f"{name}: {path.name} holds no node voltage")
    return "".join(".nodeset" + line[3:] + "\n" for line in voltages)


def static_pins(code, vdd):
    return "\n".join(f"vs{pin[1:]} s{pin[1:]} 0 {vdd if level else 0}"
                     for pin, level in picode.pins(code, UNITS_3G2).items()) + "\n"


def swept_pins(codes, changes, vdd):
    """Select lines that start on codes[0] and take codes[k] at changes[k - 1], 20 ps edges."""
    lines = []
    for pin in picode.pin_order(UNITS_3G2):
        level = picode.pins(codes[0], UNITS_3G2)[pin]
        points = [f"0 {vdd * level:g}"]
        for code, when in zip(codes[1:], changes):
            new = picode.pins(code, UNITS_3G2)[pin]
            if new != level:
                points += [f"{when:.5e} {vdd * level:g}", f"{when + 20e-12:.5e} {vdd * new:g}"]
                level = new
        lines.append(f"vs{pin[1:]} s{pin[1:]} 0 pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


def reference_rises(waves):
    """Rising crossings of the 0 degree input, which the data interpolator takes first."""
    return lanemeas.crossings(waves["time"], waves["v(ph0ps)"] - waves["v(ph0ns)"], 0.0)


SWEEP_VECTORS = ["v(ph0ps)", "v(ph0ns)", "v(ck_data)"]


def sweep_circuit(runner, title):
    """The data path alone, with its partner's bias diode in place of the quadrature interpolator."""
    body = head(runner, title) + data_circuit(runner.vdd)
    body += ("* the quadrature interpolator's bias diode, so that ibpid splits as in the lane\n"
             "xmpartner ibpid ibpid 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u\n")
    return body


def start_run(runner):
    """Code 0 alone: where the data clock rises in the period."""
    table = runner.folder / "pi32_start.txt"
    body = sweep_circuit(runner, "3.2 Gb/s, code 0") + static_pins(0, runner.vdd)
    body += control([f"tran {TIME_STEP:g} {STOP_3G2:g} 0 {TIME_STEP:g}", f"wrdata {table} " + " ".join(SWEEP_VECTORS)])
    runner.run("pi32_start", body)
    waves = lanemeas.read_table(table, ["time"] + SWEEP_VECTORS)
    rises = lanemeas.crossings(waves["time"], waves["v(ck_data)"], runner.vdd / 2)
    references = reference_rises(waves)
    if len(rises) < 2 or len(references) < 2:
        raise MeasurementError("the data clock of code 0 does not run")
    return (rises[-1] - references[-1]) % PERIOD_3G2


def hold_periods(code):
    """Periods that the sweep holds a code.

    The first unit to enter an empty pair must pull that pair's tail node down on its own
    29 uA, which takes a few nanoseconds, so the two codes after each quadrant boundary are held
    until they have settled as an operating point would.
    """
    return {1: 6, 2: 3}.get(code % UNITS_3G2, 1)


def sweep_run(runner, delay):
    """The data interpolator through all 128 codes, most of them one clock period a code.

    The code changes a little after a rising edge and leaves the next one more than 900 ps
    to settle.
    """
    codes = 4 * UNITS_3G2
    step = PERIOD_3G2 / codes
    first_reference = 0.378 * PERIOD_3G2 + PERIOD_3G2 / 2 + PERIOD_3G2
    first_rise = first_reference + delay
    counts = [hold_periods(code) for code in range(codes)]
    changes = [first_rise + (sum(counts[:code]) - 1) * PERIOD_3G2 + (code - 1) * step + CHANGE_AFTER
               for code in range(1, codes)]
    stop = changes[-1] + PERIOD_3G2
    table = runner.folder / "pi32_sweep.txt"
    body = sweep_circuit(runner, "3.2 Gb/s, 128 codes") + swept_pins(list(range(codes)), changes, runner.vdd)
    body += control([f"tran {TIME_STEP:g} {stop:.5e} 0 {TIME_STEP:g}", f"wrdata {table} " + " ".join(SWEEP_VECTORS)])
    runner.run("pi32_sweep", body)
    waves = lanemeas.read_table(table, ["time"] + SWEEP_VECTORS)

    # each window runs from one code change to the next
    edges = [first_rise - PERIOD_3G2 / 2] + changes + [stop]
    rises = pimeas.last_rise_per_window(waves["time"], waves["v(ck_data)"], runner.vdd / 2, edges, counts, SETTLE)
    # the waves start at mid-level, so the first crossing of the input is not a clock edge
    reference = reference_rises(waves)[-1]
    return {"data": {code: {"rise": rise * 1e12, "ref": reference * 1e12} for code, rise in enumerate(rises)}}


def spacing_runs(runner):
    """lane32's clock section with the eight slicers at eight codes, one transient a code.

    Every code starts from its own operating point. Stepping the codes in one transient instead
    leaves the instants several picoseconds from their settled places a period after the change.
    Solved from nothing, every code's operating point went through failed gmin stepping to source
    stepping, about 50 CPU seconds a code at tt. From code 0's levels with plain Newton iteration and
    source stepping alone, the other codes take about 7.
    """
    nets = spacingruns.CLOCK_NETS
    vectors = ["i(vpi)", "i(vc2c)", "i(vbuf)"] + [f"v({net})" for net in nets.values()]
    body = head(runner, "3.2 Gb/s, decision instants") + f".include {spacingruns.CLOCK_CELLS}\n"
    body += spacing_circuit(runner.vdd) + spacingruns.static_pins(runner.vdd, 0)
    body += ("* The operating point of the four paths and the slicers fails at ss_cold without a shunt.\n"
             "* 1 TOhm from every node to ground draws at most about a picoampere.\n"
             ".options rshunt=1e12\n")
    body += nodesets(runner, "pi32_spacing_op", body)
    commands = ["option gminsteps=0"]
    for code in SPACING_CODES:
        for pin, level in picode.pins(code, UNITS_3G2).items():
            commands.append(f"alter vp{pin} dc = {runner.vdd if level else 0}")
        commands += [f"tran {TIME_STEP:g} {STOP_3G2:g} 0 {TIME_STEP:g}",
                     f"wrdata {runner.folder / f'pi32_spacing_{code}.txt'} " + " ".join(vectors),
                     "destroy all"]
    runner.run("pi32_spacing", body + control(commands, newton=True))

    # each buffer's true and complement clock
    pairs = [("ckd", "ckdb"), ("ckq", "ckqb"), ("cke", "ckeb"), ("ckeq", "ckeqb")]
    spacing, duty, skew, currents = [], [], [], {}
    for code in SPACING_CODES:
        waves = lanemeas.read_table(runner.folder / f"pi32_spacing_{code}.txt", ["time"] + vectors)
        t = waves["time"]
        instants = []
        for slicer in pimeas.SLICER_ORDER:
            rises = lanemeas.crossings(t, waves[f"v({nets[slicer]})"], runner.vdd / 2)
            if len(rises) < 2:
                raise MeasurementError(f"slicer {slicer}'s clock does not run at code {code}")
            instants.append(rises[-1] * 1e12)
        spacing.append(pimeas.spacing_error_ps(instants, PERIOD_3G2 * 1e12))
        for true, complement in pairs:
            rise = lanemeas.crossings(t, waves[f"v({true})"], runner.vdd / 2)[-1]
            fall = lanemeas.crossings(t, waves[f"v({true})"], runner.vdd / 2, rising=False)[-1]
            complement_rise = lanemeas.crossings(t, waves[f"v({complement})"], runner.vdd / 2)[-1]
            duty.append((fall - rise) % PERIOD_3G2 / PERIOD_3G2 * 100)
            skew.append(abs(pimeas.wrap((complement_rise - fall) * 1e12, PERIOD_3G2 * 1e12)))
        if code == 0:
            for supply, figure in (("vpi", "pi_ma"), ("vc2c", "c2c_ma"), ("vbuf", "clkbuf_ma")):
                currents[figure] = -1e3 * lanemeas.mean_over(t, waves[f"i({supply})"], t[-1] - PERIOD_3G2, t[-1])
    values = {"spacing_ps": max(spacing), "spacing_code": SPACING_CODES[int(np.argmax(spacing))],
              "duty_min_pct": min(duty), "duty_max_pct": max(duty), "skew_max_ps": max(skew)}
    values.update(currents)
    return values


def run_3g2(runner, spacing=True):
    table = sweep_run(runner, start_run(runner))
    values = pimeas.step_figures(table, PERIOD_3G2 * 1e12)
    values["delay_code0_ps"] = pimeas.phases(table["data"], PERIOD_3G2 * 1e12)[0]
    if spacing:
        values.update(spacing_runs(runner))
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rate", choices=["2", "3.2"], required=True, help="bit rate in Gb/s")
    parser.add_argument("--codes-only", action="store_true", help="at 3.2 Gb/s, the code sweep without the spacing runs")
    args = parser.parse_args()
    runner = spicerun.Runner(spicerun.environment())
    values = run_2g(runner) if args.rate == "2" else run_3g2(runner, spacing=not args.codes_only)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {sum(runner.cpu_seconds.values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, PhaseFileError, OSError) as error:
        print(f"pi bench failed: {error}", file=sys.stderr)
        sys.exit(1)
