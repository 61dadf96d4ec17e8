# Quelor

Quelor is the receive slice of a short-wave fibre LAN receiver in IHP SG13G2 1.2 V CMOS. It takes
the photodiode current of a 2 Gb/s NRZ signal and delivers rx_bits, eight bits at 500 MHz, on a
recovered clock. A phantom-zero shunt-feedback TIA with a matched replica drives a three-stage
postamplifier with an offset DAC. Four half-rate StrongARM slicers sample its output on clocks from
two phase interpolators, and 1:2 demuxes with a divide-by-two hand the bits to the logic. The
SystemVerilog logic deserialises them to 16-bit words at 125 MHz, calibrates the postamplifier DAC
and the data-slicer trims on live data, recovers the clock with a bang-bang CDR on the interpolator
codes and checks PRBS7. A C++ model around the Verilated logic trains the lane on parameters from
block runs at each corner, and the transistor lane runs on the codes that the logic found there.

```
 PRBS7 -> laser edges -> fibre (Gaussian, -2 dB at 1 GHz) -> photodiode 0.5 pF -> bond 1 nH -> pad 150 fF + ESD
   -> tia (main + quarter-scale replica + 10 MHz low-pass) -> postamp (3 x pa_stage + pa_dac) -> sp/sn
 bench I/Q 1 GHz -> pi (data, code c)      -> c2c -> clkbuf -> ck  : D0 slicer   ckb : D1 slicer
                 -> pi (edge, code c + 16) -> c2c -> clkbuf -> ck  : E0 slicer   ckb : E1 slicer
 slicers -> demux_r (D0, E0) / demux_f (D1, E1), output register on ck loaded by div2 -> rx_bits[7:0], clk500
 50 uA reference -> bias -> every block
```

## Results

Every figure below comes from one run of `signoff run signoff/quelor.toml --release` in a clean
clone of commit 9a17a4c, at the four corners of the specification (tt 1.2 V 27 C, ss 1.14 V 85 C, ss_cold 1.14 V
-40 C, ff 1.26 V -40 C). It ended SIGNOFF PASS, with all 39 rows and the 3 planted faults passed. The TIA and its replica are simulated from their extracted
layout (capacitance only) and every other block from its schematic with estimated wire loads. The
last column says which. Model figures come from the model on parameters from those block runs. The
lane's bit counts are what one noiseless transistor run compares, so they prove no low error rate,
and the model's BER is an estimate under the noise and jitter that `doc/datasheet.md` states.

| row | limit | tt | ss | ss_cold | ff | from |
|---|---|---|---|---|---|---|
| PRBS7 errors on transistors (bits) | 0 | 0 | 0 | 0 | 0 | extracted TIA |
| bits compared after settling | at least 254 | 262 | 262 | 262 | 262 | extracted TIA |
| lane energy, clock buffers included (pJ/bit) | at most 24 at tt | 11.22 | 9.70 | 9.23 | 12.87 | extracted TIA |
| inner eye at the slicer input, lane (mV) |  | 197.8 | 197.8 | 311.0 | 188.6 | extracted TIA |
| inner eye at the slicer input, model with the codes held (mV) |  | 204.2 | 211.7 | 313.0 | 202.0 | model |
| eye agreement, model against lane (%) | at most 20 | 3.25 | 7.04 | 0.62 | 7.10 | model and extracted TIA |
| model's predicted margin at the handed codes (mV) |  | 101.4 | 105.0 | 156.2 | 99.7 | model |
| lane's data clock against the model's instant (ps) |  | 0.3 | -2.3 | 0.5 | 11.3 | extracted TIA |
| replayed data bits compared | at least 200 (project row) | 264 | 264 | 264 | 264 | extracted TIA and logic |
| replayed data errors | 0 (project rows) | 0 | 0 | 0 | 0 | extracted TIA and logic |
| replayed edge errors | 0 (project row) | 0 | 0 | 0 | 0 | extracted TIA and logic |
| codes from the logic: DAC |  | 62 | 62 | 69 | 62 | model |
| codes from the logic: data interpolator |  | 10 | 2 | 63 | 14 | model |
| codes from the logic: trim D0 |  | 31 | 37 | 37 | 29 | model |
| codes from the logic: trim D1 |  | 33 | 37 | 36 | 29 | model |
| transimpedance (dBOhm) | at least 56 | 58.97 | 59.77 | 59.75 | 58.09 | extracted TIA |
| bandwidth (GHz) | at least 1.2 | 1.79 | 1.48 | 1.72 | 2.10 | extracted TIA |
| peaking (dB) | at most 1 | 0.00 | 0.00 | 0.00 | 0.64 | extracted TIA |
| input noise to 2 GHz (uA rms) | at most 0.7 | 0.528 | 0.611 | 0.465 | 0.458 | extracted TIA |
| residual offset after trim, worst of 8 samples (mV at the TIA output) | at most 0.8 | 0.198 | 0.268 | 0.195 | 0.402 | extracted TIA |
| interpolator INL (deg) | at most 20 | 1.83 | 3.30 | 3.22 | 4.21 | schematic |
| interpolator reversals | 0 | 0 | 0 | 0 | 0 | schematic |
| smallest interpolator step (ps) | at least 9 (project row) | 14.63 | 13.19 | 14.22 | 13.36 | schematic |
| largest interpolator step (ps) | at most 25 (project row) | 16.72 | 17.77 | 17.90 | 19.07 | schematic |
| demux output register setup margin (ps) | at least 0 (project row) | 428 | 168 | 176 | 607 | schematic |
| DAC threshold at code 0 (mV at the TIA output) | at most -15 (project row) | -18.8 | -18.9 | -19.5 | -18.2 | extracted TIA |
| DAC threshold at code 255 (mV at the TIA output) | at least 80 (project row) | 94.3 | 99.4 | 88.1 | 88.8 | extracted TIA |
| smallest DAC step (mV at the TIA output) | at least 0.37 (project row) | 0.417 | 0.395 | 0.395 | 0.395 | extracted TIA |
| model's DAC table at code 0 (mV) | at most -15 (project row) | -17.6 | -17.8 | -18.4 | -17.0 | extracted TIA |
| model's DAC table at code 255 (mV) | at least 80 (project row) | 95.2 | 100.1 | 88.9 | 89.8 | extracted TIA |
| slicer trim step (mV a code) | 0.4 to 1.2 (project row) | 0.927 | 0.819 | 0.679 | 1.054 | extracted TIA |
| slicer trim at code 0 (mV) | at most -20 (project row) | -28.0 | -26.0 | -21.6 | -30.0 | extracted TIA |
| slicer trim at code 63 (mV) | at least 20 (project row) | 30.4 | 25.6 | 21.2 | 36.4 | extracted TIA |
| slicer decision for 5 mV (ps) | at most 350 at ss, 400 elsewhere (project rows) | 222 | 324 | 374 | 158 | extracted TIA |
| slicer kickback (mV) | at most 7.5 (project row) | 3.33 | 2.48 | 2.69 | 4.54 | extracted TIA |
| model errors in 10^6 bits, 12 uApp, 0.3 UIpp at 2 MHz, 100 ppm | 0 | 0 | 0 | 0 | 0 | model |
| model bits checked | at least 10^6 | 1000000 | 1000000 | 1000000 | 1000000 | model |
| model BER estimate at 16 uApp (stretch) | at most 1e-12 | 1.1e-35 | 7.0e-25 | 1.4e-45 | 1.6e-51 | model |
| lock from reset, calibration included (us, stretch) | at most 20 | 15.20 | 15.20 | 15.20 | 15.28 | model |

The logic's rows hold at one corner each. The flow times the routed block at the slow and fast
Liberty corners in one run, and the logic bench carries every corner's parameter set.

| row | limit | figure | from |
|---|---|---|---|
| logic bench, failed checks | 0 | 0 of 34 | logic on the model |
| logic bench, time-out cases that raised the flag | at least 1 | 8 | logic on the model |
| reset test, unknown output bits after reset | 0 | 0 | RTL in Icarus |
| flow, worst setup slack at slow and fast (ns) | at least 0 | +0.56 (slow) | routed logic, OpenRCX |
| flow, worst hold slack at slow and fast (ns) | at least 0 | +0.07 (fast) | routed logic, OpenRCX |
| flow, violations after detailed routing | 0 | 0 | routed logic |
| flow, timing derate applied early and late (%) | at least 5 | 5 | the flow's final SDC |
| flow, cells without fill, area, utilisation (project figures) | | 6908, 103606 um2, 48.6 % | routed logic |

The lane bench runs the model bench's block runs, asks the logic on the model for its codes with the
lane's own stimulus, and then runs the whole transistor lane on them (`doc/lane.md`). The residual
offset is the worst of eight mismatch samples at each corner, each trimmed by the logic on the model
and measured on the same transistors (`doc/offset.md`). The slicer bench takes its input common mode
from the front end, so its rows name the extracted TIA too. The TIA on its schematic against its
extracted layout, with the cell's area and wiring, is in `doc/tia.md`, and its layout in
`doc/tia_layout.png`. `signoff/tia.toml` signs the cell off on its own (DRC, LVS and the
transimpedance at the four corners). The logic bench (`make logic-bench`) passed all 34 of its cases
with 8 time-outs flagged and no unknown output bit after reset (`doc/logic.md`). The eye at the
slicer input at tt is in `doc/eye_tt.png` (from the lane run above), the training sequence at tt in
`doc/training_tt.png` (model), and the fibre's loss in `doc/channel_loss.png` (stimulus model). The
crossed corners, run outside CI on the extracted TIA with every row met at all eight, are in
`doc/crossed_corners.md`. The datasheet's curves (sensitivity, jitter tolerance and bathtub from
the model, and the lane's eye at ss) are in `doc/curves.md`, and the logic's flow in `doc/flow.md`
with the routed block in `doc/flow_routed.png`.

CPU seconds in that run, as each bench printed them, per corner: lane 1420 to 1751, model bench
150 to 409, pi 153 to 186, postamp 79 to 91, slicer 64 to 75, timing 45 to 63, noise 7 to 24 and
tia 4 to 6. The offset bench took 109 to 385 a mismatch sample (5720 for all 32), the flow 2092 on
four threads and the logic bench 37. The run took 56 minutes of wall time.

Nothing is pending. `signoff/pending` would list every row or part not met or not built, with its
reason, and CI prints that list.

## Using it

The machine needs the IHP SG13G2 PDK under `PDK_ROOT`, ngspice, Verilator, Icarus Verilog, Yosys
(with read_slang), g++, OpenROAD with OpenROAD-flow-scripts and its ihp-sg13g2 platform under
`FLOW_HOME`, a Python with KLayout's module (`PYTHON_EXE`) and signoff. `.ci/run` installs the missing compilers and simulators from
Debian's packages.

| command | what it does |
|---|---|
| `make test` | installs the Python packages, builds the model around the Verilated logic, runs its C++ tests and the pytest tests (measurements, block runs on stand-ins, the lane bench on stand-ins) |
| `make lint` | Verilator -Wall on the logic and on the deserialiser alone, and Yosys to a latch-free netlist |
| `make model` | builds `build/model/quelor_model` and `build/model/logic_bench` |
| `make logic-bench` | the logic's self-checking bench around the model with every corner's parameter set, then the Icarus reset test |
| `make lane` | the whole transistor lane at tt, with its block runs and the codes the logic found on the model (about 25 CPU minutes) |
| `make layout` | draws the TIA and its replica with `layout/tia.py` into `build/gds/tia.gds`, which signoff extracts |
| `make flow` | the logic through the stock OpenROAD flow into `build/flow`, and its slacks, routing violations, derate, cells and area (about 13 minutes on four threads, `doc/flow.md`) |
| `make signoff` | the whole sign-off of the lane, as CI runs it |

Other targets: `make params` (the model's parameter sets in `model/params/` from block runs at the
four corners, about six minutes on two cores, to be run again whenever a cell changes),
`make logic-reset`, `make model-test`, `make lane-edge` (the lane with the edge code equal to the
data code, where every E bit must equal its D bit), `make timing`, `make tia`, `make pi`,
`make slicer` (each at the four corners), `make offset` (eight mismatch samples at one corner),
`make crossed` (the block benches at the crossed corners of `doc/crossed_corners.md`),
`make tia-compare` (the TIA's table of schematic against extracted figures in `doc/tia.md`),
`make layout-plot`, `make flow-plot`, `make training-plot` and `make plots`. The datasheet's curves
come from `make sensitivity`, `make jtol`, `make bathtub` and `make eye-ss` (`doc/curves.md`).

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. CI runs
`signoff run` on every configuration in `signoff/`, and only a run whose last line reads
SIGNOFF PASS is signed off. `signoff/quelor.limits.toml` is the locked copy of the specification's
corners and rows. `signoff/quelor.toml` adds the cells, benches and project rows,
`signoff/tia.toml` signs the drawn TIA off as a block of its own, and `signoff/pending` lists every
row and part that is not met or not built yet, each with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a leaf block, plus `postamp.spice` and `lane.spice`, the levels above |
| layout/ | one KLayout script a drawn block, run with the Python that has the klayout module (`PYTHON_EXE`) |
| benches/ | ngspice decks of the block benches, and the scripts of the model, lane, slicer, offset and flow benches |
| rtl/ | the SystemVerilog logic (`doc/logic.md`) |
| flow/ | the design folder of the logic for the stock OpenROAD flow, and the script that runs it (`doc/flow.md`) |
| model/ | the C++ model around the Verilated logic, its tests, the logic bench and the parameter sets of the four corners (`doc/model.md`) |
| python/quelor/ | stimulus, deck writing, block runs and the measurements |
| tests/ | pytest tests, the Icarus reset test, behavioural stand-ins of every cell, planted faults |
| doc/ | datasheet, design notes of each block, the design review, failure notes and plots |
| tools/ | plot and curve generators, and the crossed-corner configuration writer |
