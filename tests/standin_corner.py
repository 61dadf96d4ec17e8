"""A typical-corner signoff environment whose cells are the behavioural stand-ins."""

import os
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]
STANDINS = ["tia", "pa_stage", "pa_dac", "bias", "slicer", "pi", "c2c", "clkbuf", "demux_r", "demux_f", "div2", "dff",
            "decap"]
# the quarter-rate lane's cells, with its demux and div2 levels standing in whole
STANDINS_32 = ["tia", "pa_stage", "pa_dac", "bias", "slicer", "pi32", "c2c", "clkbuf", "demux_r", "demux_f", "div2",
               "dff", "decap"]
RATE_FILES = {"2": "rate2g.spice", "3.2": "rate3g2.spice"}


def environment(tmp_path, rate="2"):
    """SIGNOFF_* variables for a tt run folder under tmp_path, as a command bench would see them.

    At 3.2 Gb/s the header also holds the rate's bench parameters, as the variant's configuration
    includes them.
    """
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    header = tmp_path / "header.spice"
    header.write_text("\n".join([
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerDIO.lib dio_tt",
        ".temp 27",
        ".param vdd=1.2",
        *([f".include {ROOT / 'benches' / RATE_FILES[rate]}"] if rate != "2" else []),
    ]) + "\n")
    names = STANDINS if rate == "2" else STANDINS_32
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "tests" / "standins" / f"{name}.spice").read_text() for name in names))
    folder = tmp_path / "run"
    folder.mkdir()
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
            "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "tt"}
