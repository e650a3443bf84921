ring oscillator, lowest and top clock

* the column's netlist carries the clock converter and the non-overlap generator
.include ../ip/column.sp

.param vx1={vdd/6} vx2={2*vdd/6}
.param sel=0

* rungs through 1 kohm, each with its 167 pF decoupling capacitor
vx1 px1 0 {vx1}
rx1 px1 x1 1k
cx1 x1 0 167p
vx2 px2 0 {vx2}
rx2 px2 x2 1k
cx2 x2 0 167p

* ring current taken at its own pins
vix1 x1 x1r 0
vix2 x2 x2r 0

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

xring x1r x2r 0 vref run sel0 sel1 sel2 sel3 ck ckn ring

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

.save v(ck) v(x1r) i(vix1) i(vix2)

.control
* code 0: its period spans about three decades over the corners and the supply, so the
* window grows until three rising edges follow the first quarter of it
let windows = vector(4)
let windows[0] = 20e-3
let windows[1] = 200e-3
let windows[2] = 2
let windows[3] = 10
let found = 0
let k = 0
alterparam sel = 0
while k < 4
  if found = 0
    reset
    let t1 = windows[k]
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
    if cnt > 2
      let found = 1
    end
  end
  let k = k + 1
end
if found = 1
  let tlast = vecmax(te*upw)
  let tfirst = vecmin(te*upw + 1e3*(1 - upw))
  let inwin = (te ge tfirst)*(te le tlast)
  let dt = time[1,n-1] - time[0,n-2]
  let f_lowest_khz = (cnt - 1)/(tlast - tfirst)/1e3
  let duty_lowest_pct = 100*mean(hi[1,n-1]*dt*inwin)*length(dt)/(tlast - tfirst)
  let i_x1_code0_na = 1e9*mean(i(vix1)[1,n-1]*dt*inwin)*length(dt)/(tlast - tfirst)
  let i_x2_code0_na = 1e9*mean(i(vix2)[1,n-1]*dt*inwin)*length(dt)/(tlast - tfirst)
  echo "f_lowest_khz = $&f_lowest_khz"
  echo "duty_lowest_pct = $&duty_lowest_pct"
  echo "i_x1_code0_na = $&i_x1_code0_na"
  echo "i_x2_code0_na = $&i_x2_code0_na"
end

* code 15 at the loaded rungs, over a fixed window
alterparam sel = 15
alterparam vx1 = {0.9*vdd/6}
alterparam vx2 = {1.83*vdd/6}
reset
let t0 = 5e-6
let t1 = 15e-6
tran 2.5n 15u 0 2.5n
let n = length(time)
let th = 0.5*v(x1r)[n-1]
let hi = v(ck) gt th
let up = hi[1,n-1] gt hi[0,n-2]
let te = time[1,n-1]
let upw = up*(te ge t0)*(te le t1)
let cnt = mean(upw)*length(upw)
if cnt > 2
  let tlast = vecmax(te*upw)
  let tfirst = vecmin(te*upw + 1e3*(1 - upw))
  let inwin = (te ge tfirst)*(te le tlast)
  let dt = time[1,n-1] - time[0,n-2]
  let f_top_mhz = (cnt - 1)/(tlast - tfirst)/1e6
  let duty_top_pct = 100*mean(hi[1,n-1]*dt*inwin)*length(dt)/(tlast - tfirst)
  let i_x1_code15_ua = 1e6*mean(i(vix1)[1,n-1]*dt*inwin)*length(dt)/(tlast - tfirst)
  let i_x2_code15_ua = 1e6*mean(i(vix2)[1,n-1]*dt*inwin)*length(dt)/(tlast - tfirst)
  echo "f_top_mhz = $&f_top_mhz"
  echo "duty_top_pct = $&duty_top_pct"
  echo "i_x1_code15_ua = $&i_x1_code15_ua"
  echo "i_x2_code15_ua = $&i_x2_code15_ua"
end
.endc

.end
