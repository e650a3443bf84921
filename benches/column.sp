column bench, one column on CK at 2 MHz, and at a sagged low rung at 2.5 MHz

.param low=0
.param kf=1
.param kr=1
.param rt=1e12
.param per=500n
.csparam per={per}
.csparam mismatch={MC_MM_SWITCH}
.option reltol=1e-4

* rungs, X3 to X5 evenly between X2 and the battery
* low = 1 is a ladder loaded down to V_X1 = 0.43 V and X2 = 0.86 V on a 3.1 V battery
.param vbat={vdd}
.param x1v={(1 - low)*vbat/6 + low*0.43}
.param x2v={(1 - low)*vbat/3 + low*0.86}
.param x6v={(1 - low)*vbat + low*3.1}
.param x3v={x2v + (x6v - x2v)/4}
.param x4v={x2v + (x6v - x2v)/2}
.param x5v={x2v + 3*(x6v - x2v)/4}
.csparam x1v={x1v}
.csparam x2v={x2v}
.csparam x3v={x3v}
.csparam x4v={x4v}
.csparam x5v={x5v}
.csparam x6v={x6v}
v1 s1 0 {x1v}
v2 s2 0 {x2v}
v3 s3 0 {x3v}
v4 s4 0 {x4v}
v5 s5 0 {x5v}
v6 s6 0 {x6v}
r1 s1 x1 {10*kr}
r2 s2 x2 {10*kr}
r3 s3 x3 {10*kr}
r4 s4 x4 {10*kr}
r5 s5 x5 {10*kr}
r6 s6 x6 {10*kr}
xd0 x1 0 sky130_fd_pr__cap_mim_m3_1 w={kr*288.81} l={kr*288.81}
xd1 x2 x1 sky130_fd_pr__cap_mim_m3_1 w={kr*288.81} l={kr*288.81}
xd2 x3 x2 sky130_fd_pr__cap_mim_m3_1 w={kr*288.81} l={kr*288.81}
xd3 x4 x3 sky130_fd_pr__cap_mim_m3_1 w={kr*288.81} l={kr*288.81}
xd4 x5 x4 sky130_fd_pr__cap_mim_m3_1 w={kr*288.81} l={kr*288.81}
xd5 x6 x5 sky130_fd_pr__cap_mim_m3_1 w={kr*288.81} l={kr*288.81}

* flying capacitors, scaled by kf, with estimated bottom-plate capacitance
xf0 f1 f0 sky130_fd_pr__cap_mim_m3_1 w={kf*288.81} l={kf*288.81}
xf1 f2 f1 sky130_fd_pr__cap_mim_m3_1 w={kf*257.73} l={kf*257.73}
xf2 f3 f2 sky130_fd_pr__cap_mim_m3_1 w={kf*223.46} l={kf*223.46}
xf3 f4 f3 sky130_fd_pr__cap_mim_m3_1 w={kf*182.88} l={kf*182.88}
xf4 f5 f4 sky130_fd_pr__cap_mim_m3_1 w={kf*128.3} l={kf*128.3}
cb0 f0 0 {kf*kf*1.67p}
cb1 f1 0 {kf*kf*1.33p}
cb2 f2 0 {kf*kf*1.0p}
cb3 f3 0 {kf*kf*0.67p}
cb4 f4 0 {kf*kf*0.33p}

* on-resistance test loads, mid-rung sources
vt0 t0 0 {0.5*x1v}
vt1 t1 0 {(x1v + x2v)/2}
vt2 t2 0 {(x2v + x3v)/2}
vt3 t3 0 {(x3v + x4v)/2}
vt4 t4 0 {(x4v + x5v)/2}
vt5 t5 0 {(x5v + x6v)/2}
rt0 t0 f0 {rt/3}
rt1 t1 f1 {rt}
rt2 t2 f2 {rt}
rt3 t3 f3 {rt}
rt4 t4 f4 {rt}
rt5 t5 f5 {rt}

* clock in R0 levels with 3 ns edges behind 2 kohm, standing in for the ring's
* buffer. a sky130_fd_sc_hd inverter on X1 cannot be used: its hvt pull-up does
* not lift CK from a 0.52 V rung at ss and 0 C.
vp p 0 pulse(0 {x1v} 100n 3n 3n {per/2-3n} {per})
rp p ck 2k
cwck ck 0 10f

xcol 0 x1 x2 x3 x4 x5 x6 f0 f1 f2 f3 f4 f5 ck column

* converter latches start in the state of CK low
.ic v(xcol.xs0.xcc.u)={x1v} v(xcol.xs1.q)={x3v} v(xcol.xs2.q)={x4v} v(xcol.xs3.q)={x5v} v(xcol.xs4.q)={x6v}

.control
* pass 1 at the nominal rungs and pass 2 at the low rung, flying capacitors
* in: dead margins and converter flips in period 2, or period 4 on the sagged
* ladder. that ladder is a running state, and the sh-side arming latch of
* slice 0 takes about 1 us to set on its 0.86 V span at ss and 0 C.
let skip = 1
foreach pass 1 2
if $pass = 2
  alterparam low=1
  alterparam per=400n
  reset
  let skip = 3
end
save x1 x2 x3 x4 x5 x6 xcol.xs0.gl xcol.xs1.pn xcol.xs2.pn xcol.xs3.pn xcol.xs4.pn xcol.xs4.g5 xcol.xs0.g0 xcol.xs0.pp xcol.xs1.pp xcol.xs2.pp xcol.xs3.pp xcol.xs4.pp
save xcol.xs0.xcc.u xcol.xs1.q xcol.xs2.q xcol.xs3.q xcol.xs4.q
let tstop = 150n + (skip + 1)*per
tran 1n $&tstop
let trise = 100n + skip*per
let tfall = trise + per/2
let tend = trise + per

* gate drive beyond 0.4 V counts as on
let osl0 = v(xcol.xs0.gl) - 0.4
let osl1 = v(xcol.xs1.pn) - v(x1) - 0.4
let osl2 = v(xcol.xs2.pn) - v(x2) - 0.4
let osl3 = v(xcol.xs3.pn) - v(x3) - 0.4
let osl4 = v(xcol.xs4.pn) - v(x4) - 0.4
let osl5 = v(xcol.xs4.g5) - v(x5) - 0.4
let osh0 = v(x1) - v(xcol.xs0.g0) - 0.4
let osh1 = v(x2) - v(xcol.xs0.pp) - 0.4
let osh2 = v(x3) - v(xcol.xs1.pp) - 0.4
let osh3 = v(x4) - v(xcol.xs2.pp) - 0.4
let osh4 = v(x5) - v(xcol.xs3.pp) - 0.4
let osh5 = v(x6) - v(xcol.xs4.pp) - 0.4

let bad = 0
foreach k 0 1 2 3 4 5
  let slon$k = 1
  let sloff$k = 1
  let shon$k = 1
  let shoff$k = 1
  meas tran slon$k when osl$k=0 rise=1 from=$&trise to=$&tfall
  meas tran shoff$k when osh$k=0 fall=1 from=$&trise to=$&tfall
  meas tran sloff$k when osl$k=0 fall=1 from=$&tfall to=$&tend
  meas tran shon$k when osh$k=0 rise=1 from=$&tfall to=$&tend
  if slon$k > 0.5
    let bad = 1
  end
  if sloff$k > 0.5
    let bad = 1
  end
  if shon$k > 0.5
    let bad = 1
  end
  if shoff$k > 0.5
    let bad = 1
  end
end

* margins: SLk with SHk, and SHk with SLk+1, on both edges
let margin = 1
foreach k 0 1 2 3 4 5
  let m = slon$k - shoff$k
  if m < margin
    let margin = m
  end
  let m = shon$k - sloff$k
  if m < margin
    let margin = m
  end
end
foreach k 0 1 2 3 4
  let j = $k + 1
  let m = slon$&j - shoff$k
  if m < margin
    let margin = m
  end
  let m = shon$k - sloff$&j
  if m < margin
    let margin = m
  end
end

* a switch that misses an edge gets a margin of minus one period, so the
* row fails on a figure
if bad > 0.5
  let margin = -per
end

* converter flips: over the last fifth of each half period every converter
* node must sit in the outer fifth of its own span, on the side that the
* clock asks for. u of slice 0 spans X1 to X2 and is high with CK, q of
* slice k spans Xk to Xk+2 and is low with CK.
let xr0 = 0
let xr1 = x1v
let xr2 = x2v
let xr3 = x3v
let xr4 = x4v
let xr5 = x5v
let xr6 = x6v
let fails = 0
let k = 0
foreach node xcol.xs0.xcc.u xcol.xs1.q xcol.xs2.q xcol.xs3.q xcol.xs4.q
  if k = 0
    let node = (v($node) - xr1)/(xr2 - xr1)
    let th = tfall
    let tl = tend
  else
    let j = k + 2
    let node = (v($node) - xr$&k)/(xr$&j - xr$&k)
    let th = tend
    let tl = tfall
  end
  let ta = th - per/10
  let tb = tl - per/10
  let ahigh = 0
  let alow = 1
  meas tran ahigh avg node from=$&ta to=$&th
  meas tran alow avg node from=$&tb to=$&tl
  if ahigh < 0.8
    let fails = fails + 1
  else
    if alow > 0.2
      let fails = fails + 1
    end
  end
  let k = k + 1
end

let dm = margin*1e9
if $pass = 1
  * the same margin over every SL and SH of the column
  let margin_all = 1
  foreach a 0 1 2 3 4 5
    foreach b 0 1 2 3 4 5
      let m = slon$a - shoff$b
      if m < margin_all
        let margin_all = m
      end
      let m = shon$b - sloff$a
      if m < margin_all
        let margin_all = m
      end
    end
  end
  if bad > 0.5
    let margin_all = -per
  end
  let dma = margin_all*1e9
  echo "dead_margin_ns = $&dm"
  echo "dead_margin_all_ns = $&dma"
  echo "flip_failures = $&fails"
else
  echo "dead_margin_low_ns = $&dm"
  echo "flip_failures_low = $&fails"
end
end

* mismatch samples stop here: the passes below feed no sampled row and would
* double the time of each sample
if mismatch < 0.5

* passes 3 and 4, energy: flying and decoupling capacitors and rung
* resistors out, so the rung sources supply only the converters, drivers,
* bootstraps and switch gates (and the switch junctions on the flying nodes).
* energy is the sum of V*I over the six rung sources, averaged over two whole
* periods after settling. CK comes from its own source and is not counted.
alterparam kf=1e-4
alterparam kr=1e-4
foreach pass 3 4
if $pass = 3
  alterparam low=0
  alterparam per=500n
else
  alterparam low=1
  alterparam per=400n
end
reset
save s1 s2 s3 s4 s5 s6 v1#branch v2#branch v3#branch v4#branch v5#branch v6#branch
let tstop = 100n + 3*per
tran 1n $&tstop
let pwr = -(v(s1)*i(v1) + v(s2)*i(v2) + v(s3)*i(v3) + v(s4)*i(v4) + v(s5)*i(v5) + v(s6)*i(v6))
let e0 = 100n + per - 20n
let e1 = e0 + 2*per
let etot = 1
meas tran etot integ pwr from=$&e0 to=$&e1
let epj = etot/2*1e12
if etot < 0.99
  if $pass = 3
    echo "driver_energy_pj = $&epj"
  else
    echo "driver_energy_low_pj = $&epj"
  end
end
end

* passes 5 and 6, on-resistance: each flying node is pulled toward its
* mid-rung source and the drop across the closed switch is averaged over the
* second half of each phase in period 2, after the slow turn-on at ss and 0 C.
* a switch that passes no test current counts as 1 Mohm, so a dead switch
* still gives a figure.
alterparam rt=30e3
foreach pass 5 6
if $pass = 5
  alterparam low=0
  alterparam per=500n
else
  alterparam low=1
  alterparam per=400n
end
reset
save x1 x2 x3 x4 x5 x6 f0 f1 f2 f3 f4 f5 t0 t1 t2 t3 t4 t5
let tstop = 200n + 2*per
tran 1n $&tstop
let w0 = 100n + per + per/4
let w1 = w0 + per/5
let w2 = w0 + per/2
let w3 = w1 + per/2
let rsum = 0
foreach k 0 1 2 3 4 5
  let j = $k + 1
  if $k = 0
    let vlo = 0*f0
    let rtk = 10e3
  else
    let vlo = v(x$k)
    let rtk = 30e3
  end
  let dl = v(f$k) - vlo
  let il = (v(t$k) - v(f$k))/rtk
  let dh = v(x$&j) - v(f$k)
  let ih = (v(f$k) - v(t$k))/rtk
  let adl = 0
  let ail = -1
  let adh = 0
  let aih = -1
  meas tran adl avg dl from=$&w0 to=$&w1
  meas tran ail avg il from=$&w0 to=$&w1
  meas tran adh avg dh from=$&w2 to=$&w3
  meas tran aih avg ih from=$&w2 to=$&w3
  let rl$k = 1e6
  let rh$k = 1e6
  if ail > 0
    if adl > 0
      let rl$k = adl/ail
    end
  end
  if aih > 0
    if adh > 0
      let rh$k = adh/aih
    end
  end
  if rl$k > 1e6
    let rl$k = 1e6
  end
  if rh$k > 1e6
    let rh$k = 1e6
  end
  if $k = 0
    let rsum = rsum + 25*(rl0 + rh0)
  else
    let rsum = rsum + rl$k + rh$k
  end
end
let fsl = rsum/144
if $pass = 5
  foreach k 0 1 2 3 4 5
    let rl = rl$k
    let rh = rh$k
    echo "ron_sl$k = $&rl"
    echo "ron_sh$k = $&rh"
  end
  echo "sh0_ron_ohm = $&rh0"
  echo "fsl_ohm = $&fsl"
else
  echo "fsl_low_ohm = $&fsl"
end
end

end
.endc
.end
