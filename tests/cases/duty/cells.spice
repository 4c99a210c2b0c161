* netlist stand-in for the duty tests
