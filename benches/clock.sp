ring oscillator, lowest and top clock

.param vx1=vdd/6 vx2=2*vdd/6
.param sel=0

* rungs, each from a ramped source behind 1 kohm with its 167 pF decoupling
vx1 px1 0 pwl(0 0 2u {vx1})
rx1 px1 x1 1k
cx1 x1 0 167p
vx2 px2 0 pwl(0 0 2u {vx2})
rx2 px2 x2 1k
cx2 x2 0 167p

* ring current is taken at its own pin
vix1 x1 x1r 0

* edge threshold, half of the rung
vth th 0 {vx1/2}

* run and select in their own levels, through 10 kohm
vrun prun 0 pwl(0 0 2u {vx1})
rrun prun run 10k
vsel0 psel0 0 pwl(0 0 2u {vx2*(sel-2*floor(sel/2))})
vsel1 psel1 0 pwl(0 0 2u {vx2*(floor(sel/2)-2*floor(sel/4))})
vsel2 psel2 0 pwl(0 0 2u {vx2*(floor(sel/4)-2*floor(sel/8))})
vsel3 psel3 0 pwl(0 0 2u {vx2*floor(sel/8)})
rsel0 psel0 sel0 10k
rsel1 psel1 sel1 10k
rsel2 psel2 sel2 10k
rsel3 psel3 sel3 10k

xring x1r x2 0 run sel0 sel1 sel2 sel3 ck ckn ring

* slice-0 clock converter stand-ins, each an inv_2 on X1 with 10 fF of wire
xlk ck 0 0 x1 x1 lk sky130_fd_sc_hd__inv_2
xlkn ckn 0 0 x1 x1 lkn sky130_fd_sc_hd__inv_2
cck ck 0 10f
cckn ckn 0 10f
clk lk 0 2f
clkn lkn 0 2f

.save v(ck) v(th) i(vix1)

* the latch cores need a tight truncation-error test; with the default, coarse
* steps skip through the detector trip and the measured clock comes out wrong
.option trtol=1

.control
* code 0 at V_X1 = vdd/6; its period spans two decades over the corners, so
* the window grows until three periods follow start-up and two discarded ones
let windows = vector(3)
let windows[0] = 25e-3
let windows[1] = 120e-3
let windows[2] = 600e-3
let found = 0
let k = 0
while k < 3
  if found = 0
    alterparam sel = 0
    reset
    let tstop = windows[k]
    let tmax = tstop/4000
    tran $&tmax $&tstop 0 $&tmax
    let ta = 0
    let tb = 0
    let tdel = tstop/10
    meas tran ta when v(ck)=v(th) rise=2 td=$&tdel
    meas tran tb when v(ck)=v(th) rise=5 td=$&tdel
    if tb > ta
      if ta > 0
        let found = 1
      end
    end
  end
  let k = k + 1
end
if found = 1
  let f0 = 3/(tb - ta)
  meas tran tf when v(ck)=v(th) fall=1 td=$&ta
  meas tran i0 avg i(vix1) from=$&ta to=$&tb
  let f_lowest_khz = f0/1e3
  let i_x1_code0_na = i0*1e9
  let duty_lowest_pct = 100*(tf - ta)*f0
  echo "f_lowest_khz = $&f_lowest_khz"
  echo "i_x1_code0_na = $&i_x1_code0_na"
  echo "duty_lowest_pct = $&duty_lowest_pct"
end

* code 15 at V_X1 = 0.9 vdd/6 and X2 = 1.9 vdd/6
alterparam sel = 15
alterparam vx1 = {0.9*vdd/6}
alterparam vx2 = {1.9*vdd/6}
reset
tran 0.5n 16u 0 0.5n
let ta = 0
let tb = 0
meas tran ta when v(ck)=v(th) rise=2 td=4u
meas tran tb when v(ck)=v(th) rise=12 td=4u
if tb > ta
  if ta > 0
    let f15 = 10/(tb - ta)
    meas tran tf when v(ck)=v(th) fall=1 td=$&ta
    meas tran i15 avg i(vix1) from=$&ta to=$&tb
    let f_top_mhz = f15/1e6
    let i_x1_code15_ua = i15*1e6
    let duty_top_pct = 100*(tf - ta)*f15
    echo "f_top_mhz = $&f_top_mhz"
    echo "i_x1_code15_ua = $&i_x1_code15_ua"
    echo "duty_top_pct = $&duty_top_pct"
  end
end
.endc

.end
