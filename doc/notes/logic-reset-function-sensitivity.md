# Logic: reset test found unknown interpolator pins

After the CDR took the rate parameter, `make logic-reset` printed `reset_unknowns = 20`. Units 0
and 15 of pi_data_sel, all of pi_edge_sel and the signs went to x after reset was released, while
the code and the phase registers were known.

Cause: the AND-OR select of the new pin images was written as a function that read take_early,
take_late and take_rest from the module instead of taking them as arguments. Icarus re-evaluates
a continuous assignment only when the function's arguments change, so the select kept the value
it had before reset. Verilator and synthesis read it as intended.

Fix: the select is written out in the assignments, with no function around it. Both reset tests
print `reset_unknowns = 0`.
