# Forced-vote case found no word boundary at the quarter rate

## What failed

The first quarter-rate run of `make logic-bench32` failed forced_vote_tt with "marker came out as
word 0xfe00", while every other case passed.

## Cause

The case looked for its marker, all eight data bits of one group, as a whole group within one word.
At 2 Gb/s a word holds exactly four groups. At 3.2 Gb/s the older sample of the lagged D3 leads each
group in serial order, and quelor_deser32 ends its words one serial bit before a group ends, so the
marker came out as seven bits at the top of one word and one at the bottom of the next.

## Fix

The case now reads the words after the quiet ones as one serial stream, finds the marker's eight
ones in a row, and works out where words end in serial bits. The forced votes start with the first
group after a word's first bit, and the delay is counted from the group that brings that word's last
bit. At 2 Gb/s this is the same group as before and the case still reads 6 groups (1.5 word clocks).
At 3.2 Gb/s it reads 3 groups (1.5 word clocks).

## Run

`build/model/logic_bench --params-dir model/params32 --only forced` on the provisional sets, and
`make logic-bench` for the 2 Gb/s figure.
