standby: whole circuit, no load, lowest clock, battery current over three periods after settling
.param ovr = 1 sel = 0 awake = 0 act = 15 hrv = 15
.param v1_settled = {vdd/6}
.include pmu_harness.sp
.include settle.sp

vbat bat_s 0 {vdd}
rbat bat_s VBAT 20
vrst RSTN_S 0 pwl(0 0 0.2u 0 0.25u {vd0})

.save v(VX1) v(xpmu.ck) i(vbat)
.tran 1u 80m

.control
run
let ck_over = v(xpmu.ck) - v(VX1)/2
meas tran t_start when ck_over=0 rise=2
meas tran t_stop when ck_over=0 rise=5
meas tran ibat_avg avg i(vbat) from=$&t_start to=$&t_stop
let ibat_na = -1e9*ibat_avg
let f_hz = 3/(t_stop - t_start)
echo "f_lowest_hz = $&f_hz"
echo "ibat_na = $&ibat_na"
.endc
.end
