# Quelor

Quelor is the receive slice of a short-wave fibre LAN receiver in IHP SG13G2 1.2 V CMOS. It takes
the photodiode current of a 2 Gb/s NRZ signal and delivers rx_bits, eight bits at 500 MHz, on a
recovered clock. A phantom-zero shunt-feedback TIA with a matched replica drives a three-stage
postamplifier with an offset DAC. Four half-rate StrongARM slicers sample its output on clocks from
two phase interpolators, and 1:2 demuxes with a divide-by-two hand the bits to the logic. The
SystemVerilog logic deserialises them to 16-bit words at 125 MHz, calibrates the postamplifier DAC
and the data-slicer trims on live data, recovers the clock with a bang-bang CDR on the interpolator
codes and checks PRBS7. A C++ model around the Verilated logic trains the lane on parameters from
block runs at each corner (the committed sets in `model/params/` and `model/params32/`), and the
transistor lane runs on the codes that the logic found there.
A quarter-rate variant at 3.2 Gb/s is built from the same cells, with eight slicers and four
interpolators, and every bench takes the rate as a parameter (see "The 3.2 Gb/s variant" below).

```
 PRBS7 -> laser edges -> fibre (Gaussian, -2 dB at 1 GHz) -> photodiode 0.5 pF on pdbias -> bond 1 nH -> pad 150 fF + ESD
   -> tia (main + quarter-scale replica + 10 MHz low-pass) -> postamp (3 x pa_stage + pa_dac) -> sp/sn
 bench I/Q 1 GHz -> pi (data, code c)      -> c2c -> clkbuf -> ck  : D0 slicer   ckb : D1 slicer
                 -> pi (edge, code c + 16) -> c2c -> clkbuf -> ck  : E0 slicer   ckb : E1 slicer
 slicers -> demux_r (D0, E0) / demux_f (D1, E1), output register on ck loaded by div2 -> rx_bits[7:0], clk500
 50 uA reference -> bias -> every block
 board -> bond wires -> vdda/vssa (bias, postamp; RC filter -> tia), vddc/vssc (clock path, slicers, demuxes)
```

The lane runs from two supplies with pads of their own, an analog one and a clock one, through bond
wires and damped decaps. The TIA and its replica sit behind an RC filter, and the replica's
low-pass capacitor is split between the TIA's supply and ground so that its reference follows a
supply ripple as the TIA's output does (`doc/supply.md`).

## Results

The figures below come from one run of `.ci/run` in a clean clone of commit 097c21c with an empty
HOME, which signs off both configurations at once, at the four corners of the specification (tt
1.2 V 27 C, ss 1.14 V 85 C, ss_cold 1.14 V -40 C, ff 1.26 V -40 C). Every lane deck and block run
has the two supply domains, the package and the on-chip supply network (`doc/supply.md`), and the
demuxes and div2 run on our own flop (`doc/demux.md`). Every row of `signoff/quelor.toml` passed
in that run, but its planted supply fault was not caught, because the faulted lane then found no
operating point at ff (`doc/notes/lane-op-own-flops.md`, fixed in the next commit). The TIA and its replica are simulated from their extracted layout (capacitance only)
and every other block from its schematic with estimated wire loads. Model figures come from the
model on parameters from those block runs. The lane's bit counts are what one noiseless
transistor run compares, so they prove no low error rate, and the model's BER is an estimate under
the noise and jitter that `doc/datasheet.md` states.

| row | limit | tt | ss | ss_cold | ff | from |
|---|---|---|---|---|---|---|
| PRBS7 errors on transistors (bits) | 0 | 0 | 0 | 0 | 0 | extracted TIA |
| bits compared after settling | at least 254 | 262 | 262 | 262 | 262 | extracted TIA |
| PRBS7 errors with 20 mVpp of ripple on both board supplies (bits) | 0 at ss | | 0 | | | extracted TIA |
| bits compared with board ripple | at least 254 at ss | | 262 | | | extracted TIA |
| ripple frequency, the front end's most sensitive (MHz) | | | 354.8 | | | extracted TIA |
| inner eye with board ripple (mV) | | | 139.9 | | | extracted TIA |
| lane energy, both supplies, clock buffers included (pJ/bit) | at most 24 at tt | 10.89 | 9.40 | 8.93 | 12.54 | extracted TIA |
| on-chip ripple of vdda, quiet board (mVpp) | | 1.05 | 0.80 | 0.82 | 1.39 | extracted TIA |
| on-chip ripple of vddc, quiet board (mVpp) | 10 (budget) | 6.51 | 4.67 | 4.86 | 6.85 | extracted TIA |
| on-chip ripple of vdda and vddc with board ripple (mVpp) | | | 16.4, 36.9 | | | extracted TIA |
| data clock jitter, quiet board (ps pp) | | 2.06 | 2.56 | 3.70 | 1.71 | extracted TIA |
| data clock jitter with board ripple (ps pp) | | | 35.6 | | | extracted TIA |
| supply rejection, worst of both board supplies, 1 MHz to 1 GHz (uA/mV) | at most 0.2 | 0.060 | 0.115 | 0.065 | 0.049 | extracted TIA |
| frequency of that worst (MHz, from vdda) | | 398 | 363 | 417 | 380 | extracted TIA |
| supply rejection from vddc, at 1 GHz (uA/mV) | | 0.024 | 0.032 | 0.026 | 0.020 | extracted TIA |
| peak on-chip impedance of vdda (Ohm at MHz) | | 2.95 at 331 | 3.07 at 363 | 3.05 at 363 | 2.81 at 316 | extracted TIA |
| peak on-chip impedance of vddc (Ohm at MHz) | | 4.26 at 479 | 4.43 at 501 | 4.39 at 479 | 4.09 at 457 | extracted TIA |
| drop across the TIA's supply filter (mV, CI run of 36d5685) | at most 40 at ss_cold (budget) | 32.4 | 31.1 | 28.7 | 33.5 | extracted TIA |
| photodiode bias at 10 uA (V, CI run of 36d5685) | | 0.68 | 0.60 | 0.54 | 0.75 | extracted TIA |
| inner eye at the slicer input, lane (mV) |  | 193.9 | 192.7 | 307.0 | 192.3 | extracted TIA |
| inner eye at the slicer input, model with the codes held (mV) |  | 199.9 | 205.3 | 306.5 | 198.3 | model |
| eye agreement, model against lane (%) | at most 20 | 3.13 | 6.52 | 0.15 | 3.12 | model and extracted TIA |
| model's predicted margin at the handed codes (mV) |  | 99.9 | 102.2 | 152.7 | 98.6 | model |
| lane's data clock against the model's instant, mean and largest (ps) |  | -0.6, 2.4 | 0.2, 2.1 | -1.1, 2.7 | -0.9, 3.1 | extracted TIA |
| replayed data bits compared | at least 200 (project row) | 264 | 264 | 264 | 264 | extracted TIA and logic |
| replayed data errors, edge errors | 0 (project rows) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | extracted TIA and logic |
| codes from the logic: DAC, data interpolator, trims D0 and D1 |  | 62, 10, 33, 33 | 62, 2, 37, 37 | 69, 63, 38, 36 | 62, 14, 32, 32 | model |
| transimpedance (dBOhm) | at least 56 | 58.93 | 59.72 | 59.71 | 58.08 | extracted TIA |
| bandwidth (GHz) | at least 1.2 | 1.73 | 1.41 | 1.64 | 2.08 | extracted TIA |
| peaking (dB) | at most 1 | 0.00 | 0.00 | 0.00 | 0.53 | extracted TIA |
| input noise to 2 GHz (uA rms) | at most 0.7 | 0.541 | 0.633 | 0.478 | 0.466 | extracted TIA |
| input noise to 3.2 GHz, four slicer loads (uA rms) | (the variant's row is below) | 1.102 | 1.449 | 1.017 | 0.853 | extracted TIA |
| residual offset after trim, worst of 8 samples (mV at the TIA output) | at most 0.8 | 0.175 | 0.147 | 0.194 | 0.301 | extracted TIA |
| interpolator INL (deg) | at most 20 | 1.79 | 3.19 | 3.12 | 4.23 | schematic |
| interpolator reversals | 0 | 0 | 0 | 0 | 0 | schematic |
| smallest, largest interpolator step (ps) | 9 to 25 (project rows) | 14.68, 16.64 | 13.19, 17.61 | 14.04, 17.79 | 13.32, 19.11 | schematic |
| demux output register setup margin (ps) | at least 0 (project row) | 656 | 512 | 525 | 757 | schematic |
| DAC threshold at codes 0 and 255 (mV at the TIA output) | -15 and 80 (project rows) | -18.9, 94.5 | -19.0, 99.8 | -19.6, 88.3 | -18.3, 88.9 | extracted TIA |
| smallest DAC step (mV at the TIA output) | at least 0.37 (project row) | 0.418 | 0.395 | 0.395 | 0.395 | extracted TIA |
| model's DAC table at codes 0 and 255 (mV) | -15 and 80 (project rows) | -17.8, 95.3 | -17.9, 100.4 | -18.5, 89.1 | -17.1, 89.9 | extracted TIA |
| slicer trim step (mV a code) | 0.4 to 1.2 (project row) | 0.921 | 0.813 | 0.679 | 1.041 | extracted TIA |
| slicer trim at codes 0 and 63 (mV) | -20 and 20 (project rows) | -28.0, 30.0 | -26.0, 25.2 | -21.6, 21.2 | -30.0, 35.6 | extracted TIA |
| slicer decision for 5 mV (ps) | at most 350 at ss, 400 elsewhere (project rows) | 226 | 331 | 383 | 161 | extracted TIA |
| slicer kickback (mV) | at most 7.5 (project row) | 3.21 | 2.33 | 2.55 | 4.38 | extracted TIA |
| model errors in 10^6 bits, 12 uApp, 0.3 UIpp at 2 MHz, 100 ppm | 0 | 0 | 0 | 0 | 0 | model |
| model BER estimate at 16 uApp (stretch) | at most 1e-12 | 2.3e-33 | 9.3e-24 | 4.6e-42 | 2.4e-47 | model |
| lock from reset, calibration included (us, stretch) | at most 20 | 14.51 | 15.89 | 15.20 | 15.28 | model |

The logic's rows hold at one corner each, in the same run.

| row | limit | figure | from |
|---|---|---|---|
| logic bench, failed checks | 0 | 0 of 34 | logic on the model |
| logic bench, time-out cases that raised the flag | at least 1 | 8 | logic on the model |
| reset test, unknown output bits after reset | 0 | 0 | RTL in Icarus |
| flow, worst setup slack at slow and fast (ns) | at least 0 | +0.56 | routed logic, OpenRCX |
| flow, worst hold slack at slow and fast (ns) | at least 0 | +0.07 | routed logic, OpenRCX |
| flow, violations after detailed routing | 0 | 0 | routed logic |
| flow, timing derate applied early and late (%) | at least 5 | 5 | the flow's final SDC |
| flow, cells without fill, area, utilisation (project figures) | | 6908, 103606 um2, 49 % | routed logic |

CPU seconds in that run, as each bench printed them, per corner: lane 1090 to 1150 (1943 at ss,
with the ripple lane beside the quiet one), lane transient 3.08 to 3.33 a bit, model bench 138 to
197, pi 126 to 135, postamp 91 to 95, slicer 47 to 67, supply 71 to 98, timing 85 to 102, noise 8
to 41 and tia 4 to 5. The flow took 1949 and the logic bench 23. The offset bench takes 92 to 217
a sample.

`signoff/pending` lists what is not met: the lane's simulation cost (about 3 CPU seconds a bit
against 2), the offset bench's (35 to 67 a sample at 2 Gb/s and 105 to 177 at 3.2 Gb/s, against 60)
and CI's wall time, each with its attempts in `doc/notes/`, the clock path's sensitivity to vddc,
and the variant's rows that are unmet or kept out of CI for their cost. CI prints that list.

## The 3.2 Gb/s variant

The quarter-rate variant carries 3.2 Gb/s NRZ through 150 m of the same fibre (a Gaussian with
0.5 dB of loss at 1 GHz) and is built from the same cells: the drawn TIA, the postamplifier with
its last stage at 1.25 times the drive for eight slicer loads (`doc/postamp.md`), eight slicers,
four 128-code interpolators on one code (`cells/pi32.spice`, `doc/pi32.md`) on four 800 MHz bench
phases 45 degrees apart, and 1:2 demuxes on our own flop to rx_bits[15:0] at 400 MHz with clk400
(`cells/lane32.spice`, `doc/lane32.md`). Every bench takes the rate from the file that its
configuration includes (`benches/rate2g.spice`, `benches/rate3g2.spice`), and
`signoff/quelor32.toml` signs the variant off against `signoff/quelor32.limits.toml`.

The variant's lane takes its codes from the logic on the model at the corner, as the 2 Gb/s lane
does. The model bench's block runs (`benches/model.py --rate 3.2`, committed as
`model/params32/` by `make params32`) measure the front end with the
variant's last stage and eight slicer loads, the slicer's trim step, offset and the kick its
neighbour sees, the data interpolator's decision instants at all 128 codes, the other three
interpolators' skews on lane32's clock section and the clock path's delay per mV of vddc. The
quarter-rate logic (`quelor_logic32`, `doc/logic.md`) then trains on the model at 16 uApp, and the
lane runs on its DAC code, its four trims and the mean interpolator code of the last 256 words.
The lane solves its operating point with the trims at mid-code and steps them to their codes 1 ns
into the run (`doc/notes/lane32-trim-operating-point.md`). Codes from block runs alone remain an
option (`make lane32-blockcodes`). The variant's offset bench on its four data slicers
(`make offset OFFSET_RATE=3.2`) and its routed flow (`make flow32`) run outside CI for their cost,
and their rows stand in `signoff/pending`.

The lane figures below come from the clean-clone CI run of commit 5c67548 (`signoff run
signoff/quelor32.toml`), with the TIA extracted and every other block on its schematic, on the
codes that the quarter-rate logic found on the model with the committed parameter set of each
corner. The lane holds 2805 MOS devices, 478 of them in the extracted TIA. The bit counts are what
one noiseless run compares and prove no low error rate. The model's eye lies above the lane's by
more than the row eye_agreement allows at tt, ss and ss_cold, because the last stage's pole in the
parameter sets is measured on lumped loads (`doc/notes/lane32-eye-agreement.md`), and the row stands
in `signoff/pending`.

| row | limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|
| PRBS7 errors on transistors (bits) | 0 | 0 | 0 | 0 | 0 |
| bits compared after settling | at least 254 | 268 | 268 | 268 | 268 |
| replayed through the quarter-rate deserialiser: errors, edge errors, bits | 0, 0, at least 200 | 0, 0, 272 | 0, 0, 272 | 0, 0, 272 | 0, 0, 272 |
| codes from the logic on the model: DAC, interpolator, trims D0 to D3 | | 62, 13, 34 33 32 34 | 62, 126, 39 39 37 38 | 69, 122, 37 43 36 40 | 62, 118, 30 31 31 31 |
| inner eye at the decision instants, lane and model (mV) | | 203.5, 259.4 | 149.8, 212.2 | 277.1, 382.0 | 251.9, 258.2 |
| eye agreement, model against lane (%) | at most 20 | 27.5 | 41.7 | 37.9 | 2.5 |
| PRBS7 errors with 20 mVpp of ripple on both board supplies (bits) | 0 at ss | | 0 (268 bits, 316.2 MHz) | | |
| eye under that ripple, lane and model (mV) | | | 98.0, 153.8 | | |
| lane energy, both supplies (pJ/bit) | at most 12 at tt | 9.17 | 7.86 | 7.55 | 10.64 |
| on-chip ripple of vdda, vddc, quiet board (mVpp) | | 0.78, 4.55 | 0.52, 3.92 | 0.59, 4.03 | 1.16, 5.76 |
| data clock jitter, quiet board (ps pp) | | 3.60 | 4.29 | 3.91 | 1.79 |
| data clock jitter and vddc ripple with board ripple (ps pp, mVpp) | | | 47.0, 41.5 | | |
| spacing of the eight decision instants in the lane (ps) | | 3.95 | 5.50 | 1.72 | 2.31 |
| lane transient (CPU s a bit) | at most 2 (project) | 6.26 | 6.03 | 6.09 | 6.60 |

The model rows of the variant from the same run (model bench, block runs at the corner, 10^6 bits
at 20 uApp with 0.3 UIpp at 3.2 MHz and 100 ppm; the BER estimate at 16 uApp holds only under the
noise and jitter that `doc/model.md` states):

| row | limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|
| errors in 10^6 bits | 0 | 0 | 0 | 0 | 0 |
| lock time (us) | at most 20 | 12.29 | 12.24 | 11.85 | 12.29 |
| BER estimate at 16 uApp | | 1.7e-30 | 1.1e-20 | 2.6e-30 | 7.2e-29 |

That run ended SIGNOFF FAIL for the variant on one item outside `signoff/pending`: the supply bench
at ss did not finish in its 30 minutes (`doc/ci_budget.md`). The block rows of the variant
(`doc/pi32.md`, `doc/postamp.md`, `doc/lane32.md`) come from the CI run of 097c21c, except the
interpolator's, which come from the run of 5c67548:

| row | limit | tt | ss | ss_cold | ff | from |
|---|---|---|---|---|---|---|
| interpolator INL (deg) | at most 10 | 2.46 | 2.58 | 3.19 | 5.20 | schematic |
| interpolator reversals | 0 | 0 | 0 | 0 | 0 | schematic |
| spacing of the eight decision instants, pi bench on lane32's clock section (ps) | at most 16 | 5.97 | 6.06 | 5.50 | 6.68 | schematic |
| input noise to 3.2 GHz, eight slicer loads (uA rms) | at most 1.6 | 1.110 | 1.458 | 1.024 | 0.858 | extracted TIA |
| whole-band slicer noise referred by the front end's gain (uA rms) | | 0.436 | 0.426 | 0.382 | 0.434 | extracted TIA |
| front end, photocurrent to slicer input (GHz) | 1.2 at ss (budget) | 1.546 | 1.327 | 1.585 | 1.785 | extracted TIA |
| supply rejection, worst of both board supplies (uA/mV) | at most 0.2 | 0.060 | 0.115 | 0.065 | 0.049 | extracted TIA |

## Using it

The machine needs the IHP SG13G2 PDK under `PDK_ROOT`, ngspice, Verilator, Icarus Verilog, Yosys
(with read_slang), g++, OpenROAD with OpenROAD-flow-scripts and its ihp-sg13g2 platform under
`FLOW_HOME`, a Python with KLayout's module (`PYTHON_EXE`) and signoff. `.ci/run` installs the missing compilers and simulators from
Debian's packages.

| command | what it does |
|---|---|
| `make test` | installs the Python packages, builds the model around the Verilated logic, draws the TIA, runs the model's C++ tests and the pytest tests (measurements, block runs on stand-ins, the lane bench on stand-ins, the space beside wide metal in the drawn TIA) |
| `make lint` | Verilator -Wall on both builds of the logic and of the deserialiser, and Yosys to a latch-free netlist of both builds |
| `make model` | builds `build/model/quelor_model` and `build/model/logic_bench` |
| `make logic-bench`, `make logic-bench32` | the logic's self-checking bench around the model with every corner's parameter set of its rate, then the Icarus reset test of its build |
| `make lane` | the whole transistor lane at tt, on the codes the logic found on the model with the committed tt parameter set (about 20 CPU minutes) |
| `make lane32` | the 3.2 Gb/s variant's transistor lane at tt, on the codes the quarter-rate logic found on the model with the committed tt set (about 30 CPU minutes) |
| `make pi32` | the variant's interpolator bench at the four corners, INL, steps and the spacing of the eight decision instants on lane32's clock section (about 11 CPU minutes a corner) |
| `make layout` | draws the TIA and its replica with `layout/tia.py` into `build/gds/tia.gds`, which signoff extracts |
| `make flow` | the logic through the stock OpenROAD flow into `build/flow`, and its slacks, routing violations, derate, cells and area (about 13 minutes on four threads, `doc/flow.md`) |
| `make signoff` | the whole sign-off of the lane, as CI runs it |

Other targets: `make params` and `make params32` (the model's parameter sets in `model/params/` and
`model/params32/` from block runs at the four corners, about 6 and 18 minutes on eight cores, to be
run again whenever a cell or a block-run script changes, which `tests/test_provenance.py` checks by
a hash of the netlists, the scripts and the layout script),
`make logic-reset`, `make logic-reset32`, `make flow32`, `make spacing32` (the eight slicers' skews
on lane32's clock section), `make lane32-blockcodes`, `make model-test`, `make lane-edge` (the lane with the edge code equal to the
data code, where every E bit must equal its D bit), `make timing`, `make tia`, `make pi`,
`make slicer`, `make supply` (each at the four corners), `make supply-plot` (the lane at ss and
`doc/supply_ss.png`), `make offset` (eight mismatch samples at one corner),
`make crossed` (the block benches at the crossed corners of `doc/crossed_corners.md`),
`make tia-compare` (the TIA's table of schematic against extracted figures in `doc/tia.md`),
`make layout-plot`, `make flow-plot`, `make training-plot` and `make plots`. The datasheet's curves
come from `make sensitivity`, `make jtol`, `make bathtub` and `make eye-ss` (`doc/curves.md`).

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. CI runs
`signoff run` on every configuration in `signoff/`, and only a run whose last line reads
SIGNOFF PASS is signed off. `signoff/quelor.limits.toml` is the locked copy of the specification's
corners and rows. `signoff/quelor.toml` adds the cells, benches and project rows,
`signoff/quelor32.toml` and `signoff/quelor32.limits.toml` do the same for the 3.2 Gb/s variant,
`signoff/tia.toml` signs the drawn TIA off as a block of its own, and `signoff/pending` lists every
row and part that is not met or not built yet, each with its reason. CI starts the sign-off of every
configuration at once and waits for all of them.

The kit's KLayout deck, which signoff runs on the drawn TIA, reports no pair of shapes closer than
the rules for the space beside wide metal (M1.e, M1.f, Mn.e and Mn.f) when both facing shapes are
wider than the rule's width. `make test` measures those rules on `build/gds/tia.gds` with
`python/quelor/widespace.py`, which finds no miss in the present layout.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a leaf block, plus `postamp.spice`, `lane.spice` and `lane32.spice`, the levels above |
| layout/ | one KLayout script a drawn block, run with the Python that has the klayout module (`PYTHON_EXE`) |
| benches/ | ngspice decks of the block benches, the rate files, and the scripts of the model, lane, pi, supply, slicer, offset and flow benches |
| rtl/ | the SystemVerilog logic (`doc/logic.md`) |
| flow/ | the design folder of the logic for the stock OpenROAD flow, and the script that runs it (`doc/flow.md`) |
| model/ | the C++ model around the Verilated logic, its tests, the logic bench and the parameter sets of the four corners (`doc/model.md`) |
| python/quelor/ | stimulus, deck writing, block runs and the measurements |
| tests/ | pytest tests, the Icarus reset test, behavioural stand-ins of every cell, planted faults |
| doc/ | datasheet, design notes of each block, the design review, failure notes and plots |
| tools/ | plot and curve generators, and the crossed-corner configuration writer |
