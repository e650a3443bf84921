ring oscillator, every code at V_X1 = vdd/6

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

* threshold for the edge measures, half of the rung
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

.save v(ck) v(th) i(vix1)

* the latch cores need a tight truncation-error test; with the default, coarse
* steps skip through the detector trip and the measured clock comes out wrong
.option trtol=1

.control
* each code gets the shortest window that holds three measured periods after
* a tenth of the window and two discarded periods; it grows at most five times
let windows = vector(6)
let windows[0] = 8e-6
let windows[1] = 80e-6
let windows[2] = 800e-6
let windows[3] = 8e-3
let windows[4] = 80e-3
let windows[5] = 800e-3
let code = 0
while code < 16
  let found = 0
  let k = 0
  while k < 6
    if found = 0
      alterparam sel = $&code
      reset
      let tstop = windows[k]
      let tmax = tstop/4000
      * the short windows hold the fast cores, which need sub-ns steps
      if tstop < 1e-3
        let tmax = tstop/20000
      end
      tran $&tmax $&tstop 0 $&tmax
      let ta = 0
      let tb = 0
      let tdel = tstop/10 + 2e-6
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
    let freq = 3/(tb - ta)
    meas tran tf when v(ck)=v(th) fall=1 td=$&ta
    meas tran iavg avg i(vix1) from=$&ta to=$&tb
    let fk = freq/1e3
    let ina = iavg*1e9
    let duty = 100*(tf - ta)*freq
    echo "f_code{$&code}_khz = $&fk"
    echo "i_code{$&code}_na = $&ina"
    echo "duty_code{$&code}_pct = $&duty"
  end
  let code = code + 1
end
.endc

.end
