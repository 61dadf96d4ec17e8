# Replay lost its first words and hid an error

## What failed

A replay test of 70 groups built from known bits compared fewer than 248 bits, and with one data
bit flipped the replay reported 0 errors.

## Cause

The deserialiser raises word_valid only after four words from reset, so the stream's first groups
were dropped when it was fed right after reset. The alignment then took the shift with the fewest
mismatches among all placements that overlapped at least half the bits. PRBS7 repeats every 127
bits, so a placement one period along overlapped 161 bits, missed the flipped one and won with 0
errors.

## Fix

Idle groups now run ahead of the stream as well as behind it, so nothing is lost at either end.
The received bits are placed only where every one of them lies inside the sent bits, as the lane's
own alignment does, and the sent file must cover the capture.

## Run

`make model-test`, tests `replay_clean_stream` and `replay_counts_one_flipped_bit`.
