ring oscillator reference, loop gain and start-up

.include ../ip/ring.sp

.param vx1={vdd/6} vx2={2*vdd/6}

* rungs through 1 kohm with their decoupling; ramped from zero for the start-up run
vx1 px1 0 dc {vx1} pwl(0 0 10u {vx1})
rx1 px1 x1 1k
cx1 x1 0 167p
vx2 px2 0 dc {vx2} pwl(0 0 10u {vx2})
rx2 px2 x2 1k
cx2 x2 0 167p

* reference through 10 kohm, enable in D0 levels
vref pref 0 {vref}
rref pref vref 10k
ven pen 0 dc {vx2} pwl(0 0 10u {vx2})
ren pen en 10k
venb enb 0 0

* the reference's current from X2, amplifier and bias together
vix2 x2 x2r 0
vix2s x2 x2s 0

* the loop is broken at the amplifier input; the inductor closes it for the operating
* point and the capacitor injects the test signal
xamp x2r 0 en inp vref g ring_amp
xbias x1 x2r 0 en enb g vr vbp vbn ring_bias
lbrk vr inp 1e9
cinj inp pinj 1
vinj pinj 0 dc 0 ac 1

* the same reference with its loop closed, for the start-up run
xamps x2s 0 en vrs vref gs ring_amp
xbiass x1 x2s 0 en enb gs vrs vbps vbns ring_bias

* gate capacitance of the fast ring's headers and footers on each copy
xhl vbp x1 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xfl vbn 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xhls vbps x1 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xfls vbns 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.control
* loop gain at the corner's rungs, from the settled operating point
op
let iref_na = i(vix2)*1e9
echo "iref_na = $&iref_na"
ac dec 50 0.1 100meg
let loopg = -v(vr)/v(inp)
let lgdb = db(loopg)
let lgph = 180/pi*cph(loopg)
let loop_gain_db = lgdb[0]
echo "loop_gain_db = $&loop_gain_db"

* unity gain at the highest grid point above 0 dB, 50 points a decade
let above = lgdb gt 0
let fu = vecmax(frequency*above)
let atu = (frequency ge fu)*(frequency le fu)
let unity_gain_khz = real(fu)/1e3
let phase_margin_deg = 180 + real(mean(lgph*atu)*length(atu))
echo "unity_gain_khz = $&unity_gain_khz"
echo "phase_margin_deg = $&phase_margin_deg"

* start-up from zero rungs: the time at which the reference's current last leaves
* 5% of its final value
tran 10n 60u 0 20n
let n = length(time)
let ix = i(vix2s)
let ifin = ix[n-1]
let off = abs(ix - ifin) gt 0.05*abs(ifin)
let tlast = vecmax(time*off)
let start_us = tlast*1e6
echo "start_us = $&start_us"
.endc

.end
