start-up reference: the ramp's circuit, load and code at a steady 4.0 v battery from settled rungs
.param settled = 1
.include ramp_body.sp

.control
tran 10n 20u
meas tran vx1_ref avg v(VX1) from=15u to=20u
echo "vx1_settled_v = $&vx1_ref"
rusage all
.endc
.end
