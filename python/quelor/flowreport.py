"""Figures of the logic's OpenROAD flow, read from the flow's own reports."""

import math
import pathlib
import re

PLATFORM = "ihp-sg13g2"
STAGE = "ihp-sg13g2/quelor/base"
CORNERS = ("slow", "fast")

# clocks of each build, as named in its SDC
CLOCKS = {"2": ("clk500", "clk250", "clk125"), "32": ("clk400", "clk200")}
NICKNAMES = {"2": "quelor", "32": "quelor32"}


class ReportError(Exception):
    pass


def sections(text):
    """Split an OpenROAD metrics report into {title: body} at its '=====' rules."""
    found = {}
    blocks = re.split(r"^=+\s*$", text, flags=re.M)
    for block in blocks[1:]:
        lines = block.strip("\n").split("\n")
        if len(lines) < 2 or not re.fullmatch(r"-+\s*", lines[1]):
            continue
        found[lines[0].strip()] = "\n".join(lines[2:])
    return found


def section(found, suffix):
    matches = [body for title, body in found.items() if title.endswith(suffix)]
    if len(matches) != 1:
        raise ReportError(f"expected one report section ending '{suffix}', found {len(matches)}")
    return matches[0]


def path_slacks(body):
    """(slack, corner) of every path in a report_checks section."""
    paths = []
    corner = None
    for line in body.split("\n"):
        named = re.match(r"\s*Corner:\s*(\S+)", line)
        if named:
            corner = named.group(1)
            continue
        if "slack (" not in line:
            continue
        slack = re.fullmatch(r"\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*", line)
        if not slack:
            raise ReportError(f"unreadable slack line: {line.strip()}")
        if corner is None:
            raise ReportError(f"slack line without a corner: {line.strip()}")
        value = float(slack.group(1))
        if (value < 0) != (slack.group(2) == "VIOLATED") and value != 0:
            raise ReportError(f"slack sign disagrees with its verdict: {line.strip()}")
        paths.append((value, corner))
        corner = None
    return paths


def worst(paths, what):
    if not paths:
        raise ReportError(f"no {what} path in the report")
    unknown = sorted({corner for _, corner in paths if corner not in CORNERS})
    if unknown:
        raise ReportError(f"{what} paths at corners other than slow and fast: {', '.join(unknown)}")
    return min(paths)


def slacks(text):
    """Worst setup and hold slack (ns) with their corners, from the final timing report."""
    found = sections(text)
    setup = worst(path_slacks(section(found, "report_checks -path_delay max")), "setup")
    hold = worst(path_slacks(section(found, "report_checks -path_delay min")), "hold")

    stated = re.search(r"worst slack max\s+(-?\d+(?:\.\d+)?)", section(found, "report_worst_slack"))
    if not stated:
        raise ReportError("report_worst_slack states no 'worst slack max'")
    if not math.isclose(float(stated.group(1)), setup[0], abs_tol=0.011):
        raise ReportError(f"worst slack {stated.group(1)} disagrees with the worst setup path {setup[0]}")
    return setup, hold


def fmax_mhz(text, clocks):
    """{clock: fmax in MHz} from the report_clock_min_period section of the final report."""
    body = section(sections(text), "report_clock_min_period")
    found = {}
    for line in body.split("\n"):
        if not line.strip():
            continue
        row = re.fullmatch(r"\s*(\S+)\s+period_min\s*=\s*(\d+(?:\.\d+)?)\s+fmax\s*=\s*(\d+(?:\.\d+)?)\s*", line)
        if not row:
            raise ReportError(f"unreadable minimum period line: {line.strip()}")
        period, fmax = float(row.group(2)), float(row.group(3))
        if period <= 0 or not math.isclose(fmax * period, 1000.0, rel_tol=0.01):
            raise ReportError(f"period and fmax disagree: {line.strip()}")
        found[row.group(1)] = fmax
    missing = [clock for clock in clocks if clock not in found]
    if missing:
        raise ReportError(f"no minimum period for {', '.join(missing)}")
    return {clock: found[clock] for clock in clocks}


def route_violations(log):
    """Violations left after the last detailed-routing iteration."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log)
    if not counts:
        raise ReportError("the routing log states no number of violations")
    if "[INFO DRT-0198] Complete detail routing" not in log:
        raise ReportError("the routing log does not reach the end of detailed routing")
    return int(counts[-1])


def derate_pct(sdc):
    """The smaller of the early and late derate applied to cells and nets alike (%)."""
    early = late = None
    for line in sdc.split("\n"):
        if not line.strip().startswith("set_timing_derate"):
            continue
        words = line.split()
        if any(word in ("-cell_delay", "-net_delay", "-cell_check", "-data", "-clock") for word in words):
            raise ReportError(f"derate limited to part of the paths: {line.strip()}")
        for flag, value in zip(words, words[1:]):
            if flag == "-early":
                early = float(value)
            elif flag == "-late":
                late = float(value)
    if early is None or late is None:
        return 0.0
    return round(min(1 - early, late - 1) * 100, 3)


def design_area(log):
    """Standard-cell area (um2) and utilisation (%) from report_design_area."""
    found = re.findall(r"Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization", log)
    if not found:
        raise ReportError("no 'Design area' line in the final report log")
    area, utilisation = found[-1]
    return float(area), float(utilisation)


def cell_usage(log):
    """{cell type: count} of the last report_cell_usage table."""
    tables = re.findall(r"^Cell type report:.*\n((?:[ \t]+\S.*\n?)+)", log, flags=re.M)
    if not tables:
        raise ReportError("no cell type report in the final report log")
    usage = {}
    for line in tables[-1].strip("\n").split("\n"):
        row = re.fullmatch(r"\s+(\S.*?)\s+(\d+)\s+\d+(?:\.\d+)?\s*", line)
        if not row:
            raise ReportError(f"unreadable cell type row: {line.strip()}")
        usage[row.group(1)] = int(row.group(2))
    if "Total" not in usage:
        raise ReportError("the cell type report has no total")
    return usage


def cell_count(log):
    """Placed cells of the final design, fill and tap cells left out."""
    usage = cell_usage(log)
    return usage["Total"] - usage.get("Fill cell", 0) - usage.get("Tap cell", 0)


def read(work, build="2"):
    """Every figure of a finished flow of BUILD ("2" or "32") in WORK."""
    if build not in CLOCKS:
        raise ReportError(f"no build {build!r}")
    work = pathlib.Path(work)
    stage = f"{PLATFORM}/{NICKNAMES[build]}/base"
    reports = work / "reports" / stage
    logs = work / "logs" / stage
    results = work / "results" / stage

    def text(path):
        if not path.is_file():
            raise ReportError(f"missing flow output {path}")
        return path.read_text(errors="replace")

    final_report = text(reports / "6_finish.rpt")
    setup, hold = slacks(final_report)
    final_log = text(logs / "6_report.log")
    area, utilisation = design_area(final_log)
    fmax = {f"fmax_{clock}_mhz": value for clock, value in fmax_mhz(final_report, CLOCKS[build]).items()}
    return {
        "setup_slack_ns": setup[0],
        "setup_corner": setup[1],
        "hold_slack_ns": hold[0],
        "hold_corner": hold[1],
        "route_violations": route_violations(text(logs / "5_2_route.log")),
        "derate_pct": derate_pct(text(results / "6_final.sdc")),
        "cells": cell_count(final_log),
        "area_um2": area,
        "utilisation_pct": utilisation,
        **fmax,
    }
