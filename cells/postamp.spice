* Postamplifier, the level above pa_stage and pa_dac

.subckt postamp inp inn outp outn d0 d1 d2 d3 d4 d5 d6 d7 ib1 ib2 ib3 ibdac vdd vss drive=1

* gain stages
x1 inp inn o1p o1n ib1 vdd vss pa_stage first=1
x2 o1p o1n o2p o2n ib2 vdd vss pa_stage
* drive scales the last stage for the slicer load that it carries
x3 o2p o2n outp outn ib3 vdd vss pa_stage drive={drive}

* offset DAC on the stage-1 loads
xdac d0 d1 d2 d3 d4 d5 d6 d7 o1p o1n ibdac vdd vss pa_dac

* wire loads, 25 um of Metal2 at 0.2 fF/um from each stage to the next
cw1p o1p vss 5f
cw1n o1n vss 5f
cw2p o2p vss 5f
cw2n o2n vss 5f

.ends postamp
