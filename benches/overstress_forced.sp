device voltages: every clock converter forced into a given state, settled rungs, 10 ua load, top clock, every node saved
* the command bench sets tstop_run and pattern; no .save line, so every node voltage is written
.param ovr = 1 sel = 15 awake = 1 act = 15 hrv = 15
.param v1_settled = {0.96*vdd/6}
.include forced_states.sp
.include solver.sp
.include pmu_harness.sp
.include settle.sp

vbat bat_s 0 {vdd}
rbat bat_s VBAT 20
iload VX1 0 10u
vrst RSTN_S 0 pwl(0 0 0.2u 0 0.25u {vd0})
.csparam tstop_run = {tstop_run}

.control
tran 1n $&tstop_run
listing e > expanded.txt
write overstress.raw
rusage all
.endc
