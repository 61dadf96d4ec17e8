# Clock sweep lost a code on its window's ends

The first 3.2 Gb/s lane bench on the model's codes stopped in its block runs with "no code 51
rising crossing between 50.150 and 51.400 ns". The code sweep read each code's crossings in the
last period of its hold, a window exactly one period long. Code 51's rising crossings of the
cml2cmos output fell at 50.150 and 51.401 ns, on both ends of that window, so neither was inside.
The sweep steps 9.8 ps a code and moves the crossings across the window's fixed phase, so some
code of a quadrant can always land there. The earlier run at the same corner had D0 and D2 on
the data clock in place of their clock pins' capacitance and missed the ends by chance.

The window now spans one and a half periods and the last crossing in it is taken. That crossing
lies in the same last period of the hold as before, so the settling time is unchanged, and a run
that found its crossings before gives the same instants.
