#!/usr/bin/env python3
"""Writes reference/ and run/, the 3.2 Gb/s known-answer case of tests/test_stepcompare.py."""

import pathlib

HERE = pathlib.Path(__file__).resolve().parent
HIGH = 1.2
END = 14e-9
VECTORS = ["ckd", "ckq", "ckdb", "ckqb", "qd0", "qd1", "qd2", "qd3"]

# Each vector starts at its level and toggles at the reference instants (ns); the run moves each
# toggle by its shift (ps). The ckd pair before 10 ns and the +100 ps fall of qd3 must be left out.
START_HIGH = {"ckdb", "ckqb"}
TOGGLES = {
    "ckd": [(9.5, 20), (9.8, 20), (10.1, 1.0), (10.7, 1.5), (13.25, 1.0)],
    "ckq": [(10.2, 0.5), (10.8, 2.0)],
    "ckdb": [(10.12, 1.5), (10.72, 1.0)],
    "ckqb": [(10.22, 0.5), (10.82, -3.5)],
    "qd0": [(10.3, 1.0), (11.0, 2.0)],
    "qd1": [(10.4, 2.5), (11.1, -1.0)],
    "qd2": [(10.5, -2.0), (11.2, 1.5)],
    "qd3": [(10.6, 5.0), (11.3, 100)],
}
FIGURES = {
    "reference": {"cap": "5.0e-12", "eye_mv": "120.00", "cpu_s_per_bit": "8.000", "cpu_s": "3200.0"},
    "run": {"cap": "1.0e-11", "eye_mv": "118.20", "cpu_s_per_bit": "4.000", "cpu_s": "1600.0"},
}


def waves(shifted):
    """Rows 1 ps either side of every toggle, so each vector crosses mid-level exactly on it."""
    events = sorted((time * 1e-9 + (shift * 1e-12 if shifted else 0), name)
                    for name, toggles in TOGGLES.items() for time, shift in toggles)
    level = {name: HIGH if name in START_HIGH else 0.0 for name in VECTORS}
    rows = [(0.0, dict(level))]
    for time, name in events:
        rows.append((time - 1e-12, dict(level)))
        level[name] = HIGH - level[name]
        rows.append((time + 1e-12, dict(level)))
    rows.append((END, dict(level)))
    lines = ["time " + " ".join(f"v(xlane.{name})" for name in VECTORS)]
    lines += [f"{time:.12e} " + " ".join(f"{values[name]:.1f}" for name in VECTORS) for time, values in rows]
    return "\n".join(lines) + "\n"


for folder, figures in FIGURES.items():
    path = HERE / folder
    path.mkdir(exist_ok=True)
    (path / "lane.txt").write_text(waves(folder == "run"))
    (path / "lane.sp").write_text(f"Quelor lane, lane, tt\n.control\ntran {figures['cap']} 1.4000e-08\n.endc\n.end\n")
    (path / "header.spice").write_text(".param vdd=1.2\n")
    (path / "command.log").write_text(f"dac_code = 62\nerrors = 0\nbits = 258\neye_mv = {figures['eye_mv']}\n"
                                      f"cpu_s_per_bit = {figures['cpu_s_per_bit']}\ncpu_s = {figures['cpu_s']}\n")
