start-up: 0 to 4.0 v battery ramp in 50 us, reset released at its end, 10 ua load behind load_en
.param settled = 0
.include ramp_body.sp

.control
tran 10n 252u
let vbat_start = v(VBAT)[0]
echo "vbat_start_v = $&vbat_start"
let vbat_end = v(VBAT)[length(time) - 1]
let d0_mid = vbat_end/6

* each edge is measured only where it crossed, since a failed meas keeps an old value
meas tran load_en_max max v(LOAD_EN)
if load_en_max > d0_mid
  meas tran t_load when v(LOAD_EN)=$&d0_mid rise=1
  let load_en_us = 1e6*(t_load - 50u)
  echo "load_en_us = $&load_en_us"
else
  echo "load_en never rose"
end

* slice 4 of column a: both of its switch gates cross the midpoint of x4 and vbat
let mid4 = (v(VBAT) + v(xpmu.X4))/2
let pn_over = v(xpmu.xladder.xa.xs4_pn) - mid4
let pp_over = v(xpmu.xladder.xa.xs4_pp) - mid4
meas tran pn_high max pn_over from=10u
meas tran pp_low min pp_over from=10u
let switched = 0
if pn_high > 0
  if pp_low < 0
    let switched = 1
  end
end
if switched = 1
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

meas tran vx1_at avg v(VX1) from=248u to=250u
echo "vx1_at_250us_v = $&vx1_at"
meas tran vx1_before avg v(VX1) from=238u to=240u
echo "vx1_at_240us_v = $&vx1_before"

* controller state at the end, for a load_en that never rose
let last = length(time) - 1
let mode0_end = v(MODE0)[last]
let mode1_end = v(MODE1)[last]
let bod_low_end = v(BOD_LOW)[last]
let xgood_end = v(xpmu.XGOOD)[last]
echo "mode0_end_v = $&mode0_end"
echo "mode1_end_v = $&mode1_end"
echo "bod_low_end_v = $&bod_low_end"
echo "xgood_end_v = $&xgood_end"
rusage all
.endc
.end
