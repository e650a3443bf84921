xgood: v_x1 threshold of the static detector

.param t_ramp = 10m
.param v_rung = {vdd/6}

* battery and rungs, v_x1 ramped down to half a rung and back, then a collapse to a tenth
* of a rung in 10 us, as under an overload with the clock stopped
vbat bat_src 0 {vdd}
rbat bat_src vbat 10
vx1 x1_src 0 pwl(0 {v_rung} 0.5m {v_rung} {0.5m+t_ramp} {0.5*v_rung} {1m+t_ramp} {0.5*v_rung} {1m+2*t_ramp} {v_rung}
+ {1.5m+2*t_ramp} {v_rung} {1.51m+2*t_ramp} {0.1*v_rung} {1.7m+2*t_ramp} {0.1*v_rung})
rx1 x1_src x1 1k
cx1 x1 0 167p
* x2 sags 1.65 times as far as v_x1, as on a loaded ladder, so the detector sees its own
* supply fall with the rung it watches. the collapsed ladder of the overload run kept x2
* near a rung, which is its floor here.
bx2 x2_src 0 v = max({2*v_rung} - 1.65*({v_rung} - v(x1_src)), {v_rung})
rx2 x2_src x2 1k
cx2 x2 0 167p

* reference and controls, no clock
vref vref_src 0 {vref}
rref vref_src vref 10k
vckin ck_src 0 {2*vdd/6}
xckb ck_src 0 0 x2 x2 ckb sky130_fd_sc_hd__inv_1
vrst rst_src 0 {2*vdd/6}
rrst rst_src rstn 1k

xdut vbat x1 x2 0 vref ckb rstn low xgood bod
clow low 0 10f
cxgood xgood 0 10f

* seed the operating point, because res_xhigh_po can lead newton to hundreds
* of volts from a cold start
.nodeset v(xdut.tap_good)={0.108333*vdd} v(xdut.tap_release)={0.176471*vdd}
.nodeset v(xdut.tap_trip)={0.193548*vdd} v(xdut.div1)={0.395161*vdd}
.nodeset v(xdut.div2)={0.596774*vdd} v(xdut.div3)={0.798387*vdd}
.nodeset v(xdut.vref_local)={vref}

.csparam rung = {vdd/6}

.save v(x1) v(x2) v(xgood)

.control
tran 10u 21.7m 0 10u

* xgood must start high, fall once on the way down and rise once on the way up
meas tran xgood_start find v(xgood) at=0.4m
meas tran x2_start find v(x2) at=0.4m
let t_last = time[length(time)-1]
let fallen = (v(xgood) lt 0.5*v(x2)) * (time gt 0.5m) * (time lt 10.5m)
let risen = (v(xgood) gt 0.5*v(x2)) * (time gt 11m)
let t_fall = t_last - vecmax(fallen*(t_last - time))
let t_rise = t_last - vecmax(risen*(t_last - time))
if xgood_start gt 0.5*x2_start
  if t_fall lt t_last
    meas tran v_fall find v(x1) at=t_fall
    echo "xgood_fall_v = $&v_fall"
    let xgood_ratio = v_fall/rung
    echo "xgood_ratio = $&xgood_ratio"
    if t_rise lt t_last
      meas tran v_rise find v(x1) at=t_rise
      echo "xgood_rise_v = $&v_rise"
    end

    * collapse: delay from v_x1 crossing the measured threshold to xgood falling
    meas tran t_cross when v(x1)=$&v_fall fall=1 td=21.4m
    let gone = (v(xgood) lt 0.5*v(x2)) * (time gt 21.4m)
    let t_gone = t_last - vecmax(gone*(t_last - time))
    if t_gone lt t_last
      let xgood_delay_us = 1e6*(t_gone - t_cross)
      echo "xgood_delay_us = $&xgood_delay_us"
    else
      echo "xgood did not fall within 200 us of the collapse"
    end
  end
end
.endc
.end
