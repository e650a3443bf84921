known answer for the step-down drift: v_x1 moves linearly from 0.6 v to 0.5 v over the run
.subckt known X1 VBAT
vck ck 0 pulse(0 0.6 0 5n 5n 495n 1u)
vx2 X2 0 1.2
vx3 X3 0 1.9
vx4 X4 0 2.7
vx5 X5 0 3.4
.ends known
xpmu VX1 VBAT known
vbat VBAT 0 4.0
rin VBAT 0 1.6meg
vx1 VX1 0 pwl(0 0.6 30u 0.5)
.tran 10n 30u
.include ../../benches/measure_step_down.sp
.end
