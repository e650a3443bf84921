harvest into the battery at one clock code, fuel cell on v_x1, settled
* the search command sets sel, v1_settled and tstop
.param ovr = 1 awake = 0 act = 15 hrv = 15
.include solver.sp
.include pmu_harness.sp
.include settle.sp

* battery and fuel cell
vbat bat_s 0 {vdd}
rbat bat_s VBAT 20
vcell cell_s 0 0.78
rcell cell_s VX1 8k
vrst RSTN_S 0 pwl(0 0 0.2u 0 0.25u {vd0})

.save v(VX1) v(xpmu.ck) i(vbat) i(vcell)
.tran 10n {tstop}

.include measure_harvest.sp
.end
