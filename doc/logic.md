# Logic

The logic turns rx_bits into 16-bit words and closes the two loops that train the lane. It runs on
clk500 from the lane's divide-by-two and divides it into clk250 and clk125 with its own registers.
Every word goes to three consumers on clk125: the bang-bang CDR, which steers both interpolators;
the calibration sequencer, which sets the postamplifier DAC and the two data slicer trims; and the
PRBS7 checker. All of it is synthesisable SystemVerilog in `rtl/`, with one module a file.

| module | file | what it does |
|---|---|---|
| quelor_logic | quelor_logic.sv | top, output registers and overrides |
| quelor_deser | quelor_deser.sv | divider, reset synchroniser and deserialiser (also Verilated alone for the lane replay) |
| quelor_clock_div | quelor_clock_div.sv | clk250 and clk125 from a two-bit count on clk500 |
| quelor_reset_sync | quelor_reset_sync.sv | reset asserted at once, released on the clock |
| quelor_cdr | quelor_cdr.sv | phase detector, loop filter and interpolator pins |
| quelor_calib | quelor_calib.sv | bring-up sequencer, calibration and lock detector |
| quelor_divide | quelor_divide.sv | sequential divider for the crossing fractions and trims |
| quelor_prbs | quelor_prbs.sv | PRBS7 checker |
| quelor_regs | quelor_regs.sv | register block |

## Ports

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

After reset every output is known: pa_dac reads 128, both trims 32, the interpolator pins hold
code 0 (edge code 16), and everything else is 0.

## Clocks and deserialiser

clk250 and clk125 are the two bits of a count on clk500, so each is a register output and cannot
glitch. The start state of the lane's divide-by-two only decides which bit starts a word. The flow
must declare both as generated clocks on the count register's outputs (divide by 2 and by 4 from
clk500).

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
m is that slicer's midpoint. This trims out the DAC's rounding too.

| step | state | what ends it | time-out (word clocks) |
|---|---|---|---|
| start | 0 | 16 words after reset | |
| top code | 1 | all zeros at code 255, else out of range | 256 |
| bottom code | 2 | all ones at code 0, else out of range | 256 |
| all-zeros code | 3 | bisection done | 256 |
| all-ones code | 4 | bisection done, span of at least 4 codes | 256 |
| lock at the middle | 5 | lock detector | 1024 |
| 25 %, 75 % and shifted passes | 6 to 9 | bisection and fractions done | 1024 each |
| compute | 10, 15, 11 | sums registered, then eye and trim worth checked, trims divided | 64 each |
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
at 65535. A write to the error register clears it and restarts the search.

## Registers

Writes are taken on the rising edge of clk125 when reg_we is high, and reg_rdata shows the
addressed register one word clock after reg_addr. Unused bits read 0.

| address | name | access | bits |
|---|---|---|---|
| 0 | status | read | 0 locked, 1 timeout, 7:4 sequencer state, 8 PRBS synced |
| 1 | control | read, write | 0 force DAC, 1 force interpolator code, 2 force trims, 3 hold the CDR, 15 restart calibration (write only) |
| 2 | forced DAC | read, write | 7:0 (reset 128) |
| 3 | forced interpolator code | read, write | 5:0 data code (reset 0) |
| 4 | forced trims | read, write | 5:0 trim_d0, 13:8 trim_d1 (reset 32 each) |
| 5 | DAC | read | 7:0 pa_dac as driven |
| 6 | interpolator code | read | 5:0 data code, 13:8 edge code |
| 7 | trims | read | 5:0 trim_d0, 13:8 trim_d1 as driven |
| 8 | PRBS errors | read, write clears | 15:0 |
| 9 | rate | read | integral value, signed, in 1/1024 code a word |
| 10 | trim worth | read | crossing shift for 48 trim steps, signed, in 1/16 code |
| 11 | bracket | read | 7:0 all-ones code, 15:8 all-zeros code |
| 12, 13 | centre of D0, D1 | read | slicer midpoint in 1/16 code |

Forcing the interpolator code moves the CDR phase to it and holds it there, and releasing the
force lets the loop run on from that code. Holding the CDR freezes phase and rate. A restart
returns the sequencer to its start and clears locked and timeout.

## Checks

`make lint` runs Verilator with -Wall on quelor_logic and on quelor_deser, and Yosys reads the
design, checks it and synthesises it to a generic netlist that must hold no latch. The one waiver
is beside reg_wdata in quelor_regs.sv, whose bit 14 has no register. `make logic-reset` runs
`tests/logic/reset_tb.sv` in Icarus. It holds rst_n low for 32 clk500 cycles with random rx_bits
and register inputs from a fixed seed, runs 1000 more, and prints `reset_unknowns` as the number of
output bits that were ever x or z from the fourth cycle on. A copy of the logic with the reset
removed from the word register printed 16, and one without the reset of the CDR rate printed 52.
`tests/faults/vote_reversed.patch` reverses the phase detector's vote for the logic bench.

## Results

These figures are from the model. They come from one run of `make logic-bench` and one of
`make logic-bench32`, which close the loops of each build around the model with the committed
parameter sets of its rate and the default seed. The 2 Gb/s sets in `model/params/` were written by
`benches/model.py` from schematic block runs. The 3.2 Gb/s sets in `model/params32/` are still the
provisional ones made from them by `tools/params32_provisional.py`, so the quarter-rate figures show
that its loops work, not the variant's margins. The stimulus of each case is listed with the logic
bench in `doc/model.md`. A residual offset is a data slicer's threshold minus the centre of its own
levels, referred to the TIA output.

| figure | 2 Gb/s | 3.2 Gb/s |
|---|---|---|
| cases passed | 34 of 34 | 34 of 34 |
| time-out flagged | 8 of 8 | 8 of 8 |
| loop_delay_words | 1.5 (6 clk500 periods) | 1.5 (3 clk400 periods) |
| reset_unknowns | 0 | 0 |
| cpu_s | 69 | 99 |

| case | corner | 2 Gb/s lock (us) | 3.2 Gb/s lock (us) | largest residual, 2 Gb/s and 3.2 Gb/s (mV) | errors |
|---|---|---|---|---|---|
| nominal | tt | 14.5 | 11.1 | 0.056, 0.455 (D3) | 0 in 320000 bits |
| nominal | ss | 15.9 | 11.6 | 0.066, 0.189 | 0 in 320000 bits |
| nominal | ss_cold | 15.2 | 11.5 | 0.038, 0.232 | 0 in 320000 bits |
| nominal | ff | 15.3 | 11.1 | 0.064, 0.481 (D3) | 0 in 320000 bits |
| eight start phases | tt | 13.8 to 14.6 | 10.2 to 10.3 | 0.124, 0.192 | 0 in 64000 bits each |
| 40 uA average | all | 14.6 to 15.4 | 10.7 to 11.6 | 0.066, 0.133 | 0 in 64000 bits each |
| D0 high, the others low | all | 17.3 to 18.0 | 11.6 to 14.2 | 0.413 (D1 at ff), 0.211 | 0 in 64000 bits each |
| D0 low, the others high | all | 15.2 to 18.0 | 11.1 to 12.4 | 0.133, 0.180 | 0 in 64000 bits each |
| relock after reset | tt | 15.2 | 11.1 | | 0 in 64000 bits |
| 150 uA average | all | time-out at 0.2 | time-out at 0.1 | | lock never asserted |
| no light | all | time-out at 8.0 to 9.3 | time-out at 5.5 to 6.4 | | lock never asserted |

The 2 Gb/s figures equal, case for case, those of the same bench before the model and the logic
took the rate parameter. The quarter-rate build's nominal case locks at every corner with its four
trims.

A trim saturates when a slicer offset and the DAC's rounding together need more than 32 trim
steps. None does on the committed sets. With the offsets of ±15 mV,
`quelor_model calibrate --params model/params/CORNER.txt --amplitude-ua 12 --set slicer_offset_mv=15,-15,0,0`
and its reverse leave the trims between 7 (trim_d0 at ff) and 53 (trim_d0 at ss_cold, reversed).
