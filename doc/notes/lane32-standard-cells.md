# Quarter-rate lane missing div2's buffer

## What failed

The first tt run of the 3.2 Gb/s lane bench found its codes and then stopped at the lane's
operating point: ngspice did not know `sg13g2_buf_8`, which div2 uses to drive clk400 and the
demuxes' enable.

## Cause

signoff puts into the netlist only the standard cells that the listed cells use. In the variant's
configuration the demuxes and div2 are not cells but levels above `dff`, which the bench includes
from `cells/`, so their `sg13g2_buf_8` and `sg13g2_buf_1` were never copied. pi32's
`sg13g2_inv_1` was, and the bench took that as the sign that the netlist held the kit's standard
cells and left out its own include of the library.

## Fix

`spicerun.Runner` now reads the levels it includes and appends to its copy of the netlist the
kit's subcircuit of every standard cell that an instance line names and the netlist lacks
(`spicerun.missing_stdcells`, tested in `tests/test_coderuns.py`). Including the whole library
next to signoff's copies would define those cells twice.
