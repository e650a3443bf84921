ring oscillator, every code at V_X1 = vdd/6

* the column's netlist carries the clock converter and the non-overlap generator
.include ../ip/column.sp

.param vx1={vdd/6} vx2={2*vdd/6}
.param sel=15

* rungs through 1 kohm, each with its 167 pF decoupling capacitor
vx1 px1 0 {vx1}
rx1 px1 x1 1k
cx1 x1 0 167p
vx2 px2 0 {vx2}
rx2 px2 x2 1k
cx2 x2 0 167p

* ring current taken at its own pin
vix1 x1 x1r 0

* reference, run and select through 10 kohm; run held low through the operating point
vref pref 0 {vref}
rref pref vref 10k
vrun prun 0 pwl(0 0 0.2u 0 0.21u {vx1})
rrun prun run 10k
vsel0 psel0 0 {vx2*(sel-2*floor(sel/2))}
vsel1 psel1 0 {vx2*(floor(sel/2)-2*floor(sel/4))}
vsel2 psel2 0 {vx2*(floor(sel/4)-2*floor(sel/8))}
vsel3 psel3 0 {vx2*floor(sel/8)}
rsel0 psel0 sel0 10k
rsel1 psel1 sel1 10k
rsel2 psel2 sel2 10k
rsel3 psel3 sel3 10k

xring x1r x2 0 vref run sel0 sel1 sel2 sel3 ck ckn ring

* loads: slice-0 clock converters of both columns and the CKD converter, each with its next stage
xca 0 x1 x2 ck cka clock_converter
xna x2 0 cka pna ppa nonoverlap
xcd 0 x1 x2 ck ckd clock_converter
xcb 0 x1 x2 ckn ckb clock_converter
xnb x2 0 ckb pnb ppb nonoverlap
ccd ckd 0 3f
cpna pna 0 2f
cppa ppa 0 2f
cpnb pnb 0 2f
cppb ppb 0 2f

.save v(ck) v(x1r) i(vix1)

.control
* codes run from 15 down, each starting from the window that held the code above and
* growing it five times at a step until four rising edges follow its first quarter;
* codes at 100 kHz or more run again with V_X1 150 mV lower (X2 250 mV lower), with
* at most two steps of growth, since a frequency below a third of the first fails anyway
let freq = vector(16)
let fdrop = vector(16)
let t1 = 20e-6
let code = 15
let pass = 0
while code >= 0
  let found = 0
  let tries = 0
  let tmost = 7
  if pass = 1
    let tmost = 3
  end
  let tstart = t1
  while tries < tmost
    if found = 0
      alterparam sel = $&code
      if pass = 0
        alterparam vx1 = {vdd/6}
        alterparam vx2 = {2*vdd/6}
      else
        alterparam vx1 = {vdd/6 - 0.15}
        alterparam vx2 = {2*vdd/6 - 0.25}
      end
      reset
      let t0 = t1/4
      let tmax = t1/4000
      tran $&tmax $&t1 0 $&tmax
      let n = length(time)
      let th = 0.5*v(x1r)[n-1]
      let hi = v(ck) gt th
      let up = hi[1,n-1] gt hi[0,n-2]
      let te = time[1,n-1]
      let upw = up*(te ge t0)
      let cnt = mean(upw)*length(upw)
      if cnt > 3
        let found = 1
      else
        let t1 = t1*5
      end
    end
    let tries = tries + 1
  end
  if found = 1
    let tlast = vecmax(te*upw)
    let tfirst = vecmin(te*upw + 1e3*(1 - upw))
    let fk = (cnt - 1)/(tlast - tfirst)/1e3
    if pass = 0
      let freq[code] = fk
      let inwin = (te ge tfirst)*(te le tlast)
      let dt = time[1,n-1] - time[0,n-2]
      let ina = 1e9*mean(i(vix1)[1,n-1]*dt*inwin)*length(dt)/(tlast - tfirst)
      echo "f_code{$&code}_khz = $&fk"
      echo "i_x1_code{$&code}_na = $&ina"
    else
      let fdrop[code] = fk
      echo "f_drop_code{$&code}_khz = $&fk"
    end
  end
  if pass = 1
    let t1 = tstart
  end
  if pass = 0
    if freq[code] >= 100
      let pass = 1
    else
      let code = code - 1
    end
  else
    let pass = 0
    let code = code - 1
  end
end

* checks: codes that ran, codes out of order, the widest step from 100 kHz up,
* and the largest fall for a 150 mV drop, as the ratio of the frequencies
let codes_running = 0
let order_faults = 0
let step_max = 0
let drop_max = 0
let code = 0
while code < 16
  if freq[code] > 0
    let codes_running = codes_running + 1
  end
  if code > 0
    if freq[code] <= freq[code - 1]
      let order_faults = order_faults + 1
    end
    if freq[code - 1] >= 100
      let step = freq[code]/freq[code - 1]
      if step > step_max
        let step_max = step
      end
    end
  end
  if freq[code] >= 100
    let drop = 1e3
    if fdrop[code] > 0
      let drop = freq[code]/fdrop[code]
    end
    if drop > drop_max
      let drop_max = drop
    end
  end
  let code = code + 1
end
echo "codes_running = $&codes_running"
echo "order_faults = $&order_faults"
echo "step_max_above_100khz = $&step_max"
echo "drop_ratio_max_150mv = $&drop_max"
.endc

.end
