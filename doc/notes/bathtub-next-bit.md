# Bathtub scan judged against the next bit

## What failed

The first bathtub at ss held the data code at 16 codes either side of the trained code, about half
a UI each way. The estimate rose from 6.6e-17 at the trained code to 1.8e-4 at +0.36 UI, jumped to
0.50 at +0.40 UI and then fell to 0.29 at +0.50 UI. The left wall climbed smoothly to 0.29 at
-0.50 UI. tt showed the same jump at +0.40 UI.

## Cause

The model compares each sample with the bit whose pulse centre lies nearest, and that centre is
the middle of the pulse's span above half height (610 ps after a bit boundary at ss). The logic
trains the data code about 0.11 UI after that centre, and the lowest estimate lies there too. From
+0.39 UI on, the samples are therefore judged against the next bit, which they barely see, and the
estimate is near one half. The points past the jump belong to the next bit's bathtub.

## Fix

The scan now holds every code whose D0 and D1 samples the model still assigns to the trained
code's bit. The window is worked out from the parameter file by the model's own rule
(`curves.same_bit_offsets`), and the scan runs from -0.60 to +0.36 UI at ss and from -0.59 to
+0.37 UI at tt. Both 1e-12 edges lie well inside it.

## Run

`tools/curves.py bathtub --corner ss` and `--corner tt`, before and after the change, on
`model/params/ss.txt` and `model/params/tt.txt`.
