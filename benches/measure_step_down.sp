* step-down figures over whole clock periods in the last third of the run
* expects VBAT fed by source vbat, the load of 10 ua on VX1, and the column clock at xpmu.ck
.control
run
let tend = time[length(time) - 1]
let tsettle = 2*tend/3
let vdd_set = @vbat[dc]
let ck_over = v(xpmu.ck) - v(VX1)/2
let vx1_end = v(VX1)[length(time) - 1]
echo "vx1_end_v = $&vx1_end"

* rising edges after settling; a failed meas keeps an old value, so nothing is measured without them
let n = length(time)
let high = ck_over gt 0
let up = (high[1,n-1] gt high[0,n-2])*(time[1,n-1] gt tsettle)
let edges = floor(mean(up)*length(up) + 0.5)
if edges < 3
  echo "only $&edges rising CK edges after settling, so no step-down figures"
else
  meas tran t_start when ck_over=0 rise=1 td=$&tsettle
  meas tran t_second when ck_over=0 rise=2 td=$&tsettle
  meas tran t_stop when ck_over=0 rise=last
  let period = t_second - t_start
  let count = floor((t_stop - t_start)/period + 0.5)
  let p_in = v(VBAT)*(-i(vbat))
  let p_out = v(VX1)*10u
  meas tran p_in_avg avg p_in from=$&t_start to=$&t_stop
  meas tran p_out_avg avg p_out from=$&t_start to=$&t_stop
  meas tran vx1_avg avg v(VX1) from=$&t_start to=$&t_stop
  meas tran ibat_avg avg i(vbat) from=$&t_start to=$&t_stop
  meas tran vbat_avg avg v(VBAT) from=$&t_start to=$&t_stop
  * drift between the two halves of the window, each of whole periods, to tell a settled ladder from a sliding one
  let t_half = t_start + floor(count/2)*period
  meas tran vx1_early avg v(VX1) from=$&t_start to=$&t_half
  meas tran vx1_late avg v(VX1) from=$&t_half to=$&t_stop
  let span2 = v(xpmu.X2)
  let span3 = v(xpmu.X3) - v(VX1)
  let span4 = v(xpmu.X4) - v(xpmu.X2)
  let span5 = v(xpmu.X5) - v(xpmu.X3)
  let span6 = v(VBAT) - v(xpmu.X4)
  meas tran s2 max span2 from=$&t_start to=$&t_stop
  meas tran s3 max span3 from=$&t_start to=$&t_stop
  meas tran s4 max span4 from=$&t_start to=$&t_stop
  meas tran s5 max span5 from=$&t_start to=$&t_stop
  meas tran s6 max span6 from=$&t_start to=$&t_stop
  let eff = 100*p_out_avg/p_in_avg
  let f_khz = 1e-3/period
  let ideal_in = 10u*vbat_avg/6
  let drop_loss_uw = 1e6*(ideal_in - p_out_avg)
  let overhead_loss_uw = 1e6*(p_in_avg - ideal_in)
  let ibat_ua = -1e6*ibat_avg
  let ratio = 100*vx1_avg/(vdd_set/6)
  echo "periods = $&count"
  echo "f_khz = $&f_khz"
  echo "efficiency_pct = $&eff"
  echo "vx1_mean_v = $&vx1_avg"
  echo "vx1_ratio_pct = $&ratio"
  echo "vx1_early_v = $&vx1_early"
  echo "vx1_late_v = $&vx1_late"
  echo "ibat_ua = $&ibat_ua"
  echo "span2_v = $&s2"
  echo "span3_v = $&s3"
  echo "span4_v = $&s4"
  echo "span5_v = $&s5"
  echo "span6_v = $&s6"
  echo "drop_loss_uw = $&drop_loss_uw"
  echo "overhead_loss_uw = $&overhead_loss_uw"
end
rusage all
.endc
