# Photodiode bias decap too small against the photodiode

## What failed

The first photodiode bias low-pass was 1.6 kOhm and 23 pF (4 MHz). With it the TIA's bandwidth at
tt fell from 1.79 to 1.72 GHz and the input noise to 2 GHz rose from 0.528 to 0.547 uA rms, more
than the TIA's filtered supply alone explained.

## Cause

The photocurrent now flows from pdbias through the photodiode into the TIA, and above the
low-pass corner pdbias is held only by its decap. The photodiode's 0.5 pF and the decap then
divide the signal that reaches the TIA input by 1 + 0.5/23, which is 0.2 dB. The loss sits in the
high band only, so it lowers the bandwidth against the 1 MHz transimpedance and raises the noise
referred to the input. A 1 MHz zt does not show it.

## Fix

The decap is 45 pF and the resistor 700 Ohm, which keeps the corner near 5 MHz and leaves 0.51 V
across the photodiode at 40 uA at ss_cold. The divider now costs 0.1 dB.

| tt | ideal supply | 1.6 kOhm, 23 pF | 640 Ohm, 57 pF | 700 Ohm, 45 pF |
|---|---|---|---|---|
| transimpedance (dBOhm) | 58.97 | 58.93 | 58.93 | 58.93 |
| bandwidth (GHz) | 1.79 | 1.72 | 1.73 | 1.73 |
| input noise to 2 GHz (uA rms) | 0.528 | 0.547 | 0.540 | 0.541 |

The rest of the change from the ideal supply comes from the TIA's supply filter, which takes
about 30 mV of its headroom. With the filter shorted in a scratch run, the bandwidth at tt was
1.76 GHz and the noise 0.540 uA rms with the 23 pF decap.

## Runs

`signoff sim signoff/quelor.toml tia noise` at tt for each network, and scratch copies of those
decks with the filter resistor shorted and with the ideal supply.
