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

from quelor import lanemeas, modelrun, offsetmeas, slicerruns, spicerun  # noqa: E402
from quelor.lanemeas import MeasurementError  # noqa: E402
from quelor.spicerun import BenchError  # noqa: E402

AVERAGE = 10e-6
TRIM_MID = slicerruns.TRIM_MID
PERIOD = slicerruns.PERIOD

# DC sweep of the photocurrent for the TIA's level and the postamplifier's zero
SWEEP = (2e-6, 18e-6, 0.2e-6)
RECENTRE_TRIES = 3

# Both slicers' flips come from a bisection of the photocurrent, one probe a clock period for
# each. The window before trim, +-0.8 uA about the postamplifier's zero, holds three sigma of a
# slicer's own offset (6 mV at the slicer input, 0.22 mV at the TIA output), and the one after
# trim, +-0.4 uA about 10 uA, residuals up to 0.36 mV. Both end on a bracket of 0.05 uA, about
# 0.045 mV at the TIA output, so a flip is known to +-0.023 mV.
HALF_BEFORE = 0.8e-6
BITS_BEFORE = 5
HALF_AFTER = 0.4e-6
BITS_AFTER = 4
# a window without a flip is searched once more, this many times wider to the same bracket
WIDE = 4
WIDE_BITS = 2
# A slicer's decision is read this long after its clock edge, and its next level is set then.
# Near its flip a slicer took over 520 ps at ss_cold, and the level still settles for 400 ps.
READ_AFTER = 600e-12
FIRST_STOP = 1.25e-9
# Trapezoidal integration takes a quarter fewer iterations than gear. It once stopped on a time
# step too small at the pad's ESD diode, so a run that fails is repeated with gear.
METHODS = ("trap", "gear")
STEP_LIMIT = "5p {stop:.4e} 0 25p"


class OffsetBench(spicerun.Runner):
    # .nodeset lines from the first run's operating point
    nodesets = ""

    def circuit(self, dac, trims):
        """Front end, both data slicers and their retime flops; the control section alters the DC sources."""
        body = self.head("offset")
        body += self.frontend(f"iavg pdbias pdn dc {AVERAGE}\n")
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
            "* the edge slicers' demuxes, div2 and wire on ck; wire on ckb",
            "cck ck vssc 40f",
            "cckb ckb vssc 20f",
            "xd0 sp sn ck td0_0 td0_1 td0_2 td0_3 td0_4 td0_5 qd0 qd0b vddc vssc slicer",
            "xd1 sp sn ckb td1_0 td1_1 td1_2 td1_3 td1_4 td1_5 qd1 qd1b vddc vssc slicer",
            "* Each q drives its demux's first flop and 10 fF of wire and nothing else. The rest of",
            "* the demuxes would double the run time and never reach a slicer.",
            "xretime0 retimed0 retimed0_b ck qd0 vddc vddc vssc sg13g2_dfrbp_1",
            "xretime1 retimed1 retimed1_b ckb qd1 vddc vddc vssc sg13g2_dfrbp_1",
            "cqd0 qd0 vssc 10f",
            "cqd1 qd1 vssc 10f",
        ]) + "\n"
        for bit in range(8):
            body += f"vdac{bit} dac{bit} 0 {self.vdd if dac >> bit & 1 else 0}\n"
        for slicer, trim in enumerate(trims):
            for bit in range(6):
                body += f"vtd{slicer}_{bit} td{slicer}_{bit} 0 {self.vdd if trim >> bit & 1 else 0}\n"
        return body + self.nodesets

    def alters(self, dac, trims, average):
        lines = [f"alter iavg dc = {average:.6e}"]
        for bit in range(8):
            lines.append(f"alter vdac{bit} dc = {self.vdd if dac >> bit & 1 else 0}")
        for slicer, trim in enumerate(trims):
            for bit in range(6):
                lines.append(f"alter vtd{slicer}_{bit} dc = {self.vdd if trim >> bit & 1 else 0}")
        return lines

    def run_sample(self, name, reference, analysis):
        """One ngspice run of the bench circuit; it first prints the reference check value.

        Every run has the same circuit text, so every run sees the same mismatch.
        The check (postamplifier output at the reference codes and 10 uA) shows it.
        Returns the check value and the log.
        """
        control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
        control += self.alters(*reference, AVERAGE)
        control += ["op", "let check_mv = (v(sp) - v(sn))*1000", "print check_mv"]
        control += analysis + [".endc", ".end"]
        log = self.run(name, self.circuit(*reference) + "\n".join(control) + "\n")
        match = re.search(r"^check_mv\s*=\s*(\S+)", log, re.M)
        if not match:
            raise BenchError(f"{name}: no check value in the log")
        return float(match.group(1)), log

    def settle(self, reference):
        """The operating point at the reference codes, kept as .nodeset lines for every later run.

        Gmin stepping took about 1600 iterations an operating point at ss_cold, and each run
        solves two or three. From these nodesets most take a few. Every later run has the same
        nodesets, so their check values agree exactly. This run's check is not compared,
        because its operating point starts from nothing.
        """
        listing = self.folder / "offset_op.txt"
        self.run_sample("offset_op", reference, [f"print all > {listing}"])
        values = {}
        for line in listing.read_text().splitlines():
            words = line.split()
            if len(words) == 3 and words[1] == "=" and "#" not in words[0] and words[0] != "check_mv":
                values[words[0]] = float(words[2])
        if len(values) < 100:
            raise BenchError(f"{listing.name} holds {len(values)} node voltages")
        self.nodesets = "".join(f".nodeset v({name})={value:.9g}\n"
                                for name, value in offsetmeas.start_levels(values).items())

    def sweep_lines(self, table, dac):
        return self.alters(dac, (TRIM_MID, TRIM_MID), AVERAGE) + [
            f"dc iavg {SWEEP[0]:.4e} {SWEEP[1]:.4e} {SWEEP[2]:.4e}",
            f"wrdata {table} v(tia_ref) v(tia_out) v(sp) v(sn)"]

    @staticmethod
    def read_sweep(table):
        rows = lanemeas.read_table(table, ["i-sweep", "v(tia_ref)", "v(tia_out)", "v(sp)", "v(sn)"])
        current = rows["i-sweep"]
        level = (rows["v(tia_ref)"] - rows["v(tia_out)"]) * 1e3
        output = (rows["v(sp)"] - rows["v(sn)"]) * 1e3
        return current, level, output

    def sweep(self, name, reference, dac):
        table = self.folder / f"{name}.txt"
        check, _ = self.run_sample(name, reference, self.sweep_lines(table, dac))
        return (check, *self.read_sweep(table))

    def bisection_lines(self, probes_file, low, high, bits, method):
        """Control lines that bisect low to high for D0 and D1 at once, one probe a period each.

        The transient stops READ_AFTER past each slicer's clock edge, reads its
        decision and sets the level of its next probe, which the other slicer
        has already sampled by then. The first period only settles the clock.
        """
        stop = FIRST_STOP + (bits + 1.5) * PERIOD
        half = self.vdd / 2
        lines = [f"alter iavg dc = {(low + high) / 2:.9e}",
                 f"option method={method}",
                 f"echo window {low:.9e} {high:.9e} > {probes_file}",
                 f"stop when time > {FIRST_STOP:.4e}",
                 "tran " + STEP_LIMIT.format(stop=stop),
                 "* slicer clock edges of the first period"
                 ]
        lines += [f"meas tran edge0 when v(ck)={half:.4f} rise=1",
                  f"meas tran edge1 when v(ckb)={half:.4f} rise=1"]
        for slicer in range(2):
            lines += [f"let low{slicer} = {low:.9e}", f"let high{slicer} = {high:.9e}",
                      f"let level{slicer} = {(low + high) / 2:.9e}"]
        lines += ["let probe = 1", f"while probe le {bits}"]
        for slicer in range(2):
            lines += [f"  let stoptime = edge{slicer} + probe*{PERIOD:.4e} + {READ_AFTER:.4e}",
                      "  delete all",
                      "  stop when time > $&stoptime",
                      "  resume",
                      f"  let q = v(qd{slicer})[length(v(qd{slicer}))-1]",
                      f"  echo probe {slicer} $&probe $&level{slicer} $&q >> {probes_file}",
                      f"  if q gt {half:.4f}",
                      f"    let high{slicer} = level{slicer}",
                      "  else",
                      f"    let low{slicer} = level{slicer}",
                      "  end",
                      f"  let level{slicer} = (low{slicer} + high{slicer})/2",
                      f"  alter iavg dc = $&level{slicer}"]
        lines += ["  let probe = probe + 1", "end"]
        return lines

    def bisect(self, name, reference, dac, trims, centre, half, bits, before=()):
        """Flip photocurrents of D0 and D1 within centre +- half, None for a slicer outside.

        before holds control lines run ahead of the search in the same process.
        """
        probes_file = self.folder / f"{name}_probes.txt"
        low, high = centre - half, centre + half
        for method in METHODS:
            analysis = list(before) + self.alters(dac, trims, centre)
            analysis += self.bisection_lines(probes_file, low, high, bits, method)
            try:
                check, _ = self.run_sample(f"{name}_{method}", reference, analysis)
                break
            except BenchError as error:
                if method == METHODS[-1]:
                    raise
                print(f"{name}: {error}; again with {METHODS[-1]}", file=sys.stderr)
        probes = offsetmeas.read_probes(probes_file.read_text())
        flips = []
        for slicer in range(2):
            try:
                flips.append(offsetmeas.bisection_flip(probes[slicer], low, high, bits, self.vdd))
            except offsetmeas.OutsideWindow:
                flips.append(None)
        return check, flips

    def flips(self, name, reference, dac, trims, centre, half, bits, before=()):
        """Flip photocurrents of D0 and D1 near centre, searching once more in a wider window for a miss."""
        check, found = self.bisect(name, reference, dac, trims, centre, half, bits, before)
        checks = [check]
        if None in found:
            check, wide = self.bisect(f"{name}_wide", reference, dac, trims, centre, WIDE * half, bits + WIDE_BITS)
            checks.append(check)
            for slicer in range(2):
                if found[slicer] is None:
                    if wide[slicer] is None:
                        raise MeasurementError(f"{name}: slicer D{slicer} does not flip within "
                                               f"{WIDE * half * 1e6:.1f} uA of {centre * 1e6:.2f} uA")
                    found[slicer] = wide[slicer]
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

    bench.settle(reference)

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

    # The model sees levels as zt_ohm times the photocurrent. The zero at a second code, the
    # one that should bring it to 10 uA, tilts the DAC table to this sample's step. Its sweep
    # runs in the same process as the search before trim.
    zt = params["zt_ohm"] * 1e3
    codes, zeros = [code], [zt * pa_zero]
    second = offsetmeas.nearest_code(params["dac_mv"], params["dac_mv"][code] + zt * (AVERAGE - pa_zero))
    second_table = bench.folder / "offset_sweep_second.txt"
    ahead = bench.sweep_lines(second_table, second) if second != code else []

    # offsets at that code
    more, before = bench.flips("offset_before", reference, code, (TRIM_MID, TRIM_MID), pa_zero,
                               HALF_BEFORE, BITS_BEFORE, ahead)
    checks += more
    if ahead:
        second_current, _, second_output = bench.read_sweep(second_table)
        codes.append(second)
        zeros.append(zt * offsetmeas.zero_crossing(second_current, second_output))

    # the logic on the model, with this sample's offsets and DAC table
    offsets = offsetmeas.model_offsets(params, [zt * flip for flip in before], zt * pa_zero)
    table = offsetmeas.corrected_dac(params, codes, zeros)
    dac, trim0, trim1 = calibrate(options.model, params_path, offsets, table)

    # the codes back on the same transistors
    more, after = bench.flips("offset_after", reference, dac, (trim0, trim1), AVERAGE, HALF_AFTER, BITS_AFTER)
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
