* solver settings for whole-circuit runs in ci
* bypass and reltol 3e-3 halve the run time; the tolerances target of the makefile runs
* main, droop and the ramp again without this file and compares the figures
.option klu bypass=1 reltol=3e-3
