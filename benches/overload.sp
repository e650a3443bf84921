overload: 30 ua behind load_en from settled rungs in operational, xgood must clear the load
.param ovr = 0 sel = 15 awake = 1 act = 15 hrv = 15
.param v1_settled = {vdd/6}
.include solver.sp
.include pmu_harness.sp
.include settle.sp

vbat bat_s 0 {vdd}
rbat bat_s VBAT 20
vrst RSTN_S 0 pwl(0 0 0.2u 0 0.25u {vd0})

* the system's load behind its power gate, 30 ua at 0.6 v
xgate VX1 LOAD_EN LOAD 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rload LOAD 0 20k

.save v(VX1) v(VBAT) v(LOAD_EN) v(xpmu.X2) v(xpmu.X3) v(xpmu.X4) v(xpmu.X5) v(xpmu.XGOOD)
.tran 10n 120u

.control
run
meas tran t_on when v(LOAD_EN)=0.6 rise=1
meas tran t_off when v(LOAD_EN)=0.6 fall=1
meas tran t_bad when v(xpmu.XGOOD)=0.6 fall=1
meas tran vx1_min min v(VX1)
let span6 = v(VBAT) - v(xpmu.X4)
let span5 = v(xpmu.X5) - v(xpmu.X3)
meas tran s6 max span6 from=$&t_on
meas tran s5 max span5 from=$&t_on
let floor_v = 0.9*v(VBAT)[0]/6
let vx1_back = v(VX1) - floor_v
meas tran t_back when vx1_back=0 rise=1 td=$&t_off
let load_on_us = 1e6*t_on
let clear_us = 1e6*(t_off - t_on)
let recover_us = 1e6*(t_back - t_off)
let xgood_lag_ns = 1e9*(t_off - t_bad)
echo "load_on_us = $&load_on_us"
echo "clear_us = $&clear_us"
echo "xgood_lag_ns = $&xgood_lag_ns"
echo "vx1_min_v = $&vx1_min"
echo "span6_max_v = $&s6"
echo "span5_max_v = $&s5"
echo "recover_us = $&recover_us"
rusage all
.endc
.end
