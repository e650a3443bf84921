* whole circuit stepping down into a 10 ua load from settled rungs
* the including deck sets ovr, sel, awake, act, hrv, v1_settled and tstop
.include pmu_harness.sp
.include settle.sp

* battery and load
vbat bat_s 0 {vdd}
rbat bat_s VBAT 20
iload VX1 0 10u
vrst RSTN_S 0 pwl(0 0 0.2u 0 0.25u {vd0})

.save v(VX1) v(VBAT) v(xpmu.X2) v(xpmu.X3) v(xpmu.X4) v(xpmu.X5) v(xpmu.ck) i(vbat)
.tran 10n {tstop}

.include measure_step_down.sp
