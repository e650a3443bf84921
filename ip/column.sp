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

* deep n-well tubs, one a slice at Xk+2, junctions from the kit's diode
* parameters at the 4.0 V bias. slices 1 to 3 are taken as 14 x 14 um tubs with
* a 10 x 10 um p-well, slice 4 as 18 x 14 um with a second 4 x 5 um p-well at X5.
* reverse leakage at 70 C is about 8 pA from each tub to the substrate (9.5 pA
* for slice 4) and 0.3 pA from each large p-well to its tub.
ctub1w X1 X3 37f
ctub1s X3 X0 41f
ctub2w X2 X4 37f
ctub2s X4 X0 38f
ctub3w X3 X5 37f
ctub3s X5 X0 37f
ctub4w X4 X6 37f
ctub4v X5 X6 12f
ctub4s X6 X0 41f

.ends column
