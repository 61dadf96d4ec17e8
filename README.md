# Quelor

Quelor is the receive slice of a short-wave fibre LAN receiver in IHP SG13G2 1.2 V CMOS. It takes
the photodiode current of a 2 Gb/s NRZ signal and delivers rx_bits, eight bits at 500 MHz, on a
recovered clock. A phantom-zero shunt-feedback TIA with a matched replica drives a three-stage
postamplifier with an offset DAC. Four half-rate StrongARM slicers sample its output on clocks from
two phase interpolators, and 1:2 demuxes with a divide-by-two hand the bits to the logic. The logic
(deserialiser, calibration, CDR and PRBS7 checker) and the C++ model that trains the lane are the
next parts to be built.

```
 PRBS7 -> laser edges -> fibre (Gaussian, -2 dB at 1 GHz) -> photodiode 0.5 pF -> bond 1 nH -> pad 150 fF + ESD
   -> tia (main + quarter-scale replica + 10 MHz low-pass) -> postamp (3 x pa_stage + pa_dac) -> sp/sn
 bench I/Q 1 GHz -> pi (data, code c)      -> c2c -> clkbuf -> ck  : D0 slicer   ckb : D1 slicer
                 -> pi (edge, code c + 16) -> c2c -> clkbuf -> ck  : E0 slicer   ckb : E1 slicer
 slicers -> demux_r (D0, E0) / demux_f (D1, E1), output register on ck loaded by div2 -> rx_bits[7:0], clk500
 50 uA reference -> bias -> every block
```

## Results

Every figure below is from the schematic (no block is drawn yet), run by `signoff run
signoff/quelor.toml` in CI on a clean clone at the four corners of the specification (tt 1.2 V
27 C, ss 1.14 V 85 C, ss_cold 1.14 V -40 C, ff 1.26 V -40 C). The lane's bit counts are what one
transistor run compares, so they prove no low error rate.

| row | limit | tt | ss | ss_cold | ff | status |
|---|---|---|---|---|---|---|
| PRBS7 errors on transistors (bits) | 0 | 0 | 0 | 0 | 0 | met |
| bits compared after settling | at least 254 | 262 | 262 | 262 | 262 | met |
| lane energy, clock buffers included (pJ/bit) | at most 24 at tt | 11.12 | 9.64 | 9.15 | 12.76 | met |
| inner eye at the slicer input (mV) | | 191 | 193 | 306 | 193 | printed |
| eye agreement with the model (%) | at most 20 | | | | | pending, no model |
| transimpedance (dBOhm) | at least 56 | 58.97 | 59.77 | 59.75 | 58.09 | met |
| bandwidth (GHz) | at least 1.2 | 1.86 | 1.47 | 1.78 | 2.24 | met |
| peaking (dB) | at most 1 | 0 | 0 | 0 | 0 | met |
| input noise to 2 GHz (uA rms) | at most 0.7 | 0.506 | 0.574 | 0.440 | 0.445 | met |
| interpolator INL (deg) | at most 20 | 1.82 | 3.31 | 3.21 | 4.24 | met |
| interpolator reversals | 0 | 0 | 0 | 0 | 0 | met |
| smallest interpolator step (ps) | at least 9 (project row) | 14.60 | 13.19 | 14.15 | 13.29 | met |
| largest interpolator step (ps) | at most 25 (project row) | 16.68 | 17.80 | 17.81 | 19.08 | met |
| demux output register setup margin (ps) | at least 0 (project row) | 428 | 168 | 176 | 607 | met |
| DAC threshold at code 0 (mV at the TIA output) | at most -15 (project row) | -18.8 | -18.9 | -19.5 | -18.2 | met |
| DAC threshold at code 255 (mV at the TIA output) | at least 80 (project row) | 93.9 | 100.2 | 88.8 | 87.1 | met |
| smallest DAC step (mV at the TIA output) | at least 0.37 (project row) | 0.416 | 0.399 | 0.398 | 0.389 | met |

The lane's codes come from block runs at each corner by the procedure in `doc/lane.md`, not yet
from the logic on the model. With the edge code equal to the data code (`make lane-edge`, tt) every
E bit equalled its D bit in 262 compared bits. The eye at the slicer input at tt is in
`doc/eye_tt.png` (from the same CI run's waveforms), and the fibre's loss in
`doc/channel_loss.png` (from the stimulus model).

Rows that are not met or not built yet (residual offset, the model, the logic and the flow) are
listed in `signoff/pending` with their reasons, and CI prints that list.

## Using it

The machine needs the IHP SG13G2 PDK under `PDK_ROOT`, ngspice, Verilator, Icarus Verilog, Yosys
(with read_slang), g++ and signoff. `.ci/run` installs the missing compilers and simulators from
Debian's packages.

| command | what it does |
|---|---|
| `make test` | installs the Python packages, builds the model around the Verilated logic, runs its C++ tests and the pytest tests (measurements, block runs on stand-ins, the lane bench on stand-ins) |
| `make lint` | Verilator -Wall on the logic and on the deserialiser alone, and Yosys to a latch-free netlist |
| `make model` | builds `build/model/quelor_model` and `build/model/logic_bench` |
| `make logic-bench` | the logic's self-checking bench around the model with every corner's parameter set, then the Icarus reset test |
| `make lane` | the whole transistor lane at tt, with its block runs and the codes the logic found on the model (about 25 CPU minutes) |
| `make signoff` | the whole sign-off, as CI runs it |

Other targets: `make params` (the model's parameter sets in `model/params/` from block runs at the
four corners, about six minutes on two cores, to be run again whenever a cell changes),
`make logic-reset`, `make model-test`, `make lane-edge` (the lane with the edge code equal to the
data code, where every E bit must equal its D bit), `make timing`, `make tia`, `make pi`,
`make slicer` (each at the four corners), `make offset` (eight mismatch samples at one corner),
`make crossed` (the block benches at the crossed corners of `doc/crossed_corners.md`),
`make training-plot` and `make plots`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. CI runs
`signoff run` on every configuration in `signoff/`, and only a run whose last line reads
SIGNOFF PASS is signed off. `signoff/quelor.limits.toml` is the locked copy of the specification's
corners and rows. `signoff/quelor.toml` adds the cells, benches and project rows, and
`signoff/pending` lists every row and part that is not met or not built yet, each with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a leaf block, plus `postamp.spice` and `lane.spice`, the levels above |
| benches/ | ngspice decks of the block benches, and the scripts of the model, lane, slicer and offset benches |
| rtl/ | the SystemVerilog logic (`doc/logic.md`) |
| model/ | the C++ model around the Verilated logic, its tests, the logic bench and the parameter sets of the four corners (`doc/model.md`) |
| python/quelor/ | stimulus, deck writing, block runs and the measurements |
| tests/ | pytest tests, the Icarus reset test, behavioural stand-ins of every cell, planted faults |
| doc/ | datasheet, design notes of each block, the design review, failure notes and plots |
| tools/ | plot generators and the crossed-corner configuration writer |
