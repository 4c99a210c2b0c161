* netlist stand-in for the fit-only tests
