bod_ramp: divider taps and comparator gates during a 0 to 4.0 V battery ramp

.param ramp = 50u
.param vfinal = 4.0

* battery and rungs
vbat bat_src 0 pwl(0 0 {ramp} {vfinal})
rbat bat_src vbat 10
vx1 x1_src 0 pwl(0 0 {ramp} {vfinal/6})
rx1 x1_src x1 1k
cx1 x1 0 167p
vx2 x2_src 0 pwl(0 0 {ramp} {2*vfinal/6})
rx2 x2_src x2 1k
cx2 x2 0 167p

* reference, clock and reset, with rstn rising as the ramp ends
vref vref_src 0 {vref}
rref vref_src vref 10k
vck ck_src 0 pulse({2*vfinal/6} 0 5u 20n 20n 1u 10u)
xckb ck_src 0 0 x2 x2 ckb sky130_fd_sc_hd__inv_1
vrst rst_src 0 pwl(0 0 {ramp} 0 {ramp+20n} {2*vfinal/6})
rrst rst_src rstn 1k

xdut vbat x1 x2 0 vref ckb rstn low xgood bod
clow low 0 10f
cxgood xgood 0 10f

.save v(vbat) v(x1) v(xdut.tap_trip) v(xdut.tap_release) v(xdut.tap_good) v(xdut.in_tap) v(xdut.in_ref)

* all nodes start at ground with the sources
.options reltol=1e-4

.control
tran 200n 200u uic

* excess of each tap over its share of the instantaneous battery voltage
let excess_trip = v(xdut.tap_trip) - 0.193548*v(vbat)
let excess_release = v(xdut.tap_release) - 0.176471*v(vbat)
let excess_good = v(xdut.tap_good) - 0.108333*v(vbat)
let worst = vecmax(excess_trip)
if vecmax(excess_release) gt worst
  let worst = vecmax(excess_release)
end
if vecmax(excess_good) gt worst
  let worst = vecmax(excess_good)
end
let tap_excess_mv = 1000*worst
echo "tap_excess_mv = $&tap_excess_mv"

* strongarm inputs and the xgood pair
let gate_max_v = vecmax(v(xdut.in_tap))
if vecmax(v(xdut.in_ref)) gt gate_max_v
  let gate_max_v = vecmax(v(xdut.in_ref))
end
if vecmax(v(xdut.tap_good)) gt gate_max_v
  let gate_max_v = vecmax(v(xdut.tap_good))
end
if vecmax(v(x1)) gt gate_max_v
  let gate_max_v = vecmax(v(x1))
end
echo "gate_max_v = $&gate_max_v"
.endc
.end
