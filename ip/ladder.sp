* two interleaved columns with the ladder capacitors
.include column.sp

.subckt ladder X0 X1 X2 X3 X4 X5 X6 CK CKN

* switch columns
xa X0 X1 X2 X3 X4 X5 X6 FA0 FA1 FA2 FA3 FA4 FA5 CK column
xb X0 X1 X2 X3 X4 X5 X6 FB0 FB1 FB2 FB3 FB4 FB5 CKN column

* deep n-well tubs of the columns
* plain capacitors from the kit's pw2dn and ps2dn diodes at the 4.0 V bias,
* for the drawn tubs: slices 1 to 3 are 63 x 17 um with a 655 um2 p-well,
* slice 4 is 93 x 17 um with p-wells of 890 um2 at X4 and 118 um2 at X5, and
* the slice 0 clock converter is 28 x 20 um with a 331 um2 p-well at X1. at
* 70 C a slice tub leaks about 36 pA to the substrate (52 pA for slice 4, 22 pA
* for the converter) and each p-well 0.4 to 3 pA into its tub.
ctuba1w X1 X3 207f
ctuba1s X3 X0 134f
ctuba2w X2 X4 207f
ctuba2s X4 X0 125f
ctuba3w X3 X5 207f
ctuba3s X5 X0 119f
ctuba4w X4 X6 277f
ctuba4v X5 X6 48f
ctuba4s X6 X0 161f
ctubacw X1 X2 122f
ctubacs X2 X0 86f
ctubb1w X1 X3 207f
ctubb1s X3 X0 134f
ctubb2w X2 X4 207f
ctubb2s X4 X0 125f
ctubb3w X3 X5 207f
ctubb3s X5 X0 119f
ctubb4w X4 X6 277f
ctubb4v X5 X6 48f
ctubb4s X6 X0 161f
ctubbcw X1 X2 122f
ctubbcs X2 X0 86f

* flying capacitors, column a
* 500 pf a column in the 5:4:3:2:1 ratio of the charge each carries; top plate first, bottom plate on the lower node
xcfa0 FA1 FA0 sky130_fd_pr__cap_mim_m3_1 w=288.53 l=288.53 $ 166.7 pf
xcfa1 FA2 FA1 sky130_fd_pr__cap_mim_m3_1 w=258.05 l=258.05 $ 133.3 pf
xcfa2 FA3 FA2 sky130_fd_pr__cap_mim_m3_1 w=223.46 l=223.46 $ 100 pf
xcfa3 FA4 FA3 sky130_fd_pr__cap_mim_m3_1 w=182.42 l=182.42 $ 66.7 pf
xcfa4 FA5 FA4 sky130_fd_pr__cap_mim_m3_1 w=128.95 l=128.95 $ 33.3 pf

* flying capacitors, column b
xcfb0 FB1 FB0 sky130_fd_pr__cap_mim_m3_1 w=288.53 l=288.53
xcfb1 FB2 FB1 sky130_fd_pr__cap_mim_m3_1 w=258.05 l=258.05
xcfb2 FB3 FB2 sky130_fd_pr__cap_mim_m3_1 w=223.46 l=223.46
xcfb3 FB4 FB3 sky130_fd_pr__cap_mim_m3_1 w=182.42 l=182.42
xcfb4 FB5 FB4 sky130_fd_pr__cap_mim_m3_1 w=128.95 l=128.95

* decoupling stack
* six equal 166.7 pf capacitors, so the stack divides a battery ramp into equal rungs
xcd0 X1 X0 sky130_fd_pr__cap_mim_m3_1 w=288.53 l=288.53
xcd1 X2 X1 sky130_fd_pr__cap_mim_m3_1 w=288.53 l=288.53
xcd2 X3 X2 sky130_fd_pr__cap_mim_m3_1 w=288.53 l=288.53
xcd3 X4 X3 sky130_fd_pr__cap_mim_m3_1 w=288.53 l=288.53
xcd4 X5 X4 sky130_fd_pr__cap_mim_m3_1 w=288.53 l=288.53
xcd5 X6 X5 sky130_fd_pr__cap_mim_m3_1 w=288.53 l=288.53

* estimated bottom-plate capacitance
* 1% of each capacitor from its bottom plate to the substrate (met3 over field, 30 um units or larger)
cbpa0 FA0 X0 1.667p
cbpa1 FA1 X0 1.333p
cbpa2 FA2 X0 1.0p
cbpa3 FA3 X0 0.667p
cbpa4 FA4 X0 0.333p
cbpb0 FB0 X0 1.667p
cbpb1 FB1 X0 1.333p
cbpb2 FB2 X0 1.0p
cbpb3 FB3 X0 0.667p
cbpb4 FB4 X0 0.333p
cbpd1 X1 X0 1.667p
cbpd2 X2 X0 1.667p
cbpd3 X3 X0 1.667p
cbpd4 X4 X0 1.667p
cbpd5 X5 X0 1.667p

* estimated wire loads
cwa5 FA5 X0 20f
cwb5 FB5 X0 20f
cwx6 X6 X0 50f

.ends ladder
