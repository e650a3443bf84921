start-up with every clock converter forced into a given state, settled rungs, 10 ua load, top clock
* signoff sets pattern (--at pattern=N)
.param ovr = 1 sel = 15 awake = 1 act = 15 hrv = 15
.param v1_settled = {0.96*vdd/6} tstop = 20u
.include solver.sp
.include step_down.sp
.include forced_states.sp
.end
