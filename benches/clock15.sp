ring oscillator, top code alone, clock edges counted over fixed windows

* the column's netlist carries the clock converter and the non-overlap generator
.include ../ip/column.sp

.param vx1={0.9*vdd/6} vx2={1.83*vdd/6}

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
vsel psel 0 {vx2}
rsel0 psel sel0 10k
rsel1 psel sel1 10k
rsel2 psel sel2 10k
rsel3 psel sel3 10k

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
* each condition counts rising edges of CK through half of V_X1 between t0 and t1;
* with two or more edges the frequency comes from the first and last, else from the count.
* the sagged condition runs 20 us first and takes a 3 ms window, long enough for a few
* edges of 1 kHz, only when the short one saw fewer than five edges
let cond = 0
let sag_found = 0
while cond < 5
  if cond = 0
    alterparam vx1 = {0.9*vdd/6}
    alterparam vx2 = {1.83*vdd/6}
    let t0 = 5e-6
    let t1 = 15e-6
  end
  if cond = 1
    alterparam vx1 = 0.43
    alterparam vx2 = 0.86
    let t0 = 5e-6
    let t1 = 25e-6
  end
  if cond = 2
    alterparam vx1 = 0.50
    alterparam vx2 = 1.03
    let t0 = 5e-6
    let t1 = 15e-6
  end
  if cond = 3
    alterparam vx1 = 0.30
    alterparam vx2 = 0.69
    let t0 = 5e-6
    let t1 = 25e-6
  end
  if cond = 4
    let t0 = 0.1e-3
    let t1 = 3.1e-3
  end
  if sag_found = 0
    reset
    let tmax = (t1 - t0)/4000
    tran $&tmax $&t1 0 $&tmax

    let n = length(time)
    let th = 0.5*v(x1r)[n-1]
    let hi = v(ck) gt th
    let up = hi[1,n-1] gt hi[0,n-2]
    let te = time[1,n-1]
    let inwin = (te ge t0) * (te le t1)
    let upw = up*inwin
    let cnt = mean(upw)*length(upw)
    let tlast = vecmax(te*upw)
    let tfirst = vecmin(te*upw + 1e3*(1 - upw))
    let freq = cnt/(t1 - t0)
    if cnt > 1
      let freq = (cnt - 1)/(tlast - tfirst)
    end

    if cond = 0
      let f_top_mhz = freq/1e6
      echo "f_top_mhz = $&f_top_mhz"
      let dt = time[1,n-1] - time[0,n-2]
      let i1 = i(vix1)[1,n-1]
      let i2 = i(vix2)[1,n-1]
      let i_x1_code15_ua = 1e6*mean(i1*dt*inwin)*length(dt)/(t1 - t0)
      let i_x2_code15_ua = 1e6*mean(i2*dt*inwin)*length(dt)/(t1 - t0)
      echo "i_x1_code15_ua = $&i_x1_code15_ua"
      echo "i_x2_code15_ua = $&i_x2_code15_ua"
    end
    if cond = 1
      let f_low_mhz = freq/1e6
      echo "f_low_mhz = $&f_low_mhz"
    end
    if cond = 2
      let f_droop_mhz = freq/1e6
      echo "f_droop_mhz = $&f_droop_mhz"
    end
    if cond > 2
      if cnt > 4
        let sag_found = 1
      end
      if sag_found = 1
        let f_sag_khz = freq/1e3
        echo "f_sag_khz = $&f_sag_khz"
      end
      if cond = 4
        if sag_found = 0
          let f_sag_khz = freq/1e3
          echo "f_sag_khz = $&f_sag_khz"
        end
      end
    end
  end
  let cond = cond + 1
end
.endc

.end
