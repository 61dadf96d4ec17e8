#!/usr/bin/env python3
"""Quelor lane bench: PRBS7 from the fibre to rx_bits on transistors, at one corner."""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from quelor import lanemeas, picode, spicerun, stimulus  # noqa: E402
from quelor.spicerun import BenchError, environment  # noqa: E402

UI = stimulus.UI
BIT_RATE = 1.0 / UI
PERIOD = 2 * UI
PI_STEP = PERIOD / 64

AVERAGE = 10e-6
SWING = 10e-6
START = 2e-9
# longer than the lane's latency from photocurrent to rx_bits, about 5 ns
SETTLE = 8e-9
COMPARED = 254
TRIM_MID = 32
CODE_SEARCH_RUNS = 3


class Lane(spicerun.Runner):
    def instance(self):
        pins = ["pad", "ip", "in", "qp", "qn", "iref"]
        pins += [f"pd{pin}" for pin in picode.PIN_ORDER]
        pins += [f"pe{pin}" for pin in picode.PIN_ORDER]
        pins += [f"dac{bit}" for bit in range(8)]
        pins += [f"td{slicer}_{bit}" for slicer in range(2) for bit in range(6)]
        pins += [f"rx{bit}" for bit in range(8)] + ["clk500", "vdd", "0"]
        return "xlane " + " ".join(pins) + " lane\n"

    # codes, from block runs at this corner
    def frontend_block(self):
        """Bias, TIA with replica and postamplifier, loaded as in the lane.

        The slicer inputs are 62 fF a side: the lane's 30 fF of wire and four
        slicer inputs of about 8 fF.
        """
        pins = " ".join(f"dac{bit}" for bit in range(8))
        return "\n".join([
            "xbias iref ib_tia ib_pa1 ib_pa2 ib_pa3 ib_dac ib_pid ib_pie ib_ckd ib_cke vdd 0 bias",
            "xtia pad tia_out tia_ref ib_tia vdd 0 tia",
            f"xpa tia_ref tia_out sp sn {pins} ib_pa1 ib_pa2 ib_pa3 ib_dac vdd 0 postamp",
            "csp sp 0 62f",
            "csn sn 0 62f",
        ]) + "\n"

    def clock_block(self):
        """Bias, data interpolator, cml2cmos and clock buffer, loaded as in the pi bench."""
        pins = " ".join(f"pd{pin}" for pin in picode.PIN_ORDER)
        return "\n".join([
            "xbias iref ib_tia ib_pa1 ib_pa2 ib_pa3 ib_dac ib_pid ib_pie ib_ckd ib_cke vdd 0 bias",
            f"xpid ip in qp qn {pins} pidp pidn ib_pid vdd 0 pi",
            "xc2cd pidp pidn ckd_in ib_ckd vdd 0 c2c",
            "xbufd ckd_in ckd ckdb vdd 0 clkbuf",
            "* slicer D0, eight demux flops, div2 and 150 um of wire on ck; slicer D1, two flops, 100 um on ckb",
            "cckd ckd 0 72f",
            "cckdb ckdb 0 41f",
        ]) + "\n"

    def dac_code(self):
        """Code whose threshold lies nearest the average photocurrent, by binary search.

        Each step is a DC operating point of the front end with the average
        photocurrent; the slicer input is zero at the eye's middle.
        """
        def output(code):
            table = self.folder / f"dac_{code}.txt"
            body = self.head(f"DAC code {code}")
            body += self.frontend(f"ipd vdd pdn dc {AVERAGE}\n")
            body += self.codes(0, 16, code, [TRIM_MID, TRIM_MID]) + self.frontend_block()
            body += self.control("op", ["v(sp)", "v(sn)"], table)
            self.run(f"dac_{code}", body)
            values = lanemeas.read_table(table, ["v(sp)", "v(sn)"])
            return float(values["v(sp)"][0] - values["v(sn)"][0])

        low, high = 0, 255
        if output(low) <= 0 or output(high) >= 0:
            raise BenchError("the DAC range does not bracket the average photocurrent")
        while high - low > 1:
            middle = (low + high) // 2
            if output(middle) > 0:
                low = middle
            else:
                high = middle
        return high if abs(output(high)) < abs(output(low)) else low

    def transient(self, name, bits, stop, block, vectors):
        return super().transient(name, bits, stop, block, vectors, AVERAGE, SWING, START)

    def sampling_phase(self, dac):
        """Best sampling instant within the UI, from the front end's eye over a short pattern."""
        bits = stimulus.prbs7(40)
        stop = START + len(bits) * UI
        block = self.codes(0, 16, dac, [TRIM_MID, TRIM_MID]) + self.frontend_block()
        waves = self.transient("eye_scan", bits, stop, block, ["v(sp)", "v(sn)"])
        t = waves["time"]
        vdiff = waves["v(sp)"] - waves["v(sn)"]
        best = None
        for phase in np.arange(0.0, UI, UI / 50):
            times = START + (np.arange(6, len(bits) - 3) * UI) + phase
            eye = lanemeas.eye_height(times, t, vdiff, bits)
            if best is None or eye > best[1]:
                best = (phase, eye)
        return best

    def clock_edge(self, code):
        """Rising crossing of the data clock at vdd/2, modulo one period."""
        stop = 6e-9
        block = self.codes(code, (code + 16) % 64, 0, [TRIM_MID, TRIM_MID]) + self.clock_block()
        waves = self.transient(f"clock_{code}", [1, 0] * 4, stop, block, ["v(ckd)"])
        edges = lanemeas.crossings(waves["time"], waves["v(ckd)"], self.vdd / 2, rising=True)
        edges = edges[edges > stop - 2 * PERIOD]
        if len(edges) == 0:
            raise BenchError(f"no data clock edge at code {code}")
        return edges[-1] % PERIOD

    def data_code(self, target):
        """Code whose data clock edges fall on the eye's best instant, D0 on the rising edge.

        The first guess assumes ideal 15.6 ps steps from code 0; each further run
        corrects by the measured error, at most CODE_SEARCH_RUNS runs.
        """
        code = 0
        for _ in range(CODE_SEARCH_RUNS):
            step = int(round(phase_error(target, self.clock_edge(code)) / PI_STEP))
            if step == 0:
                break
            code = (code + step) % 64
        return code


def phase_error(target, edge):
    """target - edge, folded into one UI around zero, because D0 and D1 share the search."""
    return (target - edge + UI / 2) % UI - UI / 2


VECTORS = [f"v(rx{bit})" for bit in range(8)] + ["v(clk500)", "v(xlane.sp)", "v(xlane.sn)",
                                                  "v(xlane.ckd)", "v(xlane.ckdb)", "i(vdd)"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--standins", default="", help="cells replaced by tests/standins, comma separated")
    parser.add_argument("--edge-equals-data", action="store_true",
                        help="give the edge interpolator the data code and check every E bit equals its D bit")
    args = parser.parse_args()

    lane = Lane(environment(), [name for name in args.standins.split(",") if name])
    trims = [TRIM_MID, TRIM_MID]

    dac = lane.dac_code()
    phase, _ = lane.sampling_phase(dac)
    data_code = lane.data_code(START + phase)
    edge_code = data_code if args.edge_equals_data else (data_code + 16) % 64
    print(f"dac_code = {dac}")
    print(f"pi_data_code = {data_code}")
    print(f"pi_edge_code = {edge_code}")

    # four data bits a clk500 period, one lost to the D1 lag, and two words to spare
    words = (COMPARED + 1) // 4 + 3
    count = int(round((SETTLE + words * 2 * PERIOD) / UI))
    bits = stimulus.prbs7(count)
    stop = START + count * UI
    block = lane.codes(data_code, edge_code, dac, trims) + lane.instance()
    waves = lane.transient("lane", bits, stop, block, VECTORS)
    t = waves["time"]
    level = lane.vdd / 2

    _, words = lanemeas.words_at(t, [waves[f"v(rx{bit})"] for bit in range(8)], waves["v(clk500)"],
                                 level, START + SETTLE)
    received = lanemeas.data_bits(words)
    if len(received) < COMPARED:
        raise BenchError(f"only {len(received)} bits after settling")
    _, errors = lanemeas.align(received, bits)

    ckd = waves["v(xlane.ckd)"]
    instants = np.concatenate([lanemeas.crossings(t, ckd, level, rising=True),
                               lanemeas.crossings(t, ckd, level, rising=False)])
    instants = instants[(instants > START + SETTLE) & (instants < stop - 2 * UI)]
    residual = np.mean([phase_error(START + phase, instant) for instant in instants])
    vdiff = waves["v(xlane.sp)"] - waves["v(xlane.sn)"]
    eye = lanemeas.eye_height(instants, t, vdiff, bits)
    energy = lanemeas.energy_pj_per_bit(t, -waves["i(vdd)"], lane.vdd, START + SETTLE, stop, BIT_RATE)

    print(f"phase_error_ps = {residual * 1e12:.1f}")
    print(f"errors = {errors}")
    print(f"bits = {len(received)}")
    print(f"eye_mv = {eye * 1e3:.2f}")
    print(f"energy_pj_per_bit = {energy:.3f}")
    if args.edge_equals_data:
        mismatches = sum(int(d != e) for d, e in zip(received, lanemeas.edge_bits(words)))
        print(f"edge_mismatches = {mismatches}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, lanemeas.MeasurementError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
