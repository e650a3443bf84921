start-up: 0 to 4.0 v battery ramp in 50 us, reset released at the end of the ramp, 10 ua load behind load_en
.param ovr = 1 sel = 15 awake = 1 act = 15 hrv = 15
.include pmu_harness.sp

* battery ramp and reset
vbat bat_s 0 pwl(0 0 50u {vdd})
rbat bat_s VBAT 20
vrst RSTN_S 0 pwl(0 0 50u 0 50.5u {vd0})

* the system's load behind its power gate
* 62 kohm draws 10 ua at the settled v_x1 of the top clock
xgate VX1 LOAD_EN LOAD 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rload LOAD 0 62k

.save v(VX1) v(VBAT) v(LOAD_EN) v(xpmu.X4) v(xpmu.xladder.xa.xs4.pn) v(xpmu.xladder.xa.xs4.pp)
.tran 10n 280u

.control
run
meas tran t_load when v(LOAD_EN)=0.6 rise=1
* slice 4 of column a switches once its gate drives cross the middle of D4 both ways; the
* first 10 us are skipped, where every rail is still within a few hundred millivolts of ground
let mid4 = (v(VBAT) + v(xpmu.X4))/2
let pn_over = v(xpmu.xladder.xa.xs4.pn) - mid4
let pp_over = v(xpmu.xladder.xa.xs4.pp) - mid4
meas tran t_pn when pn_over=0 rise=1 td=10u
meas tran t_pp when pp_over=0 fall=1 td=10u
let t_top = t_pn
if t_pp gt t_pn
  let t_top = t_pp
end
meas tran vx1_settled avg v(VX1) from=270u to=280u
meas tran vx1_at avg v(VX1) from=248u to=250u
let load_en_us = 1e6*(t_load - 50u)
let clock_start_us = 1e6*t_top
let settle_error_pct = 100*abs(vx1_at - vx1_settled)/vx1_settled
echo "load_en_us = $&load_en_us"
echo "clock_start_us = $&clock_start_us"
echo "vx1_settled_v = $&vx1_settled"
if load_en_us lt 100
  echo "settle_error_pct = $&settle_error_pct"
else
  echo "load_en did not rise within 100 us of the end of the ramp, so no settling figure"
end
.endc
.end
