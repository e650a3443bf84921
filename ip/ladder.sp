* two interleaved columns with the ladder capacitors
.include column.sp

.subckt ladder X0 X1 X2 X3 X4 X5 X6 CK CKN

* switch columns
xa X0 X1 X2 X3 X4 X5 X6 FA0 FA1 FA2 FA3 FA4 FA5 CK column
xb X0 X1 X2 X3 X4 X5 X6 FB0 FB1 FB2 FB3 FB4 FB5 CKN column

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
