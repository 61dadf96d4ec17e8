"""Supply runs of the whole lane: board supply to the slicer input, referred to the photocurrent."""

import re

import numpy as np

from quelor import frontend, lanemeas, picode, spicerun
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


def read_transfer(path):
    """Frequencies and magnitudes of one AC table (columns hertz and magnitude)."""
    table = lanemeas.read_table(path, ["hertz", "magnitude"])
    return table["hertz"], table["magnitude"]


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
    """Transfer magnitudes over BAND: each board supply and the photocurrent to the slicer input,
    and, with impedance, each domain's on-chip impedance.

    Each AC run in the one deck drives one source and holds the others at ac 0.
    """
    nodeset = operating_point(runner, "supply_op", runner.static_lane(f"ipd pdbias pdn dc {AVERAGE}\n", codes=codes))
    current = balance_current(runner, nodeset, codes)
    board = {"a": "dc {vdd} ac 0", "c": "dc {vdd} ac 0"}
    body = runner.static_lane(f"ipd pdbias pdn dc {current:.6e} ac 0\n", board, codes) + nodeset
    runs = [("vdda", "vboarda", "v(xlane.sp) - v(xlane.sn)"),
            ("vddc", "vboardc", "v(xlane.sp) - v(xlane.sn)"),
            ("photo", "ipd", "v(xlane.sp) - v(xlane.sn)")]
    if impedance:
        # test currents into each on-chip supply from its own ground
        body += "izvdda vssa vdda dc 0 ac 0\nizvddc vssc vddc dc 0 ac 0\n"
        runs += [("zvdda", "izvdda", "v(vdda) - v(vssa)"), ("zvddc", "izvddc", "v(vddc) - v(vssc)")]
    low, high = BAND
    lines = []
    for index, (name, source, node) in enumerate(runs):
        if index:
            lines.append(f"alter {runs[index - 1][1]} acmag = 0")
        lines += [f"alter {source} acmag = 1",
                  f"ac dec {per_decade} {low:.4e} {high:.4e}",
                  "let hertz = real(frequency)",
                  f"let magnitude = mag({node})",
                  f"wrdata {runner.folder / f'supply_{name}.txt'} hertz magnitude"]
    body += runner.control("\n".join(lines), [], None)
    runner.run("supply_ac", body)
    transfers = {name: read_transfer(runner.folder / f"supply_{name}.txt") for name, _, _ in runs}
    return current, transfers


def sensitivities(transfers):
    """Each supply's input-referred sensitivity over frequency, uA/mV."""
    frequency, photo = transfers["photo"]
    result = {}
    for name in SUPPLIES:
        hertz, gain = transfers[name]
        if len(hertz) != len(frequency) or not np.allclose(hertz, frequency, rtol=1e-6):
            raise MeasurementError(f"{name} and the photocurrent were swept over different frequencies")
        result[name] = referred(gain, photo)
    return frequency, result
