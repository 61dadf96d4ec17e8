* 3.2 Gb/s quarter-rate lane: bench parameters of this configuration
* slicer_wire is the Metal3 run from the postamplifier to the slicers, a side
* pa_drive scales the postamplifier's last stage for the eight slicer loads (doc/postamp.md)
.param bit_rate=3.2e9 slicer_loads=8 slicer_wire=60f pa_drive=1.25
