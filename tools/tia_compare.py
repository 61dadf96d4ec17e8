#!/usr/bin/env python3
"""Table of the TIA on its schematic against its extracted layout, from two signoff sim folders.

usage: tia_compare.py SIMS [--report build/signoff/tia/report.json]

SIMS holds schematic/ and extracted/, each written by `signoff sim ... tia noise --corner ...`.
"""

import argparse
import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from quelor.offsetmeas import MeasurementError, figures  # noqa: E402

CORNERS = ["tt", "ss", "ss_cold", "ff"]
ROWS = [
    ("tia", "zt_dbohm", "transimpedance (dBOhm)", "{:.2f}"),
    ("tia", "bw_ghz", "bandwidth (GHz)", "{:.2f}"),
    ("tia", "peaking_db", "peaking (dB)", "{:.2f}"),
    ("noise", "input_ua_rms", "input noise to 2 GHz (uA rms)", "{:.3f}"),
    ("tia", "out_v", "out level (V)", "{:.3f}"),
    ("tia", "ref_v", "ref level (V)", "{:.3f}"),
    ("tia", "supply_ma", "supply current (mA)", "{:.2f}"),
]


def bench_figures(folder, bench, corner):
    """Every figure that one bench printed at one corner; a missing log is an error."""
    log = folder / "spec" / bench / corner / "run.log"
    if not log.exists():
        raise MeasurementError(f"no run log {log}")
    names = [name for source, name, _, _ in ROWS if source == bench]
    return figures(log.read_text(errors="replace"), names)


def layout_figures(report):
    """tia.area_um2 and tia.wiring_fF from a signoff report of the TIA's own configuration."""
    data = json.loads(pathlib.Path(report).read_text())
    found = {}

    def walk(node):
        if isinstance(node, dict):
            for key, value in node.items():
                if key in ("tia.area_um2", "tia.wiring_fF") and isinstance(value, (int, float)):
                    found[key] = float(value)
                walk(value)
        elif isinstance(node, list):
            for item in node:
                walk(item)

    walk(data)
    missing = [name for name in ("tia.area_um2", "tia.wiring_fF") if name not in found]
    if missing:
        raise MeasurementError(f"{report} has no " + ", ".join(missing))
    return found


def table(sims, report=None):
    sims = pathlib.Path(sims)
    header = "| figure | " + " | ".join(f"{corner} sch / ext" for corner in CORNERS) + " |"
    lines = [header, "|---" * (len(CORNERS) + 1) + "|"]
    runs = {view: {corner: {} for corner in CORNERS} for view in ("schematic", "extracted")}
    for view in runs:
        for corner in CORNERS:
            for bench in ("tia", "noise"):
                runs[view][corner].update(bench_figures(sims / view, bench, corner))
    for _, name, label, form in ROWS:
        cells = [f"{form.format(runs['schematic'][c][name])} / {form.format(runs['extracted'][c][name])}"
                 for c in CORNERS]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    if report:
        found = layout_figures(report)
        lines.append("")
        lines.append(f"Cell area {found['tia.area_um2']:.0f} um2, wiring capacitance "
                     f"{found['tia.wiring_fF']:.0f} fF (extracted).")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sims")
    parser.add_argument("--report")
    args = parser.parse_args()
    try:
        print(table(args.sims, args.report))
    except (MeasurementError, OSError, ValueError) as error:
        sys.exit(f"tia_compare: {error}")


if __name__ == "__main__":
    main()
