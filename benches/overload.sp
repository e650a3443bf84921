overload: 30 ua behind load_en from settled rungs in operational, xgood must clear the load
.param ovr = 0 sel = 15 awake = 1 act = 15 hrv = 15
.param v1_settled = {vdd/6}
.include solver.sp
.include pmu_harness.sp
.include settle.sp

vbat bat_s 0 {vdd}
rbat bat_s VBAT 20
vrst RSTN_S 0 pwl(0 {vd0} 50n {vd0} 60n 0 0.2u 0 0.25u {vd0})

* the system's load behind its power gate, 30 ua at 0.6 v
* the controller picks the code, so act is the corner's active code (--at act=N)
xgate VX1 LOAD_EN LOAD 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rload LOAD 0 20k

.save v(VX1) v(VBAT) v(LOAD_EN) v(xpmu.X2) v(xpmu.X3) v(xpmu.X4) v(xpmu.X5) v(xpmu.XGOOD)
.tran 10n 60u

.control
run
* edges are measured only where the signal crossed, so a missing one leaves a plain message
let d0_mid = 0.5*v(xpmu.X2)[0]
meas tran load_max max v(LOAD_EN) from=1u
meas tran xgood_min min v(xpmu.XGOOD) from=1u
meas tran vx1_min min v(VX1) from=1u
meas tran vx1_end avg v(VX1) from=50u to=60u
echo "vx1_min_v = $&vx1_min"
echo "vx1_end_v = $&vx1_end"
if load_max > d0_mid
  meas tran t_on when v(LOAD_EN)=$&d0_mid rise=1 td=1u
  let load_on_us = 1e6*t_on
  echo "load_on_us = $&load_on_us"
  if xgood_min < d0_mid
    meas tran t_bad when v(xpmu.XGOOD)=$&d0_mid fall=1 td=$&t_on
    meas tran t_off when v(LOAD_EN)=$&d0_mid fall=1 td=$&t_on
    let span6 = v(VBAT) - v(xpmu.X4)
    let span5 = v(xpmu.X5) - v(xpmu.X3)
    meas tran s6 max span6 from=$&t_on
    meas tran s5 max span5 from=$&t_on
    let xgood_lag_ns = 1e9*(t_off - t_bad)
    let clear_us = 1e6*(t_off - t_on)
    echo "clear_us = $&clear_us"
    echo "xgood_lag_ns = $&xgood_lag_ns"
    echo "span6_max_v = $&s6"
    echo "span5_max_v = $&s5"
    let vx1_back = v(VX1) - 0.9*v(VBAT)[0]/6
    meas tran vx1_after max vx1_back from=$&t_off
    if vx1_after > 0
      meas tran t_back when vx1_back=0 rise=1 td=$&t_off
      let recover_us = 1e6*(t_back - t_off)
      echo "recover_us = $&recover_us"
    else
      echo "v_x1 did not come back to 0.9 vbat/6 after load_en fell"
    end
  else
    echo "xgood never fell, so the load stayed on"
  end
else
  echo "load_en never rose"
end
rusage all
.endc
.end
