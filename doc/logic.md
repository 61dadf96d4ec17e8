# Logic

The logic turns rx_bits into 16-bit words and closes the two loops that train the lane. The same
SystemVerilog in `rtl/` is built at two rates, chosen by the QUARTER_RATE parameter of every block.
The 2 Gb/s build (top quelor_logic) runs on clk500 from the lane's divide-by-two and divides it
into clk250 and clk125 with its own registers. The quarter-rate build for the 3.2 Gb/s variant (top
quelor_logic32) runs on clk400 and divides it into the 200 MHz word clock clk200. In both, every
word goes to three consumers on the word clock: the bang-bang CDR, which steers the interpolators;
the calibration sequencer, which sets the postamplifier DAC and the data slicer trims (two at
2 Gb/s, four in the quarter-rate build); and the PRBS7 checker. A word always holds 16 data and 16
edge samples.

| module | file | what it does |
|---|---|---|
| quelor_logic | quelor_logic.sv | 2 Gb/s top |
| quelor_logic32 | quelor_logic32.sv | quarter-rate top |
| quelor_logic_core | quelor_logic_core.sv | blocks of either build, output registers and overrides |
| quelor_deser, quelor_deser32 | quelor_deser.sv, quelor_deser32.sv | deserialiser tops of each build, Verilated alone for the lane replay |
| quelor_deser_core | quelor_deser_core.sv | reset synchroniser, divider and deserialiser, and the quarter-rate build's group votes |
| quelor_clock_div | quelor_clock_div.sv | word clocks from a count on the input clock |
| quelor_reset_sync | quelor_reset_sync.sv | reset asserted at once, released on the clock |
| quelor_cdr | quelor_cdr.sv | phase detector, loop filter and interpolator pins |
| quelor_calib | quelor_calib.sv | bring-up sequencer, calibration and lock detector |
| quelor_divide | quelor_divide.sv | sequential divider for the crossing fractions and trims |
| quelor_prbs | quelor_prbs.sv | PRBS7 checker |
| quelor_regs | quelor_regs.sv | register block |

## Ports

The 2 Gb/s build:

| port | width | direction | clock | meaning |
|---|---|---|---|---|
| clk500 | 1 | in | | recovered clock from div2 |
| rst_n | 1 | in | async assert | reset, active low |
| rx_bits | 8 | in | clk500 | slicer samples, bit order below |
| pi_data_sel, pi_edge_sel | 16 each | out | clk125 | unit cells steered to Q |
| pi_data_sign, pi_edge_sign | 2 each | out | clk125 | bit 0 si, bit 1 sq |
| pa_dac | 8 | out | clk125 | postamplifier offset DAC |
| trim_d0, trim_d1 | 6 each | out | clk125 | data slicer trims |
| word | 16 | out | clk125 | received data, bit 0 the oldest |
| word_valid | 1 | out | clk125 | high on every word while locked |
| clk125 | 1 | out | | word clock |
| locked, timeout | 1 each | out | clk125 | sequencer status |
| prbs_errors | 16 | out | clk125 | saturating PRBS7 error count |
| reg_addr, reg_wdata, reg_we | 4, 16, 1 | in | clk125 | register write, taken on the rising edge of clk125 |
| reg_rdata | 16 | out | clk125 | register read, valid one word clock after reg_addr |

The quarter-rate build:

| port | width | direction | clock | meaning |
|---|---|---|---|---|
| clk400 | 1 | in | | recovered clock from div2 |
| rst_n | 1 | in | async assert | reset, active low |
| rx_bits | 16 | in | clk400 | slicer samples, bit order below |
| pi_sel | 32 | out | clk200 | unit cells steered to the second pair, for all four interpolators |
| pi_sign | 2 | out | clk200 | bit 0 si, bit 1 sq, for all four interpolators |
| pa_dac | 8 | out | clk200 | postamplifier offset DAC |
| trim_d0, trim_d1, trim_d2, trim_d3 | 6 each | out | clk200 | data slicer trims |
| word | 16 | out | clk200 | received data, bit 0 the oldest |
| word_valid | 1 | out | clk200 | high on every word while locked |
| clk200 | 1 | out | | word clock |
| locked, timeout | 1 each | out | clk200 | sequencer status |
| prbs_errors | 16 | out | clk200 | saturating PRBS7 error count |
| reg_addr, reg_wdata, reg_we | 5, 16, 1 | in | clk200 | register write, taken on the rising edge of clk200 |
| reg_rdata | 16 | out | clk200 | register read, valid one word clock after reg_addr |

After reset every output is known: pa_dac reads 128, every trim 32, the interpolator pins hold
code 0 (at 2 Gb/s the edge pins hold code 16), and everything else is 0. The interpolator pins of
code c follow `quelor.picode.pins(c, units)` with 16 units at 2 Gb/s and 32 in the quarter-rate
build.

## Clocks and deserialiser

clk250 and clk125 are the two bits of a count on clk500, and clk200 is a one-bit count on clk400,
so each is a register output and cannot glitch. The start state of the lane's divide-by-two only
decides which bit starts a word. In synthesis each word clock leaves the count through a buffer
cell, where the flow defines it (doc/flow.md).

rx_bits is ordered by slicer and age, and D1 and E1 arrive one data-clock period late, so one clk500
group in serial order reads D1 older, D0 older, D1 newer, D0 newer, one UI apart.

| rx_bits | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| sample | D0 older | D0 newer | D1 older | D1 newer | E0 older | E0 newer | E1 older | E1 newer |
| data_word bit (group k) | 4k+1 | 4k+3 | 4k | 4k+2 | | | | |
| edge_word bit (group k) | | | | | 4k+1 | 4k+3 | 4k | 4k+2 |

Bit 0 of data_word is the oldest bit, and bit i of edge_word is the edge sample taken half a UI
after data bit i. So D0 holds the odd bits of a word and D1 the even ones.

Two groups are paired on clk500, two pairs are merged on clk250, and the word register takes them on
clk125. We keep every crossing away from the capturing edge: the pair register changes only on the
clk500 edges where clk250 falls, and the 32-bit register on clk250 is written 2 ns before clk125
rises. Simulators and the real clock tree therefore agree on every crossing. The last group of a
word reaches data_word two clk500 edges (4 ns) after it is captured, and quelor_deser raises
word_valid from its fourth word after reset.

In the quarter-rate build rx_bits holds two data-clock periods of eight slicers, and D3, E2 and E3
arrive one period late (doc/lane32.md). Because the data and edge lags differ, D2's newer sample
is held for the next group, where the edge sample half a UI after it arrives as E2's older sample.
A group in serial order therefore reads the previous group's D2 newer, then D3 older, D0 older,
D1 older, D2 older, D3 newer, D0 newer, D1 newer.

| rx_bits | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| sample | D0 older | D0 newer | D1 older | D1 newer | D2 older | D2 newer | D3 older | D3 newer |
| data_word bit (group k) | 8k+2 | 8k+6 | 8k+3 | 8k+7 | 8k+4 | 8k+8 (next group) | 8k+1 | 8k+5 |

| rx_bits | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| sample | E0 older | E0 newer | E1 older | E1 newer | E2 older | E2 newer | E3 older | E3 newer |
| edge_word bit (group k) | 8k+2 | 8k+6 | 8k+3 | 8k+7 | 8k | 8k+4 | 8k+1 | 8k+5 |

The second group's D2 newer sample (8k+8 with k = 1) becomes bit 0 of the next word. So bit j of a
word comes from slicer (j + 2) mod 4, and bit 0 is D2's. As at 2 Gb/s, the first group is held on the clk400 edges
where clk200 rises, the pair is written on the edges where it falls, and clk200 takes the pair a
full clk400 period later. The last group of a word reaches data_word 2.5 ns after it is captured.

## CDR

Each of the 16 transitions a word can hold (the first one uses the previous word's last data bit
and edge sample) votes early when its edge sample equals the bit before it and late when it equals
the bit after it. The sign of early minus late is the word's vote, and early moves the code up,
which is later.

The phase is a 16-bit register in 1/1024 of a code. Every word the proportional path adds one code
toward the vote and the integral path adds its rate, and we clamp the sum to one code so the pins
never move by more than one unit cell. The rate changes by 8/1024 of a code for each vote and is
limited to 768/1024 of a code a word (about 1500 ppm at 15.6 ps a code). A frequency offset of
100 ppm needs about 51/1024.

The vote only selects among candidate phases and pin images that are formed from registers, so the
pins take the new code on the first clk125 edge after the word register. From the capture of a
word's last group to the new code at the pins is 12 ns, one and a half word clocks.

In the quarter-rate build the code has 7 bits (128 codes) and one set of pins drives all four
interpolators. The 16-transition vote and the selection do not fit one 5 ns word clock together,
so the vote is split by group. Each group's transitions are marked early or late as the group is
captured on clk400, from rx_bits and the last data and edge bits of the group before. In the clk400
period before the word register, carry-save ones counters count each group's early and late marks
(0 to 8 each), and the word register takes the four counts with the word. On clk200 the CDR adds
the early and the late counts of both groups, compares the two totals and selects, so the loop
delay from the capture of a word's last group to the new code at the pins is 7.5 ns, one and a
half word clocks. The difference was taken in the clk400 period at first, which missed the word
clock's 4.7 ns budget on the slow corner (`doc/notes/logic32-group-count-path.md`). The rate steps and
limit are the same numbers as at 2 Gb/s. At 9.8 ps a code and 5 ns a word, 100 ppm again needs
about 51/1024 of a code a word, and the limit is about 1500 ppm.

## Calibration

We bracket the signal first, because a balanced ones density alone would leave the threshold
anywhere in the eye. The DAC is bisected for the lowest code at which both data slicers read all
zeros for four words and the highest at which they read all ones. The DAC then goes to the middle
code and the CDR locks there with both filter paths running, so the frequency offset is learnt
before any density is counted.

A density probe sets a code, waits four words, counts each slicer's ones on its own bits over
64 words (512 bits each), returns the DAC to the middle code for four words and relocks for
twelve. During the probe, up to the relock, the proportional path is held and the rate frozen,
while the phase still advances at the learnt rate. Each slicer's 25 % crossing (128 ones) lies
between the middle code and the all-zeros code, and its 75 % crossing (384 ones) between the
all-ones code and the middle. Both slicers are bisected at once: each probe goes to the middle of
the wider bracket and narrows every bracket it falls inside. The crossing is then interpolated
between the last two counts to 1/16 of a code.

A third pass repeats the 25 % search with trim_d0 at 56 and trim_d1 at 8. The shift of the two
crossings, of opposite sign, gives the worth of 48 trim steps in DAC codes, sign included. The DAC
is set to the mean of the four crossings, rounded, and each trim to 32 + 48 (D - m) / shift, where
m is that slicer's midpoint. This trims out most of the DAC's rounding, to within the trim's own
steps, which are not monotonic within four codes (`doc/slicer.md`).

The calibration runs once after reset, and its codes hold only near the temperature and supply
at which it ran, so after the die temperature has moved a restart (control bit 15) must run it
again before the data is used (`doc/datasheet.md`).

The quarter-rate build runs the same sequence on four slicers. Each slicer has 4 bits of a word,
so a 64-word count holds 256 of its bits and the crossings are 64 and 192 ones. Every probe of a
pass goes to the middle of the widest of the four brackets. The shifted pass sets trim_d0 and
trim_d2 to 56 and trim_d1 and trim_d3 to 8, and the trim worth is half of the summed shifts of D0
and D2 minus those of D1 and D3, so it is the worth of 48 trim steps as at 2 Gb/s. The DAC is set
to the mean of all eight crossings, rounded, and each trim from its own slicer's midpoint. The
sums take three compute words in this build (each slicer's midpoint sum and shift, then the pair
sums, then the totals), and a pass may take 2048 words and the compute steps 128, because four
brackets take more probes and four trims four divisions.

A few decisions of the quarter-rate sequencer come a word later than at 2 Gb/s, so that every
clk200 path fits its budget (notes/logic32-word-clock-paths.md). The CDR's enables come from
registers, the lock detector counts each vote a word after the CDR has used it, each step's count
is compared with its limit a word ahead, a probe of a pass waits two words after the brackets
change, and each division starts a word after its slicer is chosen. None of these delays is in
the CDR's own loop.

| step | state | what ends it | time-out (word clocks) |
|---|---|---|---|
| start | 0 | 16 words after reset | |
| top code | 1 | all zeros at code 255, else out of range | 256 |
| bottom code | 2 | all ones at code 0, else out of range | 256 |
| all-zeros code | 3 | bisection done | 256 |
| all-ones code | 4 | bisection done, span of at least 4 codes | 256 |
| lock at the middle | 5 | lock detector | 1024 |
| 25 %, 75 % and shifted passes | 6 to 9 | bisection and fractions done | 1024 each (2048 in the quarter-rate build) |
| compute | 10, 15, 11 | sums registered, then eye and trim worth checked, trims divided | 64 together (128 in the quarter-rate build) |
| lock at the final codes | 12 | lock detector | 1024 |
| locked | 13 | | |
| time-out | 14 | restart | |

Any step past its time-out, a DAC end code without the expected level, a span under 4 codes, a
distance under 4 codes between a slicer's 25 % and 75 % crossings, or a trim worth under 4/16 of a
code sets timeout, and locked is then never asserted. The eye check catches noise alone, which
also brackets and balances but puts its two crossings within a code or so of each other. The lock
detector waits 32 words and then looks at windows of 64 words: the sum of the word votes must stay
within 16 of zero, and at least 32 words must carry a vote.

## PRBS7 checker

The checker (x^7 + x^6 + 1) starts when locked is asserted. While searching it predicts each bit
from the received bits before it, and after four clean words it runs its own generator from that
history and counts every bit that differs once. Errors count while searching too, and a history of
seven zeros counts as one, so a stream that never syncs cannot read as clean. The count saturates
at 65535. A write to the error register clears it and restarts the search. The quarter-rate build
registers each word's count before it is added, so prbs_errors lags the word by one more word clock.

## Registers

Writes are taken on the rising edge of the word clock when reg_we is high, and reg_rdata shows the
addressed register one word clock after reg_addr. Unused bits and addresses read 0. The quarter-rate
build keeps the 2 Gb/s map and adds addresses 14 to 17 for its third and fourth trims.

| address | name | access | bits |
|---|---|---|---|
| 0 | status | read | 0 locked, 1 timeout, 7:4 sequencer state, 8 PRBS synced |
| 1 | control | read, write | 0 force DAC, 1 force interpolator code, 2 force trims, 3 hold the CDR, 15 restart calibration (write only) |
| 2 | forced DAC | read, write | 7:0 (reset 128) |
| 3 | forced interpolator code | read, write | 5:0 data code (6:0 in the quarter-rate build, reset 0) |
| 4 | forced trims | read, write | 5:0 trim_d0, 13:8 trim_d1 (reset 32 each) |
| 5 | DAC | read | 7:0 pa_dac as driven |
| 6 | interpolator code | read | 5:0 data code, 13:8 edge code (6:0 the one code in the quarter-rate build) |
| 7 | trims | read | 5:0 trim_d0, 13:8 trim_d1 as driven |
| 8 | PRBS errors | read, write clears | 15:0 |
| 9 | rate | read | integral value, signed, in 1/1024 code a word |
| 10 | trim worth | read | crossing shift for 48 trim steps, signed, in 1/16 code |
| 11 | bracket | read | 7:0 all-ones code, 15:8 all-zeros code |
| 12, 13 | centre of D0, D1 | read | slicer midpoint in 1/16 code |
| 14 | forced trims D2, D3 | read, write | 5:0 trim_d2, 13:8 trim_d3 (reset 32 each), quarter-rate build |
| 15 | trims D2, D3 | read | 5:0 trim_d2, 13:8 trim_d3 as driven, quarter-rate build |
| 16, 17 | centre of D2, D3 | read | slicer midpoint in 1/16 code, quarter-rate build |

Forcing the interpolator code moves the CDR phase to it and holds it there, and releasing the
force lets the loop run on from that code. Holding the CDR freezes phase and rate. A restart
returns the sequencer to its start and clears locked and timeout.

## Checks

`make lint` runs Verilator with -Wall on quelor_logic, quelor_logic32, quelor_deser and
quelor_deser32, and Yosys reads each logic top with SYNTHESIS defined, checks it and synthesises it
to a generic netlist that must hold no latch. The waivers mark inputs or bits that one build does
not use (reg_wdata bit 14, the CDR's words or group counts, the half clock), each beside its
signal. `make logic-reset` runs `tests/logic/reset_tb.sv` and `make logic-reset32` runs
`tests/logic/reset32_tb.sv` in Icarus. Each holds rst_n low for 32 input-clock cycles with random
rx_bits and register inputs from a fixed seed, runs 1000 more, and prints `reset_unknowns` as the
number of output bits that were ever x or z from the fourth cycle on. reg_addr takes every address,
so reg_rdata covers the added registers of the quarter-rate build. A copy of the logic with the
reset removed from the word register printed 16, and one without the reset of the CDR rate printed
52. `tests/faults/vote_reversed.patch` reverses the phase detector's vote for the 2 Gb/s logic
bench, and `tests/faults/deser32_d3_exchanged.patch` exchanges D3's two samples in the quarter-rate
word for its logic bench.

## Results

These figures are from the model. They come from one run of `make logic-bench` and one of
`make logic-bench32`, which close the loops of each build around the model with the committed
parameter sets of its rate and the default seed, with the RTL of commit ea096b2. The 2 Gb/s sets
in `model/params/` were written by `benches/model.py` from schematic block runs. The 3.2 Gb/s sets in `model/params32/` are still the
provisional ones made from them by `tools/params32_provisional.py`, so the quarter-rate figures show
that its loops work, not the variant's margins. The stimulus of each case is listed with the logic
bench in `doc/model.md`. A residual offset is a data slicer's threshold minus the centre of its own
levels, referred to the TIA output.

| figure | 2 Gb/s | 3.2 Gb/s |
|---|---|---|
| cases passed | 34 of 34 | 33 of 34 |
| time-out flagged | 8 of 8 | 8 of 8 |
| loop_delay_words | 1.5 (6 clk500 periods) | 1.5 (3 clk400 periods) |
| reset_unknowns | 0 | 0 |
| cpu_s | 72 | 110 |

| case | corner | 2 Gb/s lock (us) | 3.2 Gb/s lock (us) | largest residual, 2 Gb/s and 3.2 Gb/s (mV) | errors |
|---|---|---|---|---|---|
| nominal | tt | 14.5 | 12.3 | 0.056, 0.078 | 0 in 320000 bits |
| nominal | ss | 15.9 | 12.3 | 0.066, 0.069 | 0 in 320000 bits |
| nominal | ss_cold | 15.2 | 10.9 | 0.038, 0.141 | 0 in 320000 bits |
| nominal | ff | 15.3 | 11.0 | 0.064, 0.260 | 0 in 320000 bits |
| eight start phases | tt | 13.8 to 14.6 | 10.5 to 11.0 | 0.124, 0.215 | 0 in 64000 bits each |
| 40 uA average | all | 14.6 to 15.4 | 11.0 to 11.5 | 0.066, 0.188 | 0 in 64000 bits each |
| D0 high, the others low | all | 17.3 to 18.0 | 11.9 to 12.7 | 0.413 (D1 at ff), 0.225 | 0 in 64000 bits each, except 1 at 3.2 Gb/s and ss |
| D0 low, the others high | all | 15.2 to 18.0 | 11.0 to 11.9 | 0.133, 0.190 | 0 in 64000 bits each |
| relock after reset | tt | 15.2 | 10.5 | | 0 in 64000 bits |
| 150 uA average | all | time-out at 0.2 | time-out at 0.1 | | lock never asserted |
| no light | all | time-out at 8.0 to 9.3 | time-out at 5.7 to 6.5 | | lock never asserted |

The 2 Gb/s figures equal, case for case, those of the same bench before the model and the logic
took the rate parameter. The quarter-rate build's nominal case locks at every corner with its four
trims. Its one failure, offsets_d0_high at ss, is one bit decided wrongly by the model and counted
by the checker as well, with lock held. The provisional ss set's own error-rate estimate at 16 uApp
is 4.0e-6, so one error in 64000 bits is what that set predicts, and the case is to be judged again
on the sets from `make params32`.

A trim saturates when a slicer offset and the DAC's rounding together need more than 32 trim
steps. None does on the committed sets. With the offsets of ±15 mV,
`quelor_model calibrate --params model/params/CORNER.txt --amplitude-ua 12 --set slicer_offset_mv=15,-15,0,0`
and its reverse leave the trims between 7 (trim_d0 at ff) and 53 (trim_d0 at ss_cold, reversed).

The trim figures predate the rate parameter. The 2 Gb/s build with the parameter was also run in
Icarus beside the RTL before it, for 80000 clk500 cycles of a simple slicer model through
bracketing, calibration, lock and random register writes, and every output bit matched on every
cycle.

The quarter-rate build was run through `make logic-bench32` on the logic of commits ea096b2 and
7d1178e, which gave the same figures, with the provisional parameter sets in `model/params32/`
(made from the 2 Gb/s sets by `tools/params32_provisional.py`, not from block runs of the
variant). 33 of its 34 cases passed,
the time-out was flagged in all 8 cases that must raise it, the loop delay was 1.5 word clocks and
the reset test printed `reset_unknowns = 0`. The case that failed is the ss corner with the slicer
offsets of +15, -15, +10 and -10 mV, which locked in 12.3 us with every residual within 0.15 mV
and then made one bit error in 64000, counted by the model and by the checker alike.

| case | corners | lock (us) | largest residual (mV at the TIA output) | errors |
|---|---|---|---|---|
| nominal | all | 10.9 to 12.3 | 0.260 (D0 at ff) | 0 in 320000 bits each |
| eight start phases | tt | 10.5 to 11.0 | 0.215 | 0 in 64000 bits each |
| 40 uA average | all | 11.0 to 11.5 | 0.188 | 0 in 64000 bits each |
| offsets of +15, -15, +10, -10 mV and reversed | all | 11.0 to 12.7 | 0.225 | 0 in 64000 bits each, except 1 at ss |
| 150 uA average, no light | all | time-out at 0.1, and 5.7 to 6.5 | | lock never asserted |
| vote forced after lock | tt | code moves 3 rx_bits groups after the word's last bit | | |
