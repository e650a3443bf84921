* switch column of one interleaved phase, CK high closes every SL
.include gate_driver.sp
.include nonoverlap.sp

.subckt column X0 X1 X2 X3 X4 X5 X6 F0 F1 F2 F3 F4 F5 CK

xs0 X0 X1 X2 F0 F1 CK c1 slice0
xs1 X1 X2 X3 F1 F2 c1 c2 slice
xs2 X2 X3 X4 F2 F3 c2 c3 slice
xs3 X3 X4 X5 F3 F4 c3 c4 slice
xs4 X4 X5 X6 F4 F5 c4 slice4

* estimated wire loads, clock between slices and flying nodes
cwc1 c1 X1 2f
cwc2 c2 X2 2f
cwc3 c3 X3 2f
cwc4 c4 X4 2f
cwf0 F0 X0 3f
cwf1 F1 X1 3f
cwf2 F2 X2 3f
cwf3 F3 X3 3f
cwf4 F4 X4 3f
cwf5 F5 X5 3f

.ends column
