"""ngspice decks of the lane's blocks at one signoff corner."""

import os
import pathlib
import re
import subprocess

from quelor import lanemeas, picode, stimulus

ROOT = pathlib.Path(__file__).resolve().parents[2]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# levels above the leaf cells, and the bench's package
LEVELS = ["postamp.spice", "supply.spice", "lane.spice"]
# The quarter-rate lane's leaf flop is dff, so the demuxes and div2 are levels there. A level
# whose subcircuit the netlist already holds (a listed cell or a stand-in) is left out.
LEVELS_32 = ["postamp.spice", "supply.spice", "demux_r.spice", "demux_f.spice", "div2.spice", "lane32.spice"]
PACKAGE = ROOT / "benches" / "package.spice"
TIME_STEP = 10e-12
END_MARGIN = 2.5e-12
# Every PWL point is a breakpoint, so the photocurrent is computed on a 5 ps grid and
# thinned to the points that keep it within 20 nA (0.2 % of a 10 uA swing).
PWL_STEP = 5e-12
PWL_TOLERANCE = 20e-9


class BenchError(Exception):
    pass


# slicer input load a side and the postamplifier, as each rate's lane has them
FRONTEND_LOADS = {"2": ("62f", "postamp"), "3.2": ("124f", "postamp drive={pa_drive}")}


def levels(rate):
    return LEVELS if rate.name == "2" else LEVELS_32


# bench clock phases of the quarter-rate lane, in degrees of its 800 MHz clock
PHASES_32 = (0, 45, 90, 135)
UNITS_32 = 32
CODES_32 = 4 * UNITS_32


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def subcircuits(text):
    """Names and text of each .subckt block."""
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", text, re.S | re.M | re.I):
        blocks[match.group(1).lower()] = match.group(0)
    return blocks


def missing_stdcells(texts, defined):
    """The kit's subcircuits of the standard cells that instances in texts use and defined lacks."""
    used = set()
    for text in texts:
        for line in text.splitlines():
            if line[:1].lower() == "x":
                used.update(name.lower() for name in re.findall(r"\b(sg13g2_\w+)", line.split("$")[0], re.I))
    wanted = sorted(used - set(defined))
    if not wanted:
        return ""
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    library = subcircuits((pdk / STDCELLS).read_text())
    absent = [name for name in wanted if name not in library]
    if absent:
        raise BenchError(f"no standard cell {', '.join(absent)} in the kit")
    return "".join(library[name] for name in wanted)


def extracted_cells(text):
    """Cells of a signoff netlist that came from a layout, by their '* NAME, extracted' title line."""
    return sorted({name.lower() for name in re.findall(r"^\*\s*(\w+), extracted\b", text, re.M)})


def netlist_source(cells):
    """Where a run's blocks come from, in the words of the parameter file's header."""
    if not cells:
        return "schematic"
    return "extracted " + ", ".join(cells) + ", schematic elsewhere"


class Runner:
    """Writes and runs decks in the corner's run folder, with the cells signoff gave."""

    def __init__(self, env, standins=(), rate=stimulus.RATES["2"]):
        self.env = env
        self.rate = rate
        self.folder = pathlib.Path(env["SIGNOFF_DIR"])
        self.vdd = float(env["SIGNOFF_VDD"])
        self.corner = env["SIGNOFF_CORNER"]
        netlist = pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()
        cells = subcircuits(netlist)
        self.source = netlist_source(extracted_cells(netlist))
        for name in standins:
            if name not in cells:
                raise BenchError(f"no cell {name} to stand in for")
            netlist = netlist.replace(cells[name], "")
            netlist += (ROOT / "tests" / "standins" / f"{name}.spice").read_text()
        self.has_stdcells = ".subckt sg13g2_" in netlist.lower()
        defined = subcircuits(netlist)
        self.levels = [name for name in levels(rate) if pathlib.Path(name).stem not in defined]
        # signoff copies only the standard cells of the listed cells, and a level may use others
        if self.has_stdcells:
            netlist += missing_stdcells([(ROOT / "cells" / name).read_text() for name in self.levels], defined)
        (self.folder / "lane_cells.spice").write_text(netlist)
        self.standin_cells = {name.lower() for name in re.findall(r"^\*\s*stand-in (\w+)", netlist, re.M)}
        self.cpu_seconds = {}
        self.time_step = TIME_STEP
        self.write_spiceinit()

    def write_spiceinit(self):
        models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
        lines = [f"osdi '{models}/osdi/{name}.osdi'" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    # block runs carry the on-chip supply network; a whole lane holds its own
    onchip = True

    def head(self, title, board=None):
        """Models, cells, the board's supplies through the package, and the 50 uA reference.

        board maps "a" and "c" to the source text of the analog and clock board supplies
        (default: dc at the corner's vdd).
        """
        pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
        board = dict({"a": "dc {vdd}", "c": "dc {vdd}"}, **(board or {}))
        lines = [f"Quelor lane, {title}, {self.corner}",
                 f".include {self.env['SIGNOFF_HEADER']}",
                 f".include {self.folder / 'lane_cells.spice'}"]
        if not self.has_stdcells:
            lines.append(f".include {pdk / STDCELLS}")
        lines += [f".include {ROOT / 'cells' / name}" for name in self.levels]
        lines += [f".include {PACKAGE}",
                  f"vboarda vdda_board 0 {board['a']}",
                  f"vboardc vddc_board 0 {board['c']}",
                  "xpackage vdda_board vddc_board vdda vssa vddc vssc package"]
        if self.onchip:
            lines.append("xsupply vdda vssa vddc vssc vdda_tia pdbias supply")
        lines += ["* The whole lane's operating point fails to converge at ss_cold without a shunt.",
                  "* 1 TOhm from every node to ground draws at most about a picoampere.",
                  ".options rshunt=1e12",
                  "iref vdda iref 50u"]
        return "\n".join(lines) + "\n"

    def frontend(self, current_source):
        """Photodiode from pdbias to pdn, bond wire, pad and ESD ahead of the pad node.

        current_source is the photocurrent, from pdbias into pdn.
        """
        return current_source + "\n".join([
            "cpd pdbias pdn 0.5p",
            "lbond pdn pad 1n",
            "* the kit's bondpad model is an empty placeholder, so the pad is a plain 150 fF",
            "cpad pad vssa 150f",
            "xesdp vdda pad vssa diodevdd_2kv",
            "xesdn vdda pad vssa diodevss_2kv",
        ]) + "\n"

    def frontend_block(self, dac_pins=None, load="62f", postamp="postamp"):
        """Bias, TIA with replica and postamplifier, loaded as in the lane.

        The slicer inputs are 62 fF a side: the lane's 30 fF of wire and four
        slicer inputs of about 8 fF. postamp is the instance's cell and parameters.
        """
        pins = " ".join(dac_pins or [f"dac{bit}" for bit in range(8)])
        return "\n".join([
            "xbias iref ib_tia ib_pa1 ib_pa2 ib_pa3 ib_dac ib_pid ib_pie ib_ckd ib_cke vdda vssa bias",
            "xtia pad tia_out tia_ref ib_tia vdda_tia vssa tia",
            f"xpa tia_ref tia_out sp sn {pins} ib_pa1 ib_pa2 ib_pa3 ib_dac vdda vssa {postamp}",
            f"csp sp vssa {load}",
            f"csn sn vssa {load}",
        ]) + "\n"

    def clocks(self):
        """Bench I/Q from 0 to vdd with 80 ps edges, through 50 Ohm a side.

        Every wave starts at mid-level, so the operating point has no differential
        clock and cml2cmos's coupling capacitors start at their running average.
        The first half period is cut to 357 ps, which puts the interpolators' input
        filters on their steady swing at once. I rises at 857 ps and then every 1 ns.
        """
        high = f"{self.vdd:.4f}"
        mid = f"{self.vdd / 2:.4f}"
        rise = f"pwl(0 {mid} 40p {high} 317p {high} 397p 0 817p 0 897p {high} 1317p {high} 1397p 0) r=397p"
        fall = f"pwl(0 {mid} 40p 0 317p 0 397p {high} 817p {high} 897p 0 1317p 0 1397p {high}) r=397p"
        lines = []
        for name, delay in (("i", ""), ("q", " td=250p")):
            lines.append(f"v{name}p {name}ps 0 {rise}{delay}")
            lines.append(f"v{name}n {name}ns 0 {fall}{delay}")
            lines.append(f"r{name}p {name}ps {name}p 50")
            lines.append(f"r{name}n {name}ns {name}n 50")
        return "\n".join(lines) + "\n"

    def smooth_clocks(self):
        """The same trapezoids as clocks(), written as functions of time.

        A PWL corner is a breakpoint, and the bench clocks' 1144 corners forced a time point
        each in the lane's transient. These waves set none and cost the lane about a fifth
        fewer points, with its data clock within 0.4 ps of the PWL clocks'.
        """
        lines = []
        for name, delay in (("i", 0.0), ("q", 250e-12)):
            t = f"max(time-{delay:g},0)"
            phase = f"({t}-397e-12-1e-9*floor(({t}-397e-12)/1e-9))"
            level = f"min(1,max(0,min(({phase}-420e-12)/80e-12,(1000e-12-{phase})/80e-12)))"
            start = f"(0.5+0.5*{t}/40e-12)"
            wave = f"({t}<40e-12 ? {start} : {level})"
            lines.append(f"b{name}p {name}ps 0 v={self.vdd:.4f}*{wave}")
            lines.append(f"b{name}n {name}ns 0 v={self.vdd:.4f}*(1-{wave})")
            lines.append(f"r{name}p {name}ps {name}p 50")
            lines.append(f"r{name}n {name}ns {name}n 50")
        return "\n".join(lines) + "\n"

    def phase_clocks(self):
        """The quarter-rate lane's four bench phases, 0 to vdd with 80 ps edges, through 50 Ohm a side.

        Phase 0 rises through mid-level at 0.5 ns and the others follow 45 degrees apart,
        on waves without breakpoints that swing out from mid-level over the first 40 ps.
        """
        period = self.rate.clock_period
        lines = []
        for degrees in PHASES_32:
            wave = stimulus.clock_wave(period, 0.5e-9 + period * degrees / 360)
            lines.append(f"bc{degrees}p c{degrees}ps 0 v={self.vdd:.4f}*{wave}")
            lines.append(f"bc{degrees}n c{degrees}ns 0 v={self.vdd:.4f}*(1-{wave})")
            lines.append(f"rc{degrees}p c{degrees}ps c{degrees}p 50")
            lines.append(f"rc{degrees}n c{degrees}ns c{degrees}n 50")
        return "\n".join(lines) + "\n"

    def codes_32(self, code, dac_code, trims, prefix="p"):
        """Static code pins of the quarter-rate lane: one interpolator code, dac0..7, td0_* to td3_*."""
        lines = [f"v{prefix}{pin} {prefix}{pin} 0 {self.vdd if level else 0}" for pin, level in picode.pins(code, UNITS_32).items()]
        for bit in range(8):
            lines.append(f"vdac{bit} dac{bit} 0 {self.vdd if dac_code >> bit & 1 else 0}")
        for slicer, trim in enumerate(trims):
            for bit in range(6):
                lines.append(f"vtd{slicer}_{bit} td{slicer}_{bit} 0 {self.vdd if trim >> bit & 1 else 0}")
        return "\n".join(lines) + "\n"

    def codes(self, data_code, edge_code, dac_code, trims):
        """Static code pins: pd*/pe* interpolator selects, dac0..7, td0_*/td1_* trims."""
        lines = []
        for prefix, code in (("pd", data_code), ("pe", edge_code)):
            for pin, level in picode.pins(code).items():
                lines.append(f"v{prefix}{pin} {prefix}{pin} 0 {self.vdd if level else 0}")
        for bit in range(8):
            lines.append(f"vdac{bit} dac{bit} 0 {self.vdd if dac_code >> bit & 1 else 0}")
        for slicer, trim in enumerate(trims):
            for bit in range(6):
                lines.append(f"vtd{slicer}_{bit} td{slicer}_{bit} 0 {self.vdd if trim >> bit & 1 else 0}")
        return "\n".join(lines) + "\n"

    def run(self, name, body):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(body)
        env = dict(os.environ, PDK="ihp-sg13g2")
        # the start-up file beside the deck loads the kit's device models
        env.pop("SPICE_USERINIT_DIR", None)
        process = subprocess.Popen(["ngspice", "-b", "-o", str(log), str(deck)], cwd=self.folder, env=env,
                                   stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
        # reaped here for the run's own CPU seconds, which hold when two runs go side by side
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu_seconds[name] = usage.ru_utime + usage.ru_stime
        text = log.read_text(errors="replace") if log.exists() else ""
        failed = [line for line in text.splitlines()
                  if re.search(r"^\s*error|fatal|timestep too small|singular matrix|no such", line, re.I)]
        if process.returncode != 0 or failed:
            raise BenchError(f"ngspice failed on {deck.name} ({process.returncode}): " + "; ".join(failed[:3]))
        return text

    def control(self, analysis, vectors, table):
        return "\n".join([
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "set numdgt=12",
            analysis,
            *([f"wrdata {table} " + " ".join(vectors)] if vectors else []),
            ".endc",
            ".end",
        ]) + "\n"

    def transient(self, name, bits, stop, block, vectors, average=10e-6, swing=10e-6, start=2e-9):
        """Photocurrent of bits through the front end, the bench clocks and block; the waves of vectors."""
        t, current = stimulus.photocurrent(bits, average, swing, start, step=PWL_STEP, ui=self.rate.ui,
                                           loss_db=self.rate.fibre_loss_db)
        t, current = stimulus.simplify(t, current, PWL_TOLERANCE)
        table = self.folder / f"{name}.txt"
        body = self.head(name)
        body += self.frontend(stimulus.pwl_text(t, current, "ipd", "pdbias", "pdn"))
        body += self.clocks() + block
        # The photocurrent's last breakpoint falls on stop, and a run that ends there too can be left
        # a step of 1e-20 s short of it, which ngspice refuses as too small. So it runs on a little.
        body += self.control(f"tran {self.time_step:.1e} {stop + END_MARGIN:.6e}", vectors, table)
        self.run(name, body)
        return lanemeas.read_table(table, ["time"] + vectors)
