"""The 16-transition energy bench (issue 3).

One ngspice process per corner loads the models once and runs, on every
two-input cell's extracted R+C netlist (and on the kit's XOR2/XNOR2 netlists,
read in place from $PDK_ROOT), all 4 x 4 two-vector transitions.  Each
transition is one transient:

    0 .. T_HOLD       settle in the from-state (DC operating point, then held)
    T_HOLD            inputs that change ramp linearly to the to-state
    T_HOLD .. +WINDOW energy drawn from VDD (and VPC where a cell uses it) is
                      integrated; the output is sampled at the window's end.

Modules: cells (which cells, how they connect), deck (the ngspice deck),
results (collect, CSV, checks), run (`python -m zaffre.energy`)."""
