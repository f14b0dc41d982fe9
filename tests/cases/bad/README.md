Cells that must not build, for tests/20_bad_input.tcl: a folder without a CDL,
a width the row template cannot take, a pin the CDL does not have, and a
broken occam_row__inv_1 that fails half-way (what was built must survive).
