#!/usr/bin/env python3
"""Offset bench: postamplifier and data slicers under one mismatch sample, trimmed by the logic on the model."""

import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from quelor import lanemeas, modelrun, offsetmeas, slicerruns, spicerun, supplyruns  # noqa: E402
from quelor.lanemeas import MeasurementError  # noqa: E402
from quelor.spicerun import BenchError  # noqa: E402

AVERAGE = 10e-6
TRIM_MID = slicerruns.TRIM_MID
PERIOD = slicerruns.PERIOD

# DC sweep of the photocurrent for the TIA's level and the postamplifier's zero
SWEEP = (2e-6, 18e-6, 0.2e-6)
RECENTRE_TRIES = 3

# Photocurrent ramp: 0.05 uA a clock period is about 0.045 mV at the TIA output, so a flip is
# found to +-0.023 mV. Both data slicers decide on every ramp, D0 on ck and D1 on ckb. Before
# trim the window of +-0.8 uA holds three sigma of a slicer's own offset (6 mV at the slicer
# input, 0.22 mV at the TIA output). After trim +-0.4 uA holds residuals up to 0.36 mV.
RAMP_START = 1e-9
RAMP_RATE = 0.05e-6
SPAN_BEFORE = 1.6e-6
SPAN_AFTER = 0.8e-6
CYCLES_BEFORE = round(SPAN_BEFORE / RAMP_RATE)
# a slicer that flips outside the window gets a ramp this many times wider, then the usual one again
WIDE = 4
# A 25 ps step cap halves the run time against the slicer bench's 5 ps. It leaves the threshold
# at trim code 32 as it is and moves those of the end codes by 0.5 to 3 mV, at most 0.1 mV at
# the TIA output. Gear, because trapezoidal integration stopped on a time step too small at the
# pad's ESD diode in one sample at tt.
ANALYSIS = "option method=gear\ntran 5p {stop:.4e} 0 25p"


class OffsetBench(spicerun.Runner):
    def circuit(self, dac, trims, span=SPAN_BEFORE, cycles=CYCLES_BEFORE):
        """Front end, both data slicers and their retime flops; the control section alters the DC sources."""
        ramp_end = RAMP_START + cycles * PERIOD
        body = self.head("offset")
        body += self.frontend(f"iavg pdbias pdn dc {AVERAGE}\n"
                              f"iramp pdbias pdn pwl(0 0 {RAMP_START:.4e} 0 {ramp_end:.4e} {span:.4e})\n")
        pins = " ".join(f"dac{bit}" for bit in range(8))
        body += "\n".join([
            "xbias iref ib_tia ib_pa1 ib_pa2 ib_pa3 ib_dac ib_pid ib_pie ib_ckd ib_cke vdda vssa bias",
            "xtia pad tia_out tia_ref ib_tia vdda_tia vssa tia",
            f"xpa tia_ref tia_out sp sn {pins} ib_pa1 ib_pa2 ib_pa3 ib_dac vdda vssa postamp",
            "* 150 um of wire a side and the edge slicers' inputs",
            "csp sp vssa 46f",
            "csn sn vssa 46f",
            "vck ck_src 0 pulse(0 {vdd} 0.2n 80p 80p 420p 1n)",
            "rck ck_src ck_in 50",
            "xclk ck_in ck ckb vddc vssc clkbuf",
            "* the rest of the data clock's lane load: the other demux flops and wire, div2 on ck",
            "cck ck vssc 100f",
            "cckb ckb vssc 98f",
            "xd0 sp sn ck td0_0 td0_1 td0_2 td0_3 td0_4 td0_5 qd0 qd0b vddc vssc slicer",
            "xd1 sp sn ckb td1_0 td1_1 td1_2 td1_3 td1_4 td1_5 qd1 qd1b vddc vssc slicer",
            "* Each q drives its demux's first flop and 10 fF of wire and nothing else. The rest of",
            "* the demuxes would double the run time and never reach a slicer.",
            "xretime0 qd0 ck ckb retimed0 retimed0_b vddc vssc dff",
            "xretime1 qd1 ckb ck retimed1 retimed1_b vddc vssc dff",
            "cqd0 qd0 vssc 10f",
            "cqd1 qd1 vssc 10f",
        ]) + "\n"
        for bit in range(8):
            body += f"vdac{bit} dac{bit} 0 {self.vdd if dac >> bit & 1 else 0}\n"
        for slicer, trim in enumerate(trims):
            for bit in range(6):
                body += f"vtd{slicer}_{bit} td{slicer}_{bit} 0 {self.vdd if trim >> bit & 1 else 0}\n"
        return body

    def alters(self, dac, trims, average):
        lines = [f"alter iavg dc = {average:.6e}"]
        for bit in range(8):
            lines.append(f"alter vdac{bit} dc = {self.vdd if dac >> bit & 1 else 0}")
        for slicer, trim in enumerate(trims):
            for bit in range(6):
                lines.append(f"alter vtd{slicer}_{bit} dc = {self.vdd if trim >> bit & 1 else 0}")
        return lines

    # node levels that every run starts from
    nodeset = ""

    def run_sample(self, name, reference, analysis, span=SPAN_BEFORE, cycles=CYCLES_BEFORE):
        """One ngspice run of the bench circuit; it first prints the reference check value.

        The runs' circuits differ in the ramp's height alone, which draws no random
        number, so every run sees the same mismatch. The check (postamplifier
        output at the reference codes and 10 uA) shows it.
        """
        control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
        control += self.alters(*reference, AVERAGE)
        control += ["op", "let check_mv = (v(sp) - v(sn))*1000", "print check_mv"]
        control += analysis + [".endc", ".end"]
        log = self.run(name, self.circuit(*reference, span, cycles) + self.nodeset + "\n".join(control) + "\n")
        match = re.search(r"^check_mv\s*=\s*(\S+)", log, re.M)
        if not match:
            raise BenchError(f"{name}: no check value in the log")
        return float(match.group(1))

    def sweep(self, name, reference, dac):
        table = self.folder / f"{name}.txt"
        analysis = self.alters(dac, (TRIM_MID, TRIM_MID), AVERAGE)
        analysis += [f"dc iavg {SWEEP[0]:.4e} {SWEEP[1]:.4e} {SWEEP[2]:.4e}",
                     f"wrdata {table} v(tia_ref) v(tia_out) v(sp) v(sn)"]
        check = self.run_sample(name, reference, analysis)
        rows = lanemeas.read_table(table, ["i-sweep", "v(tia_ref)", "v(tia_out)", "v(sp)", "v(sn)"])
        current = rows["i-sweep"]
        level = (rows["v(tia_ref)"] - rows["v(tia_out)"]) * 1e3
        output = (rows["v(sp)"] - rows["v(sn)"]) * 1e3
        return check, current, level, output

    def ramp(self, name, reference, dac, trims, low, span, cycles):
        """Both slicers' flip photocurrents on a ramp from low over span, in so many clock periods."""
        table = self.folder / f"{name}.txt"
        stop = RAMP_START + cycles * PERIOD + PERIOD
        analysis = self.alters(dac, trims, low)
        analysis += [ANALYSIS.format(stop=stop), f"wrdata {table} v(ck) v(ckb) v(qd0) v(qd1)"]
        check = self.run_sample(name, reference, analysis, span, cycles)
        waves = lanemeas.read_table(table, ["time", "v(ck)", "v(ckb)", "v(qd0)", "v(qd1)"])
        flips = []
        for clock, q in (("v(ck)", "v(qd0)"), ("v(ckb)", "v(qd1)")):
            edges, bits = slicerruns.decisions(waves["time"], waves[clock], waves[q], self.vdd / 2)
            fraction = np.clip((edges - RAMP_START) / (cycles * PERIOD), 0, 1)
            inside = (fraction > 0) & (fraction < 1)
            try:
                flips.append(offsetmeas.flip_current(low + span * fraction[inside], bits[inside]))
            except MeasurementError:
                flips.append(None)
        return check, flips

    def flips(self, name, reference, dac, trims, centre, span):
        """Flip photocurrents of D0 and D1 near centre, widening once for a slicer outside the window."""
        cycles = round(span / RAMP_RATE)
        check, found = self.ramp(name, reference, dac, trims, centre - span / 2, span, cycles)
        checks = [check]
        for slicer in range(2):
            if found[slicer] is not None:
                continue
            wide = WIDE * span
            check, coarse = self.ramp(f"{name}_wide{slicer}", reference, dac, trims, centre - wide / 2, wide, cycles)
            checks.append(check)
            if coarse[slicer] is None:
                raise MeasurementError(f"{name}: slicer D{slicer} does not flip within "
                                       f"{wide / 2 * 1e6:.1f} uA of {centre * 1e6:.2f} uA")
            check, fine = self.ramp(f"{name}_fine{slicer}", reference, dac, trims,
                                    coarse[slicer] - span / 2, span, cycles)
            checks.append(check)
            if fine[slicer] is None:
                raise MeasurementError(f"{name}: slicer D{slicer} lost its flip on the fine ramp")
            found[slicer] = fine[slicer]
        return checks, found


def calibrate(model, params_path, offsets, dac_table):
    command = [str(model), "calibrate", "--params", str(params_path),
               "--set", "slicer_offset_mv=" + ",".join(f"{value:.5f}" for value in list(offsets) + [0, 0]),
               "--set", "dac_mv=" + ",".join(f"{value:.5f}" for value in dac_table)]
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise BenchError(f"the model's calibration failed ({result.returncode}): {result.stderr.strip()[:300]}")
    found = offsetmeas.figures(result.stdout, ["dac_code", "trim_d0", "trim_d1", "timeout"])
    if found["timeout"] != 0:
        raise BenchError("the logic on the model flagged a time-out")
    codes = [int(found[name]) for name in ("dac_code", "trim_d0", "trim_d1")]
    if not (0 <= codes[0] < offsetmeas.DAC_CODES and all(0 <= trim < slicerruns.TRIM_CODES for trim in codes[1:])):
        raise BenchError(f"the model returned codes out of range: {codes}")
    return codes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", help="model parameter file (default model/params/CORNER.txt)")
    parser.add_argument("--model", default=str(ROOT / "build" / "model" / "quelor_model"))
    options = parser.parse_args()

    bench = OffsetBench(spicerun.environment())
    params_path = pathlib.Path(options.params or ROOT / "model" / "params" / f"{bench.corner}.txt")
    params = offsetmeas.read_params(params_path)
    if not pathlib.Path(options.model).is_file():
        raise BenchError(f"no model program at {options.model} (make model)")

    # the code nearest the average level, on the nominal DAC table
    code = offsetmeas.nearest_code(params["dac_mv"], params["zt_ohm"] * AVERAGE * 1e3)
    reference = (code, (TRIM_MID, TRIM_MID))

    # On the package the pad's ESD diodes stall every stepping method at ss_cold, so the runs
    # start from the reference codes' operating point solved without them.
    bench.nodeset = supplyruns.operating_point(bench, "offset_op", bench.circuit(*reference))

    # TIA level and postamplifier zero
    check, current, level, output = bench.sweep("offset_sweep", reference, code)
    checks = [check]
    intended = float(np.interp(AVERAGE, current, level))
    # TIA and postamplifier offsets can put the zero outside the sweep, so the DAC moves it back
    for attempt in range(RECENTRE_TRIES + 1):
        try:
            pa_zero = offsetmeas.zero_crossing(current, output)
            break
        except MeasurementError:
            if attempt == RECENTRE_TRIES:
                raise
        shift = intended - offsetmeas.zero_estimate(level, output)
        code = offsetmeas.nearest_code(params["dac_mv"], params["dac_mv"][code] + shift)
        check, current, level, output = bench.sweep(f"offset_sweep_recentred{attempt}", reference, code)
        checks.append(check)

    # offsets at that code
    more, before = bench.flips("offset_before", reference, code, (TRIM_MID, TRIM_MID), pa_zero, SPAN_BEFORE)
    checks += more

    # The model sees levels as zt_ohm times the photocurrent. The zero at a second code, the
    # one that should bring it to 10 uA, tilts the DAC table to this sample's step.
    zt = params["zt_ohm"] * 1e3
    codes, zeros = [code], [zt * pa_zero]
    second = offsetmeas.nearest_code(params["dac_mv"], params["dac_mv"][code] + zt * (AVERAGE - pa_zero))
    if second != code:
        check, second_current, _, second_output = bench.sweep("offset_sweep_second", reference, second)
        checks.append(check)
        codes.append(second)
        zeros.append(zt * offsetmeas.zero_crossing(second_current, second_output))

    # the logic on the model, with this sample's offsets and DAC table
    offsets = offsetmeas.model_offsets(params, [zt * flip for flip in before], zt * pa_zero)
    table = offsetmeas.corrected_dac(params, codes, zeros)
    dac, trim0, trim1 = calibrate(options.model, params_path, offsets, table)

    # the codes back on the same transistors
    more, after = bench.flips("offset_after", reference, dac, (trim0, trim1), AVERAGE, SPAN_AFTER)
    checks += more
    spread = max(checks) - min(checks)
    if spread > 1e-6 * max(1.0, abs(checks[0])):
        raise BenchError(f"the runs saw different mismatch (check values differ by {spread:.3g} mV)")

    zero_level = float(np.interp(pa_zero, current, level))
    flips_before = [float(np.interp(flip, current, level)) for flip in before]
    flips_after = [float(np.interp(flip, current, level)) for flip in after]
    each, worst = offsetmeas.residuals(flips_after, intended)

    print(f"intended_mv = {intended:.4f}")
    print(f"before_dac_code = {code}")
    print(f"pa_zero_mv = {zero_level - intended:.4f}")
    print(f"d0_from_zero_mv = {flips_before[0] - zero_level:.4f}")
    print(f"d1_from_zero_mv = {flips_before[1] - zero_level:.4f}")
    print(f"second_dac_code = {codes[-1]}")
    print(f"slicer_offset_d0_mv = {offsets[0]:.3f}")
    print(f"slicer_offset_d1_mv = {offsets[1]:.3f}")
    print(f"dac_code = {dac}")
    print(f"trim_d0 = {trim0}")
    print(f"trim_d1 = {trim1}")
    print(f"residual_d0_mv = {each[0]:.4f}")
    print(f"residual_d1_mv = {each[1]:.4f}")
    print(f"residual_mv = {worst:.4f}")
    print(f"cpu_s = {modelrun.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, OSError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
