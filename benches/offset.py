#!/usr/bin/env python3
"""Offset bench: postamplifier and data slicers under one mismatch sample, trimmed by the logic on the model."""

import argparse
import dataclasses
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from quelor import lanemeas, modelrun, offsetmeas, slicerruns, spicerun, stimulus, supplyruns  # noqa: E402
from quelor.lanemeas import MeasurementError  # noqa: E402
from quelor.spicerun import BenchError  # noqa: E402

AVERAGE = 10e-6
TRIM_MID = slicerruns.TRIM_MID

# DC sweep of the photocurrent for the TIA's level and the postamplifier's output
SWEEP = (2e-6, 18e-6, 0.4e-6)
RECENTRE_TRIES = 3

# Photocurrent ramps: 0.05 uA a clock period is about 0.045 mV at the TIA output, so a flip is
# found to +-0.023 mV. Before trim the window of +-0.8 uA holds three sigma of a slicer's own
# offset, and after trim +-0.4 uA holds residuals up to 0.36 mV. The bench runs them on the
# slicers alone, carried through the front end's DC sweep, and can run them through the whole
# front end as well to compare. Gear, because trapezoidal integration stopped on a time step too
# small at the pad's ESD diode in one sample at tt.
RAMP_START = 1e-9
RAMP_RATE = 0.05e-6
SPAN_BEFORE = 1.6e-6
SPAN_AFTER = 0.8e-6
# a slicer that flips outside the window gets a ramp this many times wider, then the usual one again
WIDE = 4
# a zero this close to an end of the sweep is moved in, so that the wide ramp stays inside it
SWEEP_MARGIN = WIDE * SPAN_BEFORE / 2 + 0.2e-6
RAMP = "option method=gear\ntran 5p {stop:.4e} 0 25p"

# a slicer's input, taken off the lane's load for each data slicer that a deck holds
SLICER_INPUT = 8e-15


@dataclasses.dataclass(frozen=True)
class Layout:
    """The data slicers of one rate, their clocks and the loads around them."""

    period: float
    clocks: tuple          # (clock buffer's true output, delay of its bench pulse)
    slicer_clocks: tuple   # each data slicer's clock, in the order of their edges
    retime_clocks: tuple   # clock pins of each slicer's first demux flop
    clock_load: tuple      # the rest of each buffer output's lane load, as in clocks
    wire: float            # the rest of the lane's load on sp and sn, a side
    postamp: str
    source_width: str
    params: str


LAYOUTS = {
    "2": Layout(1e-9, (("ck", 0.2e-9),), ("ck", "ckb"), (("ck", "ckb"), ("ckb", "ck")),
                (("100f", "98f"),), 46e-15, spicerun.FRONTEND_LOADS["2"][1],
                slicerruns.SOURCE_WIDTHS["2"], "params"),
    # The four data clocks are two clock buffers a quarter period apart. Their loads are the
    # slicers' first flops, div2 and wire, about what one 2 Gb/s clock phase carries.
    "3.2": Layout(1.25e-9, (("ckd", 0.2e-9), ("ckq", 0.2e-9 + 312.5e-12)), ("ckd", "ckq", "ckdb", "ckqb"),
                  (("ckd", "ckdb"), ("ckd", "ckdb"), ("ckd", "ckdb"), ("ckdb", "ckd")),
                  (("100f", "100f"), ("100f", "100f")), 124e-15 - 4 * SLICER_INPUT,
                  spicerun.FRONTEND_LOADS["3.2"][1], slicerruns.SOURCE_WIDTHS["3.2"], "params32"),
}


def draw_names(slicers):
    """Mismatch-dependent quantities of every data slicer's input pair, printed by every run."""
    return [f"@n.xd{slicer}.{device}.nsg13_lv_nmos[delvto]" for slicer in range(slicers) for device in ("xinp", "xinn")]


# the postamplifier's first and last input pairs, printed by every run of the front end
FRONT_END_DRAWS = [f"@n.xpa.{stage}.{device}.nsg13_lv_nmos[delvto]" for stage in ("x1", "x3") for device in ("xinp", "xinn")]


class OffsetBench(spicerun.Runner):
    def __init__(self, env, layout, rate):
        super().__init__(env, rate=rate)
        self.layout = layout
        self.slicers = len(layout.slicer_clocks)
        self.draws = {}
        self.front_end_runs = []
        # node levels that the front end's runs start from, at other codes and at the reference codes
        self.nodeset = ""
        self.reference_nodeset = ""
        self.supply_levels = {}

    def slicer_section(self, inputs, flops=True):
        """Clock buffers, data slicers and their first flops, the same in every deck of a sample.

        The kit draws each device's mismatch in turn as ngspice expands the instances, so this
        section comes first after the models in every deck, and the slicers see the same draws
        on the slicers alone as in the whole front end. Node names draw nothing.
        """
        layout = self.layout
        high = layout.period / 2 - 80e-12
        lines = []
        for (clock, delay), (load, load_b) in zip(layout.clocks, layout.clock_load):
            lines += [f"v{clock} {clock}_src 0 pulse(0 {{vdd}} {delay:.4e} 80p 80p {high:.4e} {layout.period:.4e})",
                      f"r{clock} {clock}_src {clock}_in 50",
                      f"xclk{clock} {clock}_in {clock} {clock}b vddc vssc clkbuf",
                      f"c{clock} {clock} vssc {load}",
                      f"c{clock}b {clock}b vssc {load_b}"]
        for slicer, (clock, (positive, negative)) in enumerate(zip(layout.slicer_clocks, inputs)):
            trims = " ".join(f"td{slicer}_{bit}" for bit in range(6))
            lines.append(f"xd{slicer} {positive} {negative} {clock} {trims} qd{slicer} qd{slicer}b vddc vssc slicer")
        lines.append("* each q drives its demux's first flop and 10 fF of wire")
        for slicer, (clock, clock_b) in enumerate(layout.retime_clocks):
            if flops:
                lines += [f"xretime{slicer} qd{slicer} {clock} {clock_b} retimed{slicer} retimed{slicer}_b vddc vssc dff",
                          f"cqd{slicer} qd{slicer} vssc 10f"]
            else:
                lines.append(f"cqd{slicer} qd{slicer} vssc 11f")
        return "\n".join(lines) + "\n"

    def trim_sources(self, trims):
        return "".join(f"vtd{slicer}_{bit} td{slicer}_{bit} 0 {self.vdd if trim >> bit & 1 else 0}\n"
                       for slicer, trim in enumerate(trims) for bit in range(6))

    def circuit(self, dac, trims, ramp=None):
        """The whole front end and the data slicers; ramp is (span, periods) of a photocurrent ramp."""
        head = self.head("offset")
        if head.count("\nvboarda ") != 1:
            raise BenchError("the deck's head has no board supply to place the slicers ahead of")
        section = self.slicer_section([("sp", "sn")] * self.slicers)
        body = head.replace("\nvboarda ", "\n" + section + "vboarda ", 1)
        # Where plain Newton iteration fails, dynamic and true gmin stepping took 10 to 30 CPU
        # seconds and often failed before source stepping, which alone took 5 to 8.
        title, rest = body.split("\n", 1)
        body = f"{title}\n.options gminsteps=0\n{rest}"
        source = f"iavg pdbias pdn dc {AVERAGE}\n"
        if ramp:
            span, periods = ramp
            end = RAMP_START + periods * self.layout.period
            source += f"iramp pdbias pdn pwl(0 0 {RAMP_START:.4e} 0 {end:.4e} {span:.4e})\n"
        body += self.frontend(source)
        pins = " ".join(f"dac{bit}" for bit in range(8))
        body += "\n".join([
            "xbias iref ib_tia ib_pa1 ib_pa2 ib_pa3 ib_dac ib_pid ib_pie ib_ckd ib_cke vdda vssa bias",
            "xtia pad tia_out tia_ref ib_tia vdda_tia vssa tia",
            f"xpa tia_ref tia_out sp sn {pins} ib_pa1 ib_pa2 ib_pa3 ib_dac vdda vssa {self.layout.postamp}",
            "* the lane's wire and edge slicers",
            f"csp sp vssa {self.layout.wire:.4g}",
            f"csn sn vssa {self.layout.wire:.4g}",
        ]) + "\n"
        body += "".join(f"vdac{bit} dac{bit} 0 {self.vdd if dac >> bit & 1 else 0}\n" for bit in range(8))
        return body + self.trim_sources(trims)

    def alters(self, dac, trims, average):
        lines = [f"alter iavg dc = {average:.6e}"]
        lines += [f"alter vdac{bit} dc = {self.vdd if dac >> bit & 1 else 0}" for bit in range(8)]
        lines += [f"alter vtd{slicer}_{bit} dc = {self.vdd if trim >> bit & 1 else 0}"
                  for slicer, trim in enumerate(trims) for bit in range(6)]
        return lines

    def draw_lines(self, front_end=False):
        return ["print " + " ".join(draw_names(self.slicers) + (FRONT_END_DRAWS if front_end else []))]

    def keep_draws(self, name, log):
        self.draws[name] = offsetmeas.read_draws(log)

    def run_sample(self, name, reference, analysis, ramp=None, at_reference=False):
        """One run of the whole front end; it first prints the slicers' and the postamplifier's draws.

        The runs' circuits differ in the ramp alone, which draws no random number,
        so every run sees the same mismatch, and the draws show it.
        """
        control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
        control += self.draw_lines(front_end=True) + analysis + [".endc", ".end"]
        nodeset = self.reference_nodeset if at_reference else self.nodeset
        log = self.run(name, self.circuit(*reference, ramp) + nodeset + "\n".join(control) + "\n")
        self.keep_draws(name, log)
        self.front_end_runs.append(name)

    def sweep(self, name, reference, dac):
        """TIA level (mV), postamplifier output (mV) and its common mode (V) against the photocurrent."""
        table = self.folder / f"{name}.txt"
        analysis = self.alters(dac, [TRIM_MID] * self.slicers, AVERAGE)
        analysis += [f"dc iavg {SWEEP[0]:.4e} {SWEEP[1]:.4e} {SWEEP[2]:.4e}",
                     f"wrdata {table} v(tia_ref) v(tia_out) v(sp) v(sn)"]
        self.run_sample(name, reference, analysis, at_reference=dac == reference[0])
        rows = lanemeas.read_table(table, ["i-sweep", "v(tia_ref)", "v(tia_out)", "v(sp)", "v(sn)"])
        return Sweep(rows["i-sweep"], (rows["v(tia_ref)"] - rows["v(tia_out)"]) * 1e3,
                     (rows["v(sp)"] - rows["v(sn)"]) * 1e3, (rows["v(sp)"] + rows["v(sn)"]) / 2)

    def start_from(self, path):
        """Later runs of the front end start from the operating point, as it is at the reference codes.

        At any other DAC code they start from it with the DAC bit and trim nodes left out and every
        postamplifier pair balanced. A sweep at a code 19 codes away then took 7 CPU seconds, and
        from the plain operating point 22 in gmin stepping. At the reference code itself the
        balanced levels sent one sample's sweep to source stepping.
        """
        self.reference_nodeset = f".include {path}\n"
        levels = offsetmeas.start_levels(offsetmeas.read_nodeset(path.read_text()))
        start = self.folder / "offset_start.nodeset"
        start.write_text("".join(f".nodeset v({node})={value:.9g}\n" for node, value in levels.items()))
        self.nodeset = f".include {start}\n"
        self.supply_levels = {node: levels[node] for node in ("vdda", "vssa", "vddc", "vssc") if node in levels}

    # slicers alone
    def supplies(self):
        """Board-free supplies of the slicer decks, at the whole front end's operating point."""
        missing = [node for node in ("vdda", "vssa", "vddc", "vssc") if node not in self.supply_levels]
        if missing:
            raise BenchError(f"the operating point holds no level of {', '.join(missing)}")
        return "".join(f"vsupply_{node} {node} 0 {self.supply_levels[node]:.6g}\n" for node in ("vdda", "vssa", "vddc", "vssc"))

    def slicer_deck(self, name, trims, sources):
        """The slicer section on ideal supplies, fed through one rppd a side of the postamplifier's load.

        Each first flop is left out for the 1 fF of its input, which moves no flip and takes
        a quarter of the devices out. The flops follow the slicers in the section, so the
        slicers' draws stay the same.
        """
        head = self.head(name)
        preamble = head[:head.index("\nvboarda ") + 1]
        body = preamble + self.slicer_section([("sp", "sn")] * self.slicers, flops=False) + self.supplies()
        for side in ("p", "n"):
            body += (f"xrs{side} s{side}_src s{side} vssa rppd w={self.layout.source_width} l=5.69u b=0\n"
                     f"cs{side} s{side} vssa {self.layout.wire:.4g}\n")
        return body + sources + self.trim_sources(trims)

    def slicer_ramp(self, name, sweep, trims, low, span, periods):
        """Every slicer's flip photocurrent on the slicers alone, fed what a photocurrent ramp gives at the postamplifier's output.

        The ramp is the front-end ramp's current carried through the DC sweep, one point a
        clock period, so every slicer sees its neighbours decide on the same slowly rising
        input as in the whole front end.
        """
        period = self.layout.period
        fractions = np.linspace(0, 1, periods + 1)
        times = np.concatenate([[0.0], RAMP_START + fractions * periods * period])
        currents = low + span * np.concatenate([[0.0], fractions])
        if currents.min() < sweep.current[0] or currents.max() > sweep.current[-1]:
            raise MeasurementError(f"{name}: the ramp leaves the DC sweep")
        outputs = np.interp(currents, sweep.current, sweep.output) * 1e-3
        middle = float(np.interp(low + span / 2, sweep.current, sweep.common))
        sources = slicerruns.differential_sources(times, outputs, middle)

        table = self.folder / f"{name}.txt"
        stop = RAMP_START + periods * period + period
        vectors = [f"v({clock})" for clock in self.layout.slicer_clocks] + [f"v(qd{slicer})" for slicer in range(self.slicers)]
        control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
        control += self.draw_lines() + [RAMP.format(stop=stop), f"wrdata {table} " + " ".join(vectors), ".endc", ".end"]
        log = self.run(name, self.slicer_deck(name, trims, sources) + "\n".join(control) + "\n")
        self.keep_draws(name, log)
        return self.flips_of(table, vectors, low, span, periods)

    def flips_of(self, table, vectors, low, span, periods):
        """Each slicer's flip photocurrent from the waves of a ramp, None for a slicer that does not flip in it."""
        period = self.layout.period
        waves = lanemeas.read_table(table, ["time"] + vectors)
        flips = []
        for slicer, clock in enumerate(self.layout.slicer_clocks):
            edges, bits = slicerruns.decisions(waves["time"], waves[f"v({clock})"], waves[f"v(qd{slicer})"],
                                               self.vdd / 2, 0.9 * period)
            fraction = np.clip((edges - RAMP_START) / (periods * period), 0, 1)
            inside = (fraction > 0) & (fraction < 1)
            try:
                flips.append(offsetmeas.flip_current(low + span * fraction[inside], bits[inside]))
            except MeasurementError:
                flips.append(None)
        return flips

    # ramps through the whole front end
    def frontend_ramp(self, name, reference, dac, trims, low, span, periods):
        """Every slicer's flip photocurrent on a ramp from low over span, in so many clock periods."""
        table = self.folder / f"{name}.txt"
        period = self.layout.period
        stop = RAMP_START + periods * period + period
        vectors = [f"v({clock})" for clock in self.layout.slicer_clocks] + [f"v(qd{slicer})" for slicer in range(self.slicers)]
        analysis = self.alters(dac, trims, low) + [RAMP.format(stop=stop), f"wrdata {table} " + " ".join(vectors)]
        self.run_sample(name, reference, analysis, (span, periods))
        return self.flips_of(table, vectors, low, span, periods)

    def flips(self, ramp, name, centre, span):
        """Flip photocurrents near centre from ramp(name, low, span, periods), widening once for a slicer outside."""
        periods = round(span / RAMP_RATE)
        found = ramp(name, centre - span / 2, span, periods)
        for slicer in range(self.slicers):
            if found[slicer] is not None:
                continue
            wide = WIDE * span
            coarse = ramp(f"{name}_wide{slicer}", centre - wide / 2, wide, periods)
            if coarse[slicer] is None:
                raise MeasurementError(f"{name}: slicer D{slicer} does not flip within "
                                       f"{wide / 2 * 1e6:.1f} uA of {centre * 1e6:.2f} uA")
            fine = ramp(f"{name}_fine{slicer}", coarse[slicer] - span / 2, span, periods)
            if fine[slicer] is None:
                raise MeasurementError(f"{name}: slicer D{slicer} lost its flip on the fine ramp")
            found[slicer] = fine[slicer]
        return found

    def same_mismatch(self):
        """Every run saw the same slicer draws, and every run of the front end the same postamplifier draws."""
        offsetmeas.same_draws(self.draws, draw_names(self.slicers))
        offsetmeas.same_draws({name: self.draws[name] for name in self.front_end_runs}, FRONT_END_DRAWS)


@dataclasses.dataclass
class Sweep:
    current: np.ndarray
    level: np.ndarray
    output: np.ndarray
    common: np.ndarray


def calibrate(model, params_path, offsets, dac_table):
    slicers = len(offsets)
    command = [str(model), "calibrate", "--params", str(params_path),
               "--set", "slicer_offset_mv=" + ",".join(f"{value:.5f}" for value in list(offsets) + [0] * slicers),
               "--set", "dac_mv=" + ",".join(f"{value:.5f}" for value in dac_table)]
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise BenchError(f"the model's calibration failed ({result.returncode}): {result.stderr.strip()[:300]}")
    names = ["dac_code"] + [f"trim_d{slicer}" for slicer in range(slicers)]
    found = offsetmeas.figures(result.stdout, names + ["timeout"])
    if found["timeout"] != 0:
        raise BenchError("the logic on the model flagged a time-out")
    codes = [int(found[name]) for name in names]
    if not (0 <= codes[0] < offsetmeas.DAC_CODES and all(0 <= trim < slicerruns.TRIM_CODES for trim in codes[1:])):
        raise BenchError(f"the model returned codes out of range: {codes}")
    return codes[0], codes[1:]


def check_rate_file(header, rate):
    """The configuration's rate file must be the one of the bench's rate."""
    wanted = {"2": "rate2g.spice", "3.2": "rate3g2.spice"}
    text = pathlib.Path(header).read_text()
    for name, rate_file in wanted.items():
        if name != rate and rate_file in text:
            raise BenchError(f"the header includes {rate_file}, and the bench runs at {rate} Gb/s")


def ramp_of(bench, method, reference, code, sweep, trims):
    """The ramp that finds the flips at these codes: the whole front end's, or the slicers' alone
    through the front end's DC sweep at the DAC code."""
    if method == "front-end":
        return lambda name, low, span, periods: bench.frontend_ramp(name, reference, code, trims, low, span, periods)
    return lambda name, low, span, periods: bench.slicer_ramp(name, sweep, trims, low, span, periods)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rate", default="2", choices=list(LAYOUTS), help="bit rate in Gb/s")
    parser.add_argument("--params", help="model parameter file (default model/params/CORNER.txt, params32 at 3.2)")
    parser.add_argument("--model", default=str(ROOT / "build" / "model" / "quelor_model"))
    parser.add_argument("--method", default="slicers", choices=["slicers", "front-end"],
                        help="photocurrent ramps on the slicers alone through the DC sweep, or through the whole front end")
    options = parser.parse_args()

    layout = LAYOUTS[options.rate]
    env = spicerun.environment()
    check_rate_file(env["SIGNOFF_HEADER"], options.rate)
    bench = OffsetBench(env, layout, stimulus.rate(options.rate))
    slicers = bench.slicers
    params_path = pathlib.Path(options.params or ROOT / "model" / layout.params / f"{bench.corner}.txt")
    params = offsetmeas.read_params(params_path)
    if not pathlib.Path(options.model).is_file():
        raise BenchError(f"no model program at {options.model} (make model)")
    mid = [TRIM_MID] * slicers

    # the code nearest the average level, on the nominal DAC table
    code = offsetmeas.nearest_code(params["dac_mv"], params["zt_ohm"] * AVERAGE * 1e3)
    reference = (code, mid)

    # On the package the pad's ESD diodes stall every stepping method at ss_cold, so the runs
    # start from the reference codes' operating point solved without them.
    supplyruns.operating_point(bench, "offset_op", bench.circuit(*reference))
    bench.start_from(bench.folder / "offset_op.nodeset")

    # TIA level and postamplifier zero
    sweeps = {code: bench.sweep("offset_sweep", reference, code)}
    intended = float(np.interp(AVERAGE, sweeps[code].current, sweeps[code].level))
    # TIA and postamplifier offsets can put the zero outside the sweep, so the DAC moves it back
    # or so near an end that a slicer's threshold falls outside it
    for attempt in range(RECENTRE_TRIES + 1):
        try:
            pa_zero = offsetmeas.zero_crossing(sweeps[code].current, sweeps[code].output)
            if SWEEP[0] + SWEEP_MARGIN < pa_zero < SWEEP[1] - SWEEP_MARGIN:
                break
        except MeasurementError:
            pass
        if attempt == RECENTRE_TRIES:
            raise MeasurementError(f"the postamplifier's zero stays outside {SWEEP[0] * 1e6:.0f} to "
                                   f"{SWEEP[1] * 1e6:.0f} uA less {SWEEP_MARGIN * 1e6:.0f} uA at its ends")
        shift = intended - offsetmeas.zero_estimate(sweeps[code].level, sweeps[code].output)
        code = offsetmeas.nearest_code(params["dac_mv"], params["dac_mv"][code] + shift)
        sweeps[code] = bench.sweep(f"offset_sweep_recentred{attempt}", reference, code)
    first = sweeps[code]

    # offsets at that code
    ramp = ramp_of(bench, options.method, reference, code, first, mid)
    before = bench.flips(ramp, "offset_before", pa_zero, SPAN_BEFORE)

    # The model sees levels as zt_ohm times the photocurrent. The zero at a second code, the
    # one that should bring it to 10 uA, tilts the DAC table to this sample's step.
    zt = params["zt_ohm"] * 1e3
    codes, zeros = [code], [zt * pa_zero]
    second = offsetmeas.nearest_code(params["dac_mv"], params["dac_mv"][code] + zt * (AVERAGE - pa_zero))
    if second != code:
        sweeps[second] = bench.sweep("offset_sweep_second", reference, second)
        codes.append(second)
        zeros.append(zt * offsetmeas.zero_crossing(sweeps[second].current, sweeps[second].output))

    # the logic on the model, with this sample's offsets and DAC table
    offsets = offsetmeas.model_offsets(params, [zt * flip for flip in before], zt * pa_zero)
    table = offsetmeas.corrected_dac(params, codes, zeros)
    dac, trims = calibrate(options.model, params_path, offsets, table)

    # the codes back on the same transistors
    if dac not in sweeps:
        sweeps[dac] = bench.sweep("offset_sweep_after", reference, dac)
    final = sweeps[dac]
    ramp = ramp_of(bench, options.method, reference, dac, final, trims)
    after = bench.flips(ramp, "offset_after", AVERAGE, SPAN_AFTER)
    bench.same_mismatch()

    zero_level = float(np.interp(pa_zero, first.current, first.level))
    flips_before = [float(np.interp(flip, first.current, first.level)) for flip in before]
    flips_after = [float(np.interp(flip, final.current, final.level)) for flip in after]
    each, worst = offsetmeas.residuals(flips_after, intended)

    print(f"intended_mv = {intended:.4f}")
    print(f"before_dac_code = {code}")
    print(f"pa_zero_mv = {zero_level - intended:.4f}")
    for slicer in range(slicers):
        print(f"d{slicer}_from_zero_mv = {flips_before[slicer] - zero_level:.4f}")
    print(f"second_dac_code = {codes[-1]}")
    for slicer in range(slicers):
        print(f"slicer_offset_d{slicer}_mv = {offsets[slicer]:.3f}")
    print(f"dac_code = {dac}")
    for slicer in range(slicers):
        print(f"trim_d{slicer} = {trims[slicer]}")
    for slicer in range(slicers):
        print(f"residual_d{slicer}_mv = {each[slicer]:.4f}")
    print(f"residual_mv = {worst:.4f}")
    print(f"cpu_s = {modelrun.cpu_seconds():.1f}")
    for name, seconds in bench.cpu_seconds.items():
        print(f"{name}: {seconds:.1f} CPU s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, OSError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
