* stand-in postamp level: three stages and the DAC, wired as cells/postamp.spice
.subckt postamp inp inn outp outn d0 d1 d2 d3 d4 d5 d6 d7 ib1 ib2 ib3 ibdac vdd vss
x1 inp inn o1p o1n ib1 vdd vss pa_stage
xdac d0 d1 d2 d3 d4 d5 d6 d7 o1p o1n ibdac vdd vss pa_dac
x2 o1p o1n o2p o2n ib2 vdd vss pa_stage
x3 o2p o2n outp outn ib3 vdd vss pa_stage
.ends postamp
