# Interpolator input levels

## What failed

The first interpolator slowed its inputs with a series rppd and a cap_cmim alone, which passes the
bench common mode straight to the mixer gates. It was sized for clocks swinging from vdd - 0.4 V to
vdd. The lane bench drives I and Q from 0 to vdd, which puts the mixer gates near vdd/2. The pair
sources then sit near 0.1 V, and the sign switch, the select switch and the unit current source
have no room below them.

## Cause

The bench clock levels were not part of the fixed interface, and the lane bench chose full-swing
clocks.

## Fix

Each input is now divided towards vdd before the filter capacitor (6 kOhm from the pin, 4 kOhm to
vdd). The mixer sees 0.4 of the bench swing around vdd - 0.24 V, and the divider's 2.4 kOhm with
54 fF and the mixer gates gives the 200 ps filter. The dividers draw 0.24 mA from vdd in each
interpolator, which still fits the 3.0 mA budget of the pair (2.75 mA at tt).

## Run

The clock sources of benches/lane.py, then the pi bench at all four corners with 0 to vdd clocks.
