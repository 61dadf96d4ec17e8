#!/usr/bin/env python3
"""Lane runs at other step caps against a reference run of the same corner."""

import argparse
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from quelor import lanemeas  # noqa: E402
from quelor.lanemeas import MeasurementError  # noqa: E402

UI = 500e-12
# the lane bench's settled window, START + SETTLE to 2 UI before the end
START = 10e-9
FIGURES = ["errors", "bits", "eye_mv", "cpu_s_per_bit", "cpu_s"]
# data clock at both data slicers (ckd rising for D0, falling for D1), and their decisions
CLOCK = ["v(xlane.ckd)"]
DECISIONS = ["v(xlane.qd0)", "v(xlane.qd1)"]


class Rate:
    """UI, the data slicers' clocks and their decisions at one bit rate."""

    def __init__(self, ui, clocks, decisions, clock_title):
        self.ui = ui
        self.clocks = clocks
        self.decisions = decisions
        self.clock_title = clock_title


RATES = {
    "2": Rate(UI, CLOCK, DECISIONS, "ckd"),
    # D0 to D3 sample on the rising edges of ckd, ckq, ckdb and ckqb
    "3.2": Rate(312.5e-12, [f"v(xlane.{clock})" for clock in ("ckd", "ckq", "ckdb", "ckqb")],
                [f"v(xlane.qd{slicer})" for slicer in range(4)], "clocks"),
}


def run_folder(out):
    """The lane's own folder: out itself, or the one inside a signoff --out folder."""
    if (pathlib.Path(out) / "lane.txt").is_file():
        return pathlib.Path(out)
    found = sorted(pathlib.Path(out).glob("spec/lane/*/lane.txt"))
    if len(found) != 1:
        raise MeasurementError(f"{out}: {len(found)} lane waves, not one")
    return found[0].parent


def figures(folder):
    """The bench's figures, the transient's step cap, the corner's vdd and the number of time points."""
    text = (folder / "command.log").read_text(errors="replace")
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if not found:
            raise MeasurementError(f"{folder}: no {name} in command.log")
        try:
            values[name] = float(found[-1])
        except ValueError as error:
            raise MeasurementError(f"{folder}: {name} = {found[-1]}") from error
    tran = re.search(r"^tran (\S+)", (folder / "lane.sp").read_text(), re.M)
    vdd = re.search(r"^\.param vdd=(\S+)", (folder / "header.spice").read_text(), re.M)
    if not tran or not vdd:
        raise MeasurementError(f"{folder}: no tran line in lane.sp or no vdd in header.spice")
    values["cap_ps"] = float(tran.group(1)) * 1e12
    values["vdd"] = float(vdd.group(1))
    return values


def instants(folder, vdd, rate=RATES["2"]):
    """Rising and falling crossings at vdd/2 of each saved clock and decision, inside the settled window."""
    vectors = rate.clocks + rate.decisions
    waves = lanemeas.read_table(folder / "lane.txt", ["time"] + vectors)
    t = waves["time"]
    stop = t[-1] - 2 * rate.ui
    found = {}
    for vector in vectors:
        for rising in (True, False):
            times = lanemeas.crossings(t, waves[vector], vdd / 2, rising=rising)
            found[vector, rising] = times[(times > START) & (times < stop)]
    return found, len(t)


def differences(reference, run, ui=UI):
    """Run minus reference for each reference crossing matched to its nearest run crossing, and the unmatched.

    A match farther than a quarter UI, two reference crossings on one run crossing, and a run
    crossing that nothing matched all count as unmatched.
    """
    reference, run = np.asarray(reference), np.asarray(run)
    if len(reference) == 0 or len(run) == 0:
        return np.array([]), len(reference) + len(run)
    index = np.searchsorted(run, reference)
    before = np.clip(index - 1, 0, len(run) - 1)
    after = np.clip(index, 0, len(run) - 1)
    nearer = np.where(np.abs(run[before] - reference) <= np.abs(run[after] - reference), before, after)
    delta = run[nearer] - reference
    close = np.abs(delta) < ui / 4
    kept = close & (np.bincount(nearer[close], minlength=len(run))[nearer] == 1)
    unmatched = (len(reference) - np.count_nonzero(kept)) + (len(run) - np.count_nonzero(kept))
    return delta[kept], int(unmatched)


def largest(delta):
    """The entry of largest magnitude, keeping its sign."""
    return float(delta[np.argmax(np.abs(delta))]) if len(delta) else float("nan")


def shifts(reference, run, vectors, ui=UI):
    """Largest and mean shift of the vectors' crossings, s, and the crossings left unmatched."""
    deltas, unmatched = [], 0
    for vector in vectors:
        for rising in (True, False):
            delta, missing = differences(reference[vector, rising], run[vector, rising], ui)
            deltas.append(delta)
            unmatched += missing
    delta = np.concatenate(deltas)
    if len(delta) == 0:
        raise MeasurementError(f"no crossing of {', '.join(vectors)} matched")
    return largest(delta), float(np.mean(delta)), unmatched


def compare(reference_out, run_out, rate="2"):
    """Figures of one run and its instants' shifts from the reference run, at a rate of RATES."""
    rate = RATES[rate]
    base_folder, folder = run_folder(reference_out), run_folder(run_out)
    base, values = figures(base_folder), figures(folder)
    if base["vdd"] != values["vdd"]:
        raise MeasurementError(f"{run_out} ran at {values['vdd']} V, the reference at {base['vdd']} V")
    base_instants, _ = instants(base_folder, base["vdd"], rate)
    run_instants, values["points"] = instants(folder, values["vdd"], rate)
    values["eye_change_pct"] = 100 * (values["eye_mv"] - base["eye_mv"]) / base["eye_mv"]
    for name, vectors in (("clock", rate.clocks), ("decision", rate.decisions)):
        shift, mean, unmatched = shifts(base_instants, run_instants, vectors, rate.ui)
        values[f"{name}_ps"] = shift * 1e12
        values[f"{name}_mean_ps"] = mean * 1e12
        values[f"{name}_unmatched"] = unmatched
    values["largest_ps"] = max((values["clock_ps"], values["decision_ps"]), key=abs)
    return values


COLUMNS = [("cap_ps", "cap (ps)", "{:.0f}"), ("errors", "errors", "{:.0f}"), ("bits", "bits", "{:.0f}"),
           ("eye_mv", "eye_mv", "{:.2f}"), ("eye_change_pct", "eye change (%)", "{:+.2f}"),
           ("clock_ps", "{clock} largest (ps)", "{:+.2f}"), ("clock_mean_ps", "{clock} mean (ps)", "{:+.2f}"),
           ("decision_ps", "qd largest (ps)", "{:+.2f}"), ("decision_mean_ps", "qd mean (ps)", "{:+.2f}"),
           ("clock_unmatched", "{clock} unmatched", "{:d}"), ("decision_unmatched", "qd unmatched", "{:d}"),
           ("points", "points", "{:d}"), ("cpu_s_per_bit", "CPU s a bit", "{:.3f}"), ("cpu_s", "CPU s", "{:.0f}")]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", help="signoff --out folder of the reference run")
    parser.add_argument("runs", nargs="+", help="signoff --out folders of the same corner to compare")
    parser.add_argument("--rate", default="2", choices=list(RATES), help="the lane's bit rate in Gb/s")
    args = parser.parse_args()

    titles = [title.format(clock=RATES[args.rate].clock_title) for _, title, _ in COLUMNS]
    print("| run | " + " | ".join(titles) + " |")
    print("|---" * (len(COLUMNS) + 1) + "|")
    for out in [args.reference] + args.runs:
        values = compare(args.reference, out, args.rate)
        print(f"| {out} | " + " | ".join(form.format(values[key]) for key, _, form in COLUMNS) + " |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, OSError) as error:
        print(f"stepcompare: {error}", file=sys.stderr)
        sys.exit(1)
