the step-down measure with a clock that never switches, which must give no figures
.subckt stuck X1 VBAT
vck ck 0 0
vx2 X2 0 1.2
vx3 X3 0 1.9
vx4 X4 0 2.7
vx5 X5 0 3.4
.ends stuck
xpmu VX1 VBAT stuck
vbat VBAT 0 4.0
rin VBAT 0 1.6meg
vx1 VX1 0 0.6
.tran 10n 30u
.include ../../benches/measure_step_down.sp
.end
