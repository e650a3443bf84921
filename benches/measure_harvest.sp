* harvest figures over whole clock periods in the last third of the run
* expects VBAT fed by source vbat, the fuel cell source vcell on VX1, and the column clock at xpmu.ck
.control
run
let tend = time[length(time) - 1]
let tsettle = 2*tend/3
let ck_over = v(xpmu.ck) - v(VX1)/2
meas tran t_start when ck_over=0 rise=1 td=$&tsettle
meas tran t_second when ck_over=0 rise=2 td=$&tsettle
meas tran t_stop when ck_over=0 rise=last
let period = t_second - t_start
let count = floor((t_stop - t_start)/period + 0.5)
meas tran ibat_avg avg i(vbat) from=$&t_start to=$&t_stop
meas tran icell_avg avg i(vcell) from=$&t_start to=$&t_stop
meas tran vx1_avg avg v(VX1) from=$&t_start to=$&t_stop
let ibat_charge_na = 1e9*ibat_avg
let icell_ua = -1e6*icell_avg
let f_khz = 1e-3/period
echo "periods = $&count"
echo "f_khz = $&f_khz"
echo "ibat_charge_na = $&ibat_charge_na"
echo "icell_ua = $&icell_ua"
echo "vx1_mean_v = $&vx1_avg"
rusage all
.endc
