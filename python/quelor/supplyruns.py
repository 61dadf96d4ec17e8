"""Supply runs of the whole lane: board supply to the slicer input, referred to the photocurrent."""

import re

import numpy as np

from quelor import clockruns, coderuns, frontend, lanemeas, picode, spicerun
from quelor.lanemeas import MeasurementError

BAND = (1e6, 1e9)
PER_DECADE = 50
MIN_PER_DECADE = 20
AVERAGE = 10e-6
# the lane's nominal codes; the photocurrent is then moved to the one that balances the slicer input
NOMINAL = {"dac": 66, "pi": 10, "trim0": 32, "trim1": 32}
NOMINAL_32 = {"dac": 66, "pi": 20, "trim0": 32, "trim1": 32, "trim2": 32, "trim3": 32}
BALANCE_SWEEP = (0.0, 30e-6, 0.5e-6)
SUPPLIES = {"vdda": "vboarda", "vddc": "vboardc"}
GROUNDS = {"vdda": "vssa", "vddc": "vssc"}


# measurements

def check_band(frequency, band=BAND, per_decade=MIN_PER_DECADE):
    """The frequencies must rise, reach both ends of the band and step at most 1/per_decade decade."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2 or not np.all(np.isfinite(frequency)):
        raise MeasurementError("a frequency sweep needs two or more finite points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the frequencies must be positive and rise")
    low, high = band
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise MeasurementError(f"the sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz misses "
                               f"{low:.4g} to {high:.4g} Hz")
    # rounding of the printed frequencies is allowed for
    steps = np.diff(np.log10(frequency))
    if steps.max() > (1 + 1e-3) / per_decade:
        raise MeasurementError(f"the sweep has {1 / steps.max():.1f} points a decade, fewer than {per_decade}")


def referred(supply_gain, photo_gain):
    """Input-referred supply sensitivity in uA/mV.

    supply_gain is the slicer input in V per V on the board supply, photo_gain
    the same node in V per A of photocurrent, both magnitudes at one frequency.
    """
    supply_gain = np.asarray(supply_gain, dtype=float)
    photo_gain = np.asarray(photo_gain, dtype=float)
    if supply_gain.shape != photo_gain.shape or supply_gain.size == 0:
        raise MeasurementError("supply and photocurrent transfers differ in length")
    if not (np.all(np.isfinite(supply_gain)) and np.all(np.isfinite(photo_gain))):
        raise MeasurementError("a transfer holds values that are not numbers")
    if np.any(photo_gain <= 0) or np.any(supply_gain < 0):
        raise MeasurementError("transfer magnitudes must be positive")
    # A/V to uA/mV
    return supply_gain / photo_gain * 1e3


def peak(frequency, values, band=BAND):
    """Largest value inside the band and its frequency."""
    check_band(frequency, band)
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != frequency.shape or not np.all(np.isfinite(values)):
        raise MeasurementError("values and frequencies differ in length, or hold non-numbers")
    inside = (frequency >= band[0] * (1 - 1e-6)) & (frequency <= band[1] * (1 + 1e-6))
    index = np.nonzero(inside)[0][np.argmax(values[inside])]
    return float(values[index]), float(frequency[index])


def worst(peaks):
    """Name, value and frequency of the largest of several (value, frequency) peaks."""
    if not peaks:
        raise MeasurementError("no supply to compare")
    name = max(peaks, key=lambda key: peaks[key][0])
    return name, peaks[name][0], peaks[name][1]


def read_transfer(path, prefix=""):
    """Frequencies and complex values of one AC table (columns hertz, PREFIXreal and PREFIXimag)."""
    table = lanemeas.read_table(path, ["hertz", f"{prefix}real", f"{prefix}imag"])
    return table["hertz"], table[f"{prefix}real"] + 1j * table[f"{prefix}imag"]


def phase_deg(value):
    return float(np.degrees(np.angle(value)))


# decks

class LaneRunner(spicerun.Runner):
    """Decks of the whole lane, which holds its own on-chip supply network."""

    onchip = False

    def instance(self, dac_pins=None):
        if self.rate.name != "2":
            return self.instance_32(dac_pins)
        pins = ["pad", "ip", "in", "qp", "qn", "iref"]
        pins += [f"pd{pin}" for pin in picode.PIN_ORDER]
        pins += [f"pe{pin}" for pin in picode.PIN_ORDER]
        pins += dac_pins or [f"dac{bit}" for bit in range(8)]
        pins += [f"td{slicer}_{bit}" for slicer in range(2) for bit in range(6)]
        pins += [f"rx{bit}" for bit in range(8)] + ["clk500", "vdda", "vssa", "vddc", "vssc", "pdbias"]
        return "xlane " + " ".join(pins) + " lane\n"

    def instance_32(self, dac_pins=None):
        pins = ["pad"] + [f"c{degrees}{side}" for degrees in spicerun.PHASES_32 for side in "pn"] + ["iref"]
        pins += [f"p{pin}" for pin in picode.pin_order(spicerun.UNITS_32)]
        pins += dac_pins or [f"dac{bit}" for bit in range(8)]
        pins += [f"td{slicer}_{bit}" for slicer in range(4) for bit in range(6)]
        pins += [f"rx{bit}" for bit in range(16)] + ["clk400", "vdda", "vssa", "vddc", "vssc", "pdbias"]
        return "xlane " + " ".join(pins) + " lane32\n"

    def nominal(self):
        return NOMINAL if self.rate.name == "2" else NOMINAL_32

    def lane_codes(self, codes):
        """Static code pins from codes given as dac, pi and trim0, trim1, ... (the edge code is pi + 16 at 2 Gb/s)."""
        trims = [codes[f"trim{slicer}"] for slicer in range(2 if self.rate.name == "2" else 4)]
        if self.rate.name == "2":
            return self.codes(codes["pi"], (codes["pi"] + 16) % picode.CODES, codes["dac"], trims)
        return self.codes_32(codes["pi"], codes["dac"], trims)

    def static_clocks(self):
        """I and Q (every bench phase at 3.2 Gb/s) held at their positive level through 50 Ohm a side."""
        if self.rate.name != "2":
            names = [f"c{degrees}" for degrees in spicerun.PHASES_32]
            return "".join(f"v{name}p {name}ps 0 {self.vdd:.4f}\nv{name}n {name}ns 0 0\n"
                           f"r{name}p {name}ps {name}p 50\nr{name}n {name}ns {name}n 50\n" for name in names)
        lines = []
        for name in ("i", "q"):
            lines += [f"v{name}p {name}ps 0 {self.vdd:.4f}", f"v{name}n {name}ns 0 0",
                      f"r{name}p {name}ps {name}p 50", f"r{name}n {name}ns {name}n 50"]
        return "\n".join(lines) + "\n"

    def static_lane(self, current_source, board=None, codes=None):
        """The lane with held clocks, on codes given as dac, pi and trims (default the rate's nominal codes)."""
        codes = codes or self.nominal()
        body = self.head("supply", board)
        body += self.frontend(current_source)
        body += self.static_clocks()
        body += self.lane_codes(codes)
        return body + self.instance()


def lane_guesses(runner, body):
    """The front end's starting guesses on the lane's own nodes, unless the deck has them already.

    With the lane's own flops the held-clock 2 Gb/s lane at ss failed in every stepping method
    without them and converged by gmin stepping with them, while the lane with its TIA ahead of
    the supply filter failed with them at ff. So they serve as a second try.
    """
    if "xlane " not in body or "v(xlane.ib_tia)" in body:
        return ""
    if runner.standin_cells & {"tia", "bias", "pa_stage", "pa_dac"}:
        return ""
    return re.sub(r"v\((?!iref\)|pad\))", "v(xlane.", frontend.GUESSES)


def operating_point(runner, name, body):
    """An .include of .nodeset lines from the operating point of body, a deck without its control.

    The whole lane's operating point needs about a minute of gmin and source stepping, and ngspice
    solves it again for every analysis. Started from these voltages it converges at once. The pad's
    ESD diodes are left out of this one solution, because at ss_cold every stepping method fails
    on them, while they carry only leakage at the operating point.
    """
    lines = body.splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith("xesd")]
    if len(lines) - len(kept) != 2:
        raise MeasurementError(f"{name}: expected the two ESD diodes of the pad in the deck")
    path = runner.folder / f"{name}.ic"
    control = runner.control(f"op\nwrnodev {path}", [], None)
    guesses = lane_guesses(runner, body)
    try:
        runner.run(name, "".join(kept) + control)
    except spicerun.BenchError:
        if not guesses:
            raise
        runner.run(name, "".join(kept) + guesses + control)
    try:
        voltages = [line for line in path.read_text().splitlines() if line.startswith(".ic ")]
    except OSError as error:
        raise MeasurementError(f"no operating point: {error}") from error
    if not voltages:
        raise MeasurementError(f"{path.name} holds no node voltage")
    nodeset = runner.folder / f"{name}.nodeset"
    nodeset.write_text("".join(".nodeset" + line[3:] + "\n" for line in voltages))
    return f".include {nodeset}\n"


def balance_current(runner, nodeset, codes=None):
    """Photocurrent at which the slicer input sits at zero."""
    table = runner.folder / "supply_balance.txt"
    body = runner.static_lane(f"ipd pdbias pdn dc {AVERAGE}\n", codes=codes) + nodeset
    low, high, step = BALANCE_SWEEP
    analysis = "\n".join([f"dc ipd {low:.4e} {high:.4e} {step:.4e}",
                          "let vout = v(xlane.sp) - v(xlane.sn)"])
    body += runner.control(analysis, ["vout"], table)
    runner.run("supply_balance", body)
    sweep = lanemeas.read_table(table, ["i-sweep", "vout"])
    return zero_crossing(sweep["i-sweep"], sweep["vout"])


def zero_crossing(x, y):
    """The one x at which y changes sign, by linear interpolation."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    signs = np.sign(y)
    changes = np.nonzero(signs[1:] != signs[:-1])[0]
    if len(x) != len(y) or len(changes) != 1:
        raise MeasurementError(f"the slicer input changes sign {len(changes)} times over the sweep, not once")
    index = changes[0]
    return float(x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index]))


def ac_runs(runner, per_decade=PER_DECADE, impedance=True, codes=None):
    """Complex transfers over BAND: each board supply and the photocurrent to the slicer input, each
    board supply to the on-chip vddc, and, with impedance, each domain's on-chip impedance.

    Each AC run in the one deck drives one source and holds the others at ac 0. The board runs
    come back as vdda and vddc (slicer input) and gain_vdda and gain_vddc (vddc against vssc).
    """
    nodeset = operating_point(runner, "supply_op", runner.static_lane(f"ipd pdbias pdn dc {AVERAGE}\n", codes=codes))
    current = balance_current(runner, nodeset, codes)
    board = {"a": "dc {vdd} ac 0", "c": "dc {vdd} ac 0"}
    body = runner.static_lane(f"ipd pdbias pdn dc {current:.6e} ac 0\n", board, codes) + nodeset
    slicer = "v(xlane.sp) - v(xlane.sn)"
    onchip = "v(vddc) - v(vssc)"
    runs = [("vdda", "vboarda", {"": slicer, "gain_": onchip}),
            ("vddc", "vboardc", {"": slicer, "gain_": onchip}),
            ("photo", "ipd", {"": slicer})]
    if impedance:
        # test currents into each on-chip supply from its own ground
        body += "izvdda vssa vdda dc 0 ac 0\nizvddc vssc vddc dc 0 ac 0\n"
        runs += [("zvdda", "izvdda", {"": "v(vdda) - v(vssa)"}), ("zvddc", "izvddc", {"": onchip})]
    low, high = BAND
    lines = []
    for index, (name, source, nodes) in enumerate(runs):
        if index:
            lines.append(f"alter {runs[index - 1][1]} acmag = 0")
        lines += [f"alter {source} acmag = 1",
                  f"ac dec {per_decade} {low:.4e} {high:.4e}",
                  "let hertz = real(frequency)"]
        columns = ["hertz"]
        for prefix, node in nodes.items():
            lines += [f"let {prefix}real = real({node})", f"let {prefix}imag = imag({node})"]
            columns += [f"{prefix}real", f"{prefix}imag"]
        lines.append(f"wrdata {runner.folder / f'supply_{name}.txt'} " + " ".join(columns))
    body += runner.control("\n".join(lines), [], None)
    runner.run("supply_ac", body)
    transfers = {}
    for name, _, nodes in runs:
        for prefix in nodes:
            transfers[prefix + name] = read_transfer(runner.folder / f"supply_{name}.txt", prefix)
    return current, transfers


def sensitivities(transfers, complex_values=False):
    """Each supply's input-referred sensitivity over frequency, uA/mV (magnitudes unless complex_values)."""
    frequency, photo = transfers["photo"]
    result = {}
    for name in SUPPLIES:
        hertz, gain = transfers[name]
        if len(hertz) != len(frequency) or not np.allclose(hertz, frequency, rtol=1e-6):
            raise MeasurementError(f"{name} and the photocurrent were swept over different frequencies")
        magnitude = referred(np.abs(gain), np.abs(photo))
        result[name] = magnitude * np.exp(1j * np.angle(np.asarray(gain) / photo)) if complex_values else magnitude
    return frequency, result


def vddc_gains(transfers):
    """vddc against vssc per volt on each board supply, and on both at once, complex over frequency."""
    frequency, _ = transfers["gain_vddc"]
    gains = {}
    for name in SUPPLIES:
        hertz, gain = transfers["gain_" + name]
        if len(hertz) != len(frequency) or not np.allclose(hertz, frequency, rtol=1e-6):
            raise MeasurementError("vddc's gains from the board were swept over different frequencies")
        gains[name] = np.asarray(gain)
    gains["both"] = gains["vdda"] + gains["vddc"]
    return frequency, gains


# clock path's delay per mV of vddc

CLOCK_STEP = 10e-3
CLOCK_RAMP = 1e-9
CLOCK_TIME_STEP = 10e-12
# The clock path starts settled within 3 ns and the package rings for about 2 ns after each ramp.
# What is left drifts by 0.02 ps a nanosecond, the cml2cmos input coupling relaxing over 13 ns.
CLOCK_START = 3.5e-9
CLOCK_SETTLE = 3e-9
CLOCK_WINDOW = 5e-9
MIN_CROSSINGS = 3
# data clock and its complement, the D0 and D1 sampling edges (D0 and D2 at 3.2 Gb/s)
CLOCK_NETS = ("ckd", "ckdb")


def slicer_loads():
    """D0 and D1 on a held input of 20 mV, and the rest of the lane's data-clock load."""
    return "\n".join([
        "vsp sp 0 {vdd - 0.28}",
        "vsn sn 0 {vdd - 0.30}",
        "xd0 sp sn ckd vssc vssc vssc vssc vssc vddc qd0 qd0b vddc vssc slicer",
        "xd1 sp sn ckdb vssc vssc vssc vssc vssc vddc qd1 qd1b vddc vssc slicer",
        "cqd0 qd0 vssc 10f",
        "cqd1 qd1 vssc 10f",
        f"cckd_rest ckd vssc {clockruns.CKD_REST}",
        f"cckdb_rest ckdb vssc {clockruns.CKDB_REST}",
    ])


def clock_windows(start=CLOCK_START, ramp=CLOCK_RAMP, settle=CLOCK_SETTLE, window=CLOCK_WINDOW):
    """(start, stop) of the quiet, stepped-up and stepped-down windows."""
    quiet = (start, start + window)
    high = (quiet[1] + ramp + settle, quiet[1] + ramp + settle + window)
    low = (high[1] + ramp + settle, high[1] + ramp + settle + window)
    return [quiet, high, low]


def clock_board(vdd, windows, step=CLOCK_STEP, ramp=CLOCK_RAMP):
    """PWL of the clock board supply: vdd, then vdd + step, then vdd - step, each ramp ending a window."""
    quiet, high, _ = windows
    points = [(0.0, vdd), (quiet[1], vdd), (quiet[1] + ramp, vdd + step), (high[1], vdd + step),
              (high[1] + ramp, vdd - step)]
    return "pwl(" + " ".join(f"{time:.4e} {value:.5f}" for time, value in points) + ")"


def window_phases(crossings, period, windows):
    """Mean place of the crossings in each window against those of the first, in seconds.

    Each crossing is folded into half a period either side of the first window's mean, so a
    whole number of periods between windows drops out.
    """
    crossings = np.asarray(crossings, dtype=float)
    if period <= 0 or not np.all(np.isfinite(crossings)):
        raise MeasurementError("crossings must be finite and the period positive")
    inside = [crossings[(crossings >= start) & (crossings < stop)] for start, stop in windows]
    for (start, stop), found in zip(windows, inside):
        if len(found) < MIN_CROSSINGS:
            raise MeasurementError(f"{len(found)} clock crossings between {start * 1e9:.2f} and {stop * 1e9:.2f} ns, "
                                   f"fewer than {MIN_CROSSINGS}")
    reference = inside[0][0]
    folded = [(found - reference + period / 2) % period - period / 2 for found in inside]
    quiet = float(np.mean(folded[0]))
    return [float(np.mean(values)) - quiet for values in folded]


def delay_per_mv(shifts, levels, step=CLOCK_STEP):
    """Slope of the crossing shift (s) against vddc (V) over the windows, in ps per mV.

    The step must reach the chip: the windows' levels must span at least the board's step.
    """
    shifts = np.asarray(shifts, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if shifts.shape != levels.shape or len(shifts) < 2:
        raise MeasurementError("a shift is needed for every window, in two windows or more")
    if not (np.all(np.isfinite(shifts)) and np.all(np.isfinite(levels))):
        raise MeasurementError("shifts and levels must be numbers")
    if np.ptp(levels) < step:
        raise MeasurementError(f"vddc moved {np.ptp(levels) * 1e3:.2f} mV over the windows, less than the "
                               f"{step * 1e3:.0f} mV step")
    slope = np.polyfit(levels, shifts, 1)[0]
    # s/V to ps/mV
    return float(slope * 1e9)


def lane_decaps(rate):
    """The decaps that the rate's lane holds beside its supply network (lane32's extra clock decap)."""
    if rate.name == "2":
        return ""
    text = (spicerun.ROOT / "cells" / "lane32.spice").read_text()
    lines = [line.split("$")[0].rstrip() for line in text.splitlines() if line.startswith("xdec")]
    if not lines:
        raise MeasurementError("lane32.spice holds no decap of its own")
    return "\n".join(lines) + "\n"


def clock_deck(runner, windows):
    """The rate's data-clock path at its nominal code on the stepped clock supply."""
    board = {"c": clock_board(runner.vdd, windows)}
    if runner.rate.name == "2":
        block = clockruns.static_codes(runner, NOMINAL["pi"]) + clockruns.clock_path(slicer_loads())
        clocks = runner.smooth_clocks()
    else:
        block = coderuns.select_sources(runner, [(NOMINAL_32["pi"], 0.0)])
        block += coderuns.clock_path(coderuns.quiet_slicers())
        clocks = runner.phase_clocks()
    return runner.head("clock supply step", board) + lane_decaps(runner.rate) + clocks + block


def clock_ps_per_mv(runner, report=print):
    """The data clock's shift per mV of on-chip vddc, positive when a higher vddc makes it later.

    One run steps the clock board supply by +-CLOCK_STEP under the running clock, and each
    sampling edge's shift against the quiet window is fitted against vddc's mean in each
    window. The answer is the mean of both edges. report gets each edge's figure and the CPU
    seconds as `name = number` lines, the answer being the caller's to print; None leaves them out.
    """
    windows = clock_windows()
    vectors = [f"v({net})" for net in CLOCK_NETS] + ["v(vddc)", "v(vssc)"]
    table = runner.folder / "clock_supply.txt"
    body = clock_deck(runner, windows)
    body += runner.control(f"tran {CLOCK_TIME_STEP:.1e} {windows[-1][1] + 0.1e-9:.4e}", vectors, table)
    runner.run("clock_supply", body)
    waves = lanemeas.read_table(table, ["time"] + vectors)
    t = waves["time"]
    vddc = waves["v(vddc)"] - waves["v(vssc)"]
    levels = [lanemeas.mean_over(t, vddc, start, stop) for start, stop in windows]
    figures = {}
    for net in CLOCK_NETS:
        edges = lanemeas.crossings(t, waves[f"v({net})"], runner.vdd / 2, rising=True)
        figures[net] = delay_per_mv(window_phases(edges, runner.rate.clock_period, windows), levels)
    value = float(np.mean(list(figures.values())))
    if report:
        for net, figure in figures.items():
            report(f"clock_ps_per_mv_{net} = {figure:.3f}")
        report(f"clock_supply_cpu_s = {runner.cpu_seconds['clock_supply']:.1f}")
    return value


# ripple frequency of the ss lane

# candidates beyond the named frequencies, as a factor below the lowest and above the highest
CANDIDATE_SPREAD = 1.25


def nearest_index(frequency, hertz):
    frequency = np.asarray(frequency, dtype=float)
    return int(np.argmin(np.abs(np.log(frequency / hertz))))


def ripple_candidates(frequency, named, spread=CANDIDATE_SPREAD):
    """Frequencies to try: the named ones, their geometric mean, and one a factor of spread below
    the lowest and above the highest, each moved to the sweep's nearest point, without repeats."""
    if not named or any(not np.isfinite(hertz) or hertz <= 0 for hertz in named):
        raise MeasurementError("the ripple candidates need one or more positive frequencies")
    low, high = min(named), max(named)
    wanted = list(named) + [float(np.sqrt(low * high)), low / spread, high * spread]
    frequency = np.asarray(frequency, dtype=float)
    inside = [hertz for hertz in wanted if frequency[0] <= hertz <= frequency[-1]]
    return sorted({float(frequency[nearest_index(frequency, hertz)]) for hertz in inside})


def ripple_transfer(frequency, gains, sensitivity, hertz):
    """vddc's gain and the input-referred current in uA per mV of ripple on both boards at once,
    each with its phase against the board's ripple, at the sweep point nearest hertz."""
    index = nearest_index(frequency, hertz)
    gain = gains["both"][index]
    current = sum(values[index] for values in sensitivity.values())
    return {"vddc_gain": float(abs(gain)), "vddc_phase_deg": phase_deg(gain),
            "input_ua_per_mv": float(abs(current)), "input_phase_deg": phase_deg(current)}


def ripple_options(mvpp, hertz, transfer):
    """The model's ripple options for mvpp on both board supplies at hertz."""
    return ["--ripple-mvpp", f"{mvpp:g}", "--ripple-mhz", f"{hertz / 1e6:.6g}",
            "--vddc-gain", f"{transfer['vddc_gain']:.5g}", "--vddc-phase-deg", f"{transfer['vddc_phase_deg']:.2f}",
            "--input-ua-per-mv", f"{transfer['input_ua_per_mv']:.5g}",
            "--input-phase-deg", f"{transfer['input_phase_deg']:.2f}"]


def worst_ripple(eyes):
    """The frequency whose eye is smallest, from {hertz: eye}."""
    if not eyes or not all(np.isfinite(eye) for eye in eyes.values()):
        raise MeasurementError("no model eye, or one that is not a number, among the ripple candidates")
    return min(eyes, key=lambda hertz: eyes[hertz])


def choose_ripple(frequency, gains, sensitivity, candidates, eye):
    """The candidate with the smallest eye(hertz, transfer), and that eye."""
    eyes = {hertz: eye(hertz, ripple_transfer(frequency, gains, sensitivity, hertz)) for hertz in candidates}
    chosen = worst_ripple(eyes)
    return chosen, eyes[chosen]
