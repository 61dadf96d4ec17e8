# Training plot: unknown sequencer state

After the calibration gained its check state (15), `make training-plot` stopped with a TypeError in
`shade_steps`, because state 15 belonged to none of the plot's step groups and the shading got no
step for it.

Fix: state 15 joins the compute group (10, 15, 11), as in the step table of `doc/logic.md`. The
plot's title now takes the netlists behind the parameter set from the set's own header line, where
it had named schematic block runs after the sets came from the extracted TIA.
