# Lane bench

The lane bench (`benches/lane.py`) carries a PRBS7 from the fibre to rx_bits on transistors at one
corner. signoff runs it as the command bench `lane`, with every leaf cell listed, and it builds its
decks from the corner's header (`$SIGNOFF_HEADER`), the cells' netlists (`$SIGNOFF_NETLIST`), the
kit's standard cells and the two levels above the cells, `cells/postamp.spice` and
`cells/lane.spice`. Every deck it writes stays in the run folder with its log.

## Stimulus

| item | model |
|---|---|
| data | PRBS7 (x^7 + x^6 + 1), 2 Gb/s, 10 uApp on a 10 uA average |
| laser | raised-cosine edges, 80 ps from 10 to 90 % |
| fibre | Gaussian low-pass with 2 dB of loss at 1 GHz (sigma 108 ps), applied to the photocurrent |
| photodiode | PWL current source from vdd into the anode, 0.5 pF |
| package | 1 nH bond wire, 150 fF pad capacitor, the kit's diodevdd_2kv and diodevss_2kv at the pad |
| clocks | bench I and Q, 1 GHz from 0 to vdd with 80 ps edges, through 50 Ohm a side |
| bias | 50 uA reference into the bias cell |

The kit's bondpad model is an empty placeholder, which is why the pad is a plain capacitor. The
current sits at its average before the first bit, so the operating point is the settled one. The
photocurrent is computed on a 5 ps grid and then thinned to the fewest PWL points that stay
within 20 nA of it (0.2 % of the swing), because every PWL point is a simulator breakpoint.

## Codes

The logic and the model are not built yet, so the codes come from block runs at the same corner,
in this order:

1. DAC. A DC operating point of bias, TIA, replica and postamplifier with 10 uA of photocurrent.
   A binary search finds the code at which the slicer input is nearest zero, which is the
   threshold at the eye's middle for a balanced pattern.
2. Sampling instant. A 40-bit transient of the front end with that code. For 50 phases across the UI
   the inner eye at the slicer input is taken over the pattern, and the phase with the widest eye
   is the target.
3. Interpolator. Short runs of the data clock path (bias, interpolator, cml2cmos and clock
   buffer, with capacitors for its loads) measure the data clock's rising edge. The first run is at code 0,
   and each further run moves the code by the measured error over 15.6 ps, at most three runs.
   D0 samples on the rising edge and D1 on the falling one, so the target is taken modulo one UI.
   The edge code is the data code plus 16.
4. Trims. Both data slicers stay at mid-code (32), which is zero offset for the symmetric nominal
   netlist. The edge slicers are held at mid-code in `cells/lane.spice`.

The front-end runs load the slicer inputs with 62 fF a side (the lane's wire and four slicer
inputs), and the clock runs load ck and ckb as the pi bench does. The sampling instant is taken at
the clock's 50 % crossing and does not include the slicer's aperture delay. The lane run itself
prints the mean error of its data clock edges against the target (`phase_error_ps`).

## Measurements

After an 8 ns settling time, rx_bits are read at every rising edge of clk500 and decoded in the
order of `doc/logic_plan.md` (D1 and E1 one data-clock period behind D0 and E0). The received
stream is aligned with the bits sent by the shift with the fewest mismatches, and the bench prints:

| figure | meaning |
|---|---|
| errors | mismatches after alignment |
| bits | data bits compared |
| eye_mv | inner eye at the slicer input (sp - sn) at the data clock's edges, each sample matched to its bit |
| energy_pj_per_bit | mean supply current of the whole lane times vdd, over 2 Gb/s, after settling |
| dac_code, pi_data_code, pi_edge_code, phase_error_ps | the codes used and the residual phase error of the search |

With `--edge-equals-data` (make lane-edge) the edge interpolator gets the data code, and the bench
also prints `edge_mismatches`, the E bits that differ from their D bits. The measurement code is in
`python/quelor/lanemeas.py` and is tested in `tests/test_lanemeas.py`.

## Stand-ins

Every cell has a behavioural stand-in in `tests/standins/`, with the same ports. The stand-ins are
never part of the signed-off deck. `tests/test_lane_standins.py` runs the whole bench on them, and
`--standins NAMES` swaps any cells for theirs while debugging.

## Bring-up

The lane was closed on the stand-ins first and then moved to transistors a few cells at a time,
each step a run of `benches/lane.py` at tt:

| cells on transistors | errors | bits | eye (mV) |
|---|---|---|---|
| none (all stand-ins) | 0 | 278 | |
| tia, pi, c2c, clkbuf, demux_r, demux_f, div2 | 0 | 274 | 218 |
| all cells (signoff run in CI, also at ss, ss_cold and ff) | 0 | 262 | 191 |

The run with tia, pi, c2c and clkbuf alone found its codes but was stopped in the lane transient
for its run time (doc/notes/lane-bench-runtime.md), and the run that added the postamplifier,
DAC and bias with the slicer still a stand-in was stopped for the same reason.

## Edge case

`make lane-edge` gives the edge interpolator the data code, so E0 samples with D0 and E1 with D1,
and every E bit in rx_bits must equal its D bit. Its run at tt (on the lane decks before they got
the 1 TOhm shunt of doc/notes/lane-op-ss-cold.md) printed `edge_mismatches = 0` with 0 errors in
262 compared bits.
