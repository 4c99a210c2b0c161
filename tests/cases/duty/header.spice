* header stand-in for the duty tests: the supply alone, no kit models
.param vdd=1.2
