bod: brown-out trip and release on a 2 mV battery staircase

* timing, one decision a step
.param step = 5u
.param dv = 2m
.param steps = 70
.param t_rise = 10u
.param t_top = {t_rise + steps*step}
.param t_fall = {t_top + 150u}
.param t_end = {t_fall + steps*step + 5u}

* staircases, each a ramp less a sawtooth of one step a period
.param v_low = 3.33
.param v_high = {v_low + steps*dv}
.param v_start = 3.17
.param v_stop = {v_start - steps*dv}

* battery
vramp bat_ramp 0 pwl(0 {v_low} {t_rise} {v_low} {t_top} {v_high} {t_top+50u} {v_start} {t_fall} {v_start} {t_fall+steps*step} {v_stop})
vup bat_ramp bat_up pulse(0 {dv} {t_rise} {step-10n} 10n 0 {step} {steps})
vdown bat_src bat_up pulse(0 {-dv} {t_fall} {step-10n} 10n 0 {step} {steps})
rbat bat_src vbat 10

* rungs follow the battery
vx1ramp x1_ramp 0 pwl(0 {v_low/6} {t_rise} {v_low/6} {t_top} {v_high/6} {t_top+50u} {v_start/6} {t_fall} {v_start/6} {t_fall+steps*step} {v_stop/6})
vx1up x1_ramp x1_up pulse(0 {dv/6} {t_rise} {step-10n} 10n 0 {step} {steps})
vx1down x1_src x1_up pulse(0 {-dv/6} {t_fall} {step-10n} 10n 0 {step} {steps})
rx1 x1_src x1 1k
cx1 x1 0 167p
vx2ramp x2_ramp 0 pwl(0 {v_low/3} {t_rise} {v_low/3} {t_top} {v_high/3} {t_top+50u} {v_start/3} {t_fall} {v_start/3} {t_fall+steps*step} {v_stop/3})
vx2up x2_ramp x2_up pulse(0 {dv/3} {t_rise} {step-10n} 10n 0 {step} {steps})
vx2down x2_src x2_up pulse(0 {-dv/3} {t_fall} {step-10n} 10n 0 {step} {steps})
rx2 x2_src x2 1k
cx2 x2 0 167p

* reference
vref vref_src 0 {vref}
rref vref_src vref 10k

* clock, a rising edge 3.5 us into every step and none between the staircases
vckhigh ck_high 0 {v_low/3}
vckup ck_mid ck_high pulse(0 {-v_low/3} {t_rise+3.5u} 20n 20n 1u {step} {steps})
vckdown ck_src ck_mid pulse(0 {-v_low/3} {t_fall+3.5u} 20n 20n 1u {step} {steps})
xckb ck_src 0 0 x2 x2 ckb sky130_fd_sc_hd__inv_1

* reset at the start
vrst rst_src 0 pwl(0 0 2u 0 2.02u {v_low/3})
rrst rst_src rstn 1k

xdut vbat x1 x2 0 vref ckb rstn low xgood bod
clow low 0 10f
cxgood xgood 0 10f

.csparam t_top = {t_top}
.csparam t_end = {t_end}

.save v(bat_src) v(x2) v(low)

* seed the operating point, because res_xhigh_po can lead newton to hundreds
* of volts from a cold start
.nodeset v(xdut.tap_good)={0.108333*v_low} v(xdut.tap_release)={0.176471*v_low}
.nodeset v(xdut.tap_trip)={0.193548*v_low} v(xdut.div1)={0.395161*v_low}
.nodeset v(xdut.div2)={0.596774*v_low} v(xdut.div3)={0.798387*v_low}
.nodeset v(xdut.vref_local)={vref}

* the decisions resolve a fraction of a millivolt at the taps
.options reltol=1e-4

.control
* steps longer than 500 ns let the latches flip on a wrong newton solution
tran 500n $&t_end

meas tran low_reset find v(low) at=8u
meas tran x2_reset find v(x2) at=8u
if low_reset gt 0.5*x2_reset
  echo "low_after_reset = 1"
else
  echo "low_after_reset = 0"
end

* first transition of each staircase, none if low did not start it in the
* opposite state
meas tran low_rise_start find v(low) at=10u
meas tran low_fall_start find v(low) at=$&t_top
let t_last = time[length(time)-1]
let released = (v(low) lt 0.5*v(x2)) * (time gt 10u) * (time lt t_top)
let tripped = (v(low) gt 0.5*v(x2)) * (time gt t_top)
let t_release = t_last - vecmax(released*(t_last - time))
let t_trip = t_last - vecmax(tripped*(t_last - time))
if low_rise_start gt 0.5*x2_reset
  if t_release lt t_last
    meas tran v_release find v(bat_src) at=t_release
    echo "release_v = $&v_release"
  end
end
if low_fall_start lt 0.5*x2_reset
  if t_trip lt t_last
    meas tran v_trip find v(bat_src) at=t_trip
    echo "trip_v = $&v_trip"
  end
end
.endc
.end
