* netlist stand-in for the fit-only tests
* lectia_ota
* lectia_feedback
* lectia_gainsw
