"""Simulation, function sign-off and Liberty of the library's cells.

One ngspice process per corner loads the models once and runs every bench of
every cell (see session.py); results land in build/char/<corner>.json."""
