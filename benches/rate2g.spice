* 2 Gb/s half-rate lane: bench parameters of this configuration
* slicer_wire is the Metal3 run from the postamplifier to the slicers, a side
.param bit_rate=2e9 slicer_loads=4 slicer_wire=30f pa_drive=1
