* switch column of one interleaved phase, CK high closes every SL
.include gate_driver.sp
.include nonoverlap.sp

.subckt column X0 X1 X2 X3 X4 X5 X6 F0 F1 F2 F3 F4 F5 CK

xs0 X0 X1 X2 F0 F1 CK c1 slice0
xs1 X1 X2 X3 F1 F2 c1 c2 slice
xs2 X2 X3 X4 F2 F3 c2 c3 slice
xs3 X3 X4 X5 F3 F4 c3 c4 slice
xs4 X4 X5 X6 F4 F5 c4 slice4

.ends column
