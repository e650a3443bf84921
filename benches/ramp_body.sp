* start-up circuit shared by the settled reference (settled = 1) and the ramp from zero (settled = 0)
* the including deck sets settled, and the command bench adds the solver settings or leaves them out
.param ovr = 1 sel = 15 awake = 1 act = 15 hrv = 15
.param v1_settled = {0.93*vdd/6}
.include pmu_harness.sp
.include settle.sp
.param ic_scale = {settled}

* battery: steady in the settled run, ramped from zero in the start-up run
.param t_ramp = 50e-6
vbat bat_s 0 pwl(0 {settled*vdd} {t_ramp} {vdd})
rbat bat_s VBAT 20

* reset: released after 0.2 us in the settled run, and at the end of the ramp in the start-up run
.param t_reset = {settled*0.2e-6 + (1 - settled)*t_ramp}
vrst RSTN_S 0 pwl(0 0 {t_reset} 0 {t_reset + 0.5e-6} {vd0})

* the system's load behind its power gate, 62 kohm for 10 ua at the settled v_x1 of the top clock
* in the settled run a d0-level source drives the gate, so the load is on from the start
xgate VX1 GATE LOAD 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rload LOAD 0 62k
rgate_en LOAD_EN GATE {1 + settled*1e12}
vgate gate_s 0 {vd0}
rgate_s gate_s GATE {1k + (1 - settled)*1e12}

.save v(VX1) v(VBAT) v(LOAD_EN) v(xpmu.X4) v(xpmu.xladder.xa.xs4_pn) v(xpmu.xladder.xa.xs4_pp)
.save v(MODE0) v(MODE1) v(BOD_LOW) v(xpmu.XGOOD)
