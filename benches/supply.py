#!/usr/bin/env python3
"""Supply bench: board supply ripple at the slicer input, referred to the photocurrent, at one corner."""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from quelor import modelrun, spicerun, stimulus, supplyruns  # noqa: E402
from quelor.lanemeas import MeasurementError  # noqa: E402
from quelor.spicerun import BenchError, environment  # noqa: E402


class QuarterRunner(supplyruns.LaneRunner):
    """The held-clock quarter-rate lane, started from a short run that brings its clocks up.

    On the clock section with gate dummies the held-clock lane at ff failed every stepping method
    and sat in ngspice's transient operating point for over half an hour, while the lane bench,
    whose clock inputs start balanced at half the supply, converges. So one short transient starts
    there, ramps the bench phases to their held levels in 100 ps and runs 2 ns, and its last node
    voltages are the held-clock deck's starting guesses. It steps at most 10 ps, because at 1 ps
    the run at ss took longer than the bench's 30 minutes on a loaded machine, and its levels are
    only guesses.
    """

    started = None

    def static_lane(self, *args, **kwargs):
        body = super().static_lane(*args, **kwargs)
        if self.started is None:
            self.started = self.clock_start(body)
        return body + self.started

    def clock_start(self, body):
        held = self.static_clocks()
        ramped = held
        for name in spicerun.PHASES_32:
            ramped = ramped.replace(f"vc{name}p c{name}ps 0 {self.vdd:.4f}\n",
                                    f"vc{name}p c{name}ps 0 pwl(0 {self.vdd / 2:.4f} 100p {self.vdd:.4f})\n")
            ramped = ramped.replace(f"vc{name}n c{name}ns 0 0\n", f"vc{name}n c{name}ns 0 pwl(0 {self.vdd / 2:.4f} 100p 0)\n")
        if ramped == held or held not in body:
            raise BenchError("the held clocks of the supply deck were not found")
        deck = body.replace(held, ramped)
        deck = "".join(line for line in deck.splitlines(keepends=True) if not line.startswith("xesd"))
        path = self.folder / "clock_start.ic"
        self.run("clock_start", deck + self.control(f"tran 10p 2n\nwrnodev {path}", [], None))
        try:
            voltages = [line for line in path.read_text().splitlines() if line.startswith(".ic ")]
        except OSError as error:
            raise MeasurementError(f"no voltages after the clock start: {error}") from error
        if not voltages:
            raise MeasurementError(f"{path.name} holds no node voltage")
        return "".join(".nodeset" + line[3:] + "\n" for line in voltages)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rate", default="2", choices=list(stimulus.RATES), help="bit rate in Gb/s")
    args = parser.parse_args()

    rate = stimulus.rate(args.rate)
    runner = (supplyruns.LaneRunner if rate.name == "2" else QuarterRunner)(environment(), rate=rate)
    current, transfers = supplyruns.ac_runs(runner)
    frequency, sensitivity = supplyruns.sensitivities(transfers)

    peaks = {name: supplyruns.peak(frequency, values) for name, values in sensitivity.items()}
    _, value, hertz = supplyruns.worst(peaks)
    print(f"balance_ua = {current * 1e6:.3f}")
    print(f"psr_ua_per_mv = {value:.4f}")
    print(f"psr_freq_mhz = {hertz / 1e6:.2f}")
    for name, (value, hertz) in peaks.items():
        print(f"psr_{name}_ua_per_mv = {value:.4f}")
        print(f"psr_{name}_freq_mhz = {hertz / 1e6:.2f}")
    for name, at in (("low", supplyruns.BAND[0]), ("high", supplyruns.BAND[1])):
        index = abs(frequency - at).argmin()
        for supply, values in sensitivity.items():
            print(f"psr_{supply}_{name}_ua_per_mv = {values[index]:.4f}")

    for name in supplyruns.SUPPLIES:
        hertz, impedance = transfers["z" + name]
        ohm, hertz = supplyruns.peak(hertz, abs(impedance))
        print(f"zpeak_{name}_ohm = {ohm:.3f}")
        print(f"zpeak_{name}_mhz = {hertz / 1e6:.2f}")

    # vddc's gain from its own board supply, and from both with the same ripple
    frequency, gains = supplyruns.vddc_gains(transfers)
    for name in ("vddc", "both"):
        gain, hertz = supplyruns.peak(frequency, abs(gains[name]))
        label = "" if name == "vddc" else "_both"
        print(f"vddc_gain{label} = {gain:.3f}")
        print(f"vddc_gain{label}_mhz = {hertz / 1e6:.2f}")
    print(f"cpu_s = {modelrun.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, OSError) as error:
        print(f"supply bench failed: {error}", file=sys.stderr)
        sys.exit(1)
