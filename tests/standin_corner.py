"""A typical-corner signoff environment whose cells are the behavioural stand-ins."""

import os
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]
STANDINS = ["tia", "pa_stage", "pa_dac", "bias", "slicer", "pi", "c2c", "clkbuf", "demux_r", "demux_f", "div2", "decap"]


def environment(tmp_path):
    """SIGNOFF_* variables for a tt run folder under tmp_path, as a command bench would see them."""
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    header = tmp_path / "header.spice"
    header.write_text("\n".join([
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerDIO.lib dio_tt",
        ".temp 27",
        ".param vdd=1.2",
    ]) + "\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "tests" / "standins" / f"{name}.spice").read_text() for name in STANDINS))
    folder = tmp_path / "run"
    folder.mkdir()
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
            "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "tt"}
