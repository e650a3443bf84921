load step at the active code: 0 to 10 ua from settled unloaded rungs, v_x1 must settle
.param ovr = 1 sel = 10 awake = 1 act = 10 hrv = 15
.param v1_settled = {vdd/6}
.include pmu_harness.sp
.include settle.sp

vbat bat_s 0 {vdd}
rbat bat_s VBAT 20
vrst RSTN_S 0 pwl(0 0 0.2u 0 0.25u {vd0})
iload VX1 0 pwl(0 0 20u 0 20.1u 10u)

.save v(VX1) v(xpmu.ck)
.tran 10n 200u

.control
run
let ck_over = v(xpmu.ck) - v(VX1)/2
meas tran t_start when ck_over=0 rise=1 td=160u
meas tran t_stop when ck_over=0 rise=last
meas tran vx1_after avg v(VX1) from=$&t_start to=$&t_stop
meas tran vx1_min min v(VX1) from=20u
meas tran f_ck when ck_over=0 rise=2 td=160u
let f_khz = 1e-3/(f_ck - t_start)
echo "f_khz = $&f_khz"
echo "vx1_after_v = $&vx1_after"
echo "vx1_min_v = $&vx1_min"
.endc
.end
