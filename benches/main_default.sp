main function under the default tolerances: whole circuit, 10 ua load at the top clock, settled
.param ovr = 1 sel = 15 awake = 1 act = 15 hrv = 15
.param v1_settled = {0.96*vdd/6} tstop = 20u
.include step_down.sp
.end
