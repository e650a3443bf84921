step-down efficiency at one clock code, 10 ua load, settled
* the search command sets sel, v1_settled and tstop
.param ovr = 1 awake = 1 act = 15 hrv = 15
.include solver.sp
.include step_down.sp
.end
