# Provisional 3.2 Gb/s sets put the falling sense a quarter period off at ss

## What failed

With the first provisional sets, the quarter-rate logic bench's nominal case failed at ss and
ss_cold with about 500 and 2100 model errors in 320000 bits but 65290 checker errors, and a
`quelor_model run` at ss counted half of all bits wrong in the checker with no model error at all.

## Cause

`tools/params32_provisional.py` took each 2 Gb/s instant table as it stood, modulo 1000 ps, and
spread it over 1250 ps. At ss and ss_cold the rising table starts near 645 ps and the falling one
has wrapped to about 145 ps, so on the 1250 ps period the falling sense landed 874 ps after the
rising one instead of 625. D2, D3, E2 and E3 then decided bits other than the ones their rx_bits
positions stand for. The model's own count places each decision by its instant and did not notice,
but the logic's words came out in the wrong order.

## Fix

Code 0 of the falling table is taken at the copy nearest half a 2 Gb/s period after the rising
one before the table is spread. The falling sense then sits 612 to 630 ps after the rising one at
every corner, and the nominal case passes at all four.

## Run

`build/model/logic_bench --params-dir model/params32 --only lock_` before and after, and
`quelor_model run --params model/params32/ss.txt --amplitude-ua 16 --bits 20000`.
