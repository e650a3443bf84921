standby: whole circuit, no load, lowest clock, battery current over one window from t = 0
* the command bench sets tstop
.param ovr = 1 sel = 0 awake = 0 act = 15 hrv = 15
.param v1_settled = {vdd/6}
.param tstop = 20e-3
.include pmu_harness.sp
.include settle.sp

vbat bat_s 0 {vdd}
rbat bat_s VBAT 20
vrst RSTN_S 0 pwl(0 {vd0} 50n {vd0} 60n 0 0.2u 0 0.25u {vd0})

.save v(VX1) v(xpmu.ck) i(vbat)
.csparam tstop = {tstop}

.control
let tmax = tstop/2000
tran $&tmax $&tstop 0 $&tmax
let ck_over = v(xpmu.ck) - v(VX1)/2
let n = length(time)
let high = ck_over gt 0
let up = high[1,n-1] gt high[0,n-2]
let edges = floor(mean(up)*length(up) + 0.5)
echo "rising_edges = $&edges"

* rising edges, at most 40 of them listed
let listed = edges
if listed > 40
  let listed = 40
end
let k = 1
while k <= listed
  meas tran t_edge when ck_over=0 rise=$&k
  echo "edge_$&k = $&t_edge"
  let k = k + 1
end

* one start-up period is discarded, then three whole periods from the second to the fifth edge
if edges >= 5
  meas tran t_second when ck_over=0 rise=2
  meas tran t_fifth when ck_over=0 rise=5
  meas tran ibat_avg avg i(vbat) from=$&t_second to=$&t_fifth
  let ibat_na = -1e9*ibat_avg
  echo "ibat_na = $&ibat_na"
end
rusage all
.endc
.end
