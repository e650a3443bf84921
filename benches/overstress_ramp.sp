device voltages: 0 to 4.0 v battery ramp in 50 us, reset at the end of the ramp, 10 ua load behind load_en, every node saved
* the command bench sets tstop_run; no .save line, so every node voltage is written
.param ovr = 1 sel = 15 awake = 1 act = 15 hrv = 15
.include solver.sp
.include pmu_harness.sp

vbat bat_s 0 pwl(0 0 50u {vdd})
rbat bat_s VBAT 20
vrst RSTN_S 0 pwl(0 0 50u 0 50.5u {vd0})
xgate VX1 LOAD_EN LOAD 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rload LOAD 0 62k
.csparam tstop_run = {tstop_run}

.control
tran 1n $&tstop_run
listing e > expanded.txt
write overstress.raw
rusage all
.endc
