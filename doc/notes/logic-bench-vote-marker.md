# Forced-vote case read a lane word as its marker

## What failed

The first run of the forced-vote case failed with "marker came out as word 0xcee9".

## Cause

The case finds the logic's word boundary by driving one group of ones among zeros and looking for
it on the word port. Words of lane data still in the deserialiser came out first, and the first
nonzero word was taken as the marker.

## Fix

Sixteen groups of zeros go ahead of the marker, and a word is read as the marker only after a zero
word has come out. The case then passes with the code moving 6 clk500 periods after the forced
word's last bit.

## Run

`build/model/logic_bench --only forced` on the development parameter set.
