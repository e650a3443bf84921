* start-up after a settled run of the same circuit, load and code; the including deck sets the solver
.param ovr = 1 sel = 15 awake = 1 act = 15 hrv = 15
.param v1_settled = {0.93*vdd/6}
.param settled = 1
.include pmu_harness.sp
.include settle.sp
.param ic_scale = {settled}

* battery: steady in the settled run, ramped from zero in the start-up run
.param t_ramp = 50e-6
vbat bat_s 0 pwl(0 {settled*vdd} {t_ramp} {vdd})
rbat bat_s VBAT 20

* reset: released after 0.2 us in the settled run, at the end of the ramp in the start-up run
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

.control
* settled reference
tran 10n 20u
meas tran vx1_ref avg v(VX1) from=15u to=20u
set vx1_ref_v = $&vx1_ref
echo "vx1_settled_v = $&vx1_ref"

* start-up from zero
alterparam settled = 0
reset
tran 10n 252u
let vx1_settled = $vx1_ref_v
* half of d0 at 4.0 v
let d0_mid = 0.65

* load_en and slice 4 are measured only where they crossed, so a missing
* edge leaves a plain message and never voids the other figures
meas tran load_en_max max v(LOAD_EN)
let load_en_us = 1e6
if load_en_max > d0_mid
  meas tran t_load when v(LOAD_EN)=$&d0_mid rise=1
  let load_en_us = 1e6*(t_load - 50u)
  echo "load_en_us = $&load_en_us"
else
  echo "load_en never rose"
end

let mid4 = (v(VBAT) + v(xpmu.X4))/2
let pn_over = v(xpmu.xladder.xa.xs4_pn) - mid4
let pp_over = v(xpmu.xladder.xa.xs4_pp) - mid4
meas tran pn_high max pn_over from=10u
meas tran pp_low min pp_over from=10u
if pn_high > 0
  if pp_low < 0
    meas tran t_pn when pn_over=0 rise=1 td=10u
    meas tran t_pp when pp_over=0 fall=1 td=10u
    let t_top = t_pn
    if t_pp > t_pn
      let t_top = t_pp
    end
    let clock_start_us = 1e6*t_top
    echo "clock_start_us = $&clock_start_us"
  else
    echo "slice 4 never switched"
  end
else
  echo "slice 4 never switched"
end

meas tran vx1_at avg v(VX1) from=248u to=250u
echo "vx1_at_250us_v = $&vx1_at"
if load_en_us < 100
  let settle_error_pct = 100*abs(vx1_at - vx1_settled)/vx1_settled
  echo "settle_error_pct = $&settle_error_pct"
else
  echo "load_en did not rise within 100 us of the end of the ramp, so no settling figure"
end
rusage all
.endc
