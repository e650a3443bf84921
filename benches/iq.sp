standby: whole circuit, no load, lowest clock, battery current over three periods after settling
.param ovr = 1 sel = 0 awake = 0 act = 15 hrv = 15
.param v1_settled = {vdd/6}
.include solver.sp
.include pmu_harness.sp
.include settle.sp

vbat bat_s 0 {vdd}
rbat bat_s VBAT 20
vrst RSTN_S 0 pwl(0 {vd0} 50n {vd0} 60n 0 0.2u 0 0.25u {vd0})

.save v(VX1) v(xpmu.ck) i(vbat)

.control
* code 0's period spans a decade over supply and corner, so the window grows
* until three whole periods follow start-up and one discarded period
let windows = vector(3)
let windows[0] = 10e-3
let windows[1] = 40e-3
let windows[2] = 160e-3
let found = 0
let k = 0
while k < 3
  if found = 0
    let tstop = windows[k]
    let tmax = tstop/2000
    tran $&tmax $&tstop 0 $&tmax
    let ck_over = v(xpmu.ck) - v(VX1)/2
    let t_start = 0
    let t_stop = 0
    meas tran t_start when ck_over=0 rise=2
    meas tran t_stop when ck_over=0 rise=5
    if t_stop > t_start
      if t_start > 0
        let found = 1
      end
    end
  end
  let k = k + 1
end
if found = 1
  meas tran ibat_avg avg i(vbat) from=$&t_start to=$&t_stop
  let ibat_na = -1e9*ibat_avg
  let f_hz = 3/(t_stop - t_start)
  let window_ms = 1e3*tstop
  echo "window_ms = $&window_ms"
  echo "f_lowest_hz = $&f_hz"
  echo "ibat_na = $&ibat_na"
else
  echo "fewer than five clock edges in the longest window, so no standby figure"
end
rusage all
.endc
.end
