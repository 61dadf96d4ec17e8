# Shot noise from a resistor read 9 % high

## What failed
The first shot-noise source in the noise bench was a plain resistor of 2kT/(qI), 5.17 kOhm for 10 uA at 27 C, whose thermal noise a voltage-controlled current source with gm = 1/R copied into the photodiode node. To hold it at 27 C at every corner the resistor had `temp=27` on its instance line. On a test deck its noise current read 1.869 pA/sqrt(Hz) at -40, 27 and 85 C, against 1.790 for 2qI, so 9 % high in power.

## Cause
ngspice-45 took the instance temperature of a plain resistor as 27 C above the nominal temperature in its noise, not as an absolute one. `temp=0` gave exactly 2qI (300.15 K) and `temp=27` gave 327.15 K. Without `temp`, the resistor followed the corner temperature, and an expression in `temper` for its value made it noiseless.

## Fix
The shot noise now comes from a plain diode, whose shot noise is 2q times its current whatever the temperature. An ideal current source holds the diode at 10 uA, a 1 uF capacitor and a zero-volt source carry its noise current, and a current-controlled source copies that current into the photodiode node with no DC part. On the test deck it reads 1.790 pA/sqrt(Hz) at -40, 27 and 85 C, flat from 100 kHz to 2 GHz.

## Runs
A test deck with each source alone driving a 1 Ohm noiseless load, at -40, 27 and 85 C, and the noise bench at tt with and without the source (0.5066 and 0.5131 uA rms).
