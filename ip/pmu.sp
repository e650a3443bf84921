* power-management unit top level
.include ladder.sp
.include ring.sp
.include bod.sp

.subckt pmu VBAT VX1 GND VREF RSTN RUN AWAKE OVR SEL0 SEL1 SEL2 SEL3
+ ACT0 ACT1 ACT2 ACT3 HRV0 HRV1 HRV2 HRV3 LOAD_EN BOD_LOW MODE0 MODE1

* ladder and clock
xladder GND VX1 X2 X3 X4 X5 VBAT CK CKN ladder
xring VX1 X2 GND VREF RUN RSEL0 RSEL1 RSEL2 RSEL3 CK CKN ring
xckd GND VX1 X2 CK CKD clock_converter
* deep n-well tub of the CKD converter, sized as the one in slice 0 of a column
* (28 x 20 um with a 331 um2 p-well at VX1), which leaks about 22 pA at 70 C
ctubckw VX1 X2 122f
ctubcks X2 GND 86f

* brown-out detector
xbod VBAT VX1 X2 GND VREF CKB RSTN_D0 LOW XGOOD bod

* controller inputs
* each pin of the controller loads its net with a few ff of gate and wire
xbrst RSTN GND GND X2 X2 RSTN_D0 sky130_fd_sc_hd__buf_1
cpin0 CKD GND 3f
cpin1 LOW GND 3f
cpin2 XGOOD GND 3f
cpin3 AWAKE GND 3f
cpin4 OVR GND 3f
cpin5 SEL0 GND 3f
cpin6 SEL1 GND 3f
cpin7 SEL2 GND 3f
cpin8 SEL3 GND 3f
cpin9 ACT0 GND 3f
cpin10 ACT1 GND 3f
cpin11 ACT2 GND 3f
cpin12 ACT3 GND 3f
cpin13 HRV0 GND 3f
cpin14 HRV1 GND 3f
cpin15 HRV2 GND 3f
cpin16 HRV3 GND 3f

* mode controller
* the rtl runs in icarus through d_cosim; its outputs drive kit cells on d0, so every level that
* the analog blocks see is a d0 cell output that follows x2
.model ctrl_in adc_bridge(in_low=0.35 in_high=0.45)
.model ctrl_out dac_bridge(out_low=0 out_high=1.2 t_rise=2n t_fall=2n)
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pmu_ctrl.vvp"]
ain [CKD RSTN_D0 LOW XGOOD AWAKE OVR SEL3 SEL2 SEL1 SEL0
+ ACT3 ACT2 ACT1 ACT0 HRV3 HRV2 HRV1 HRV0]
+ [d_ckd d_rstn d_low d_xgood d_awake d_ovr d_sel3 d_sel2 d_sel1 d_sel0
+ d_act3 d_act2 d_act1 d_act0 d_hrv3 d_hrv2 d_hrv1 d_hrv0] ctrl_in
actrl [d_ckd d_rstn d_low d_xgood d_awake d_ovr d_sel3 d_sel2 d_sel1 d_sel0
+ d_act3 d_act2 d_act1 d_act0 d_hrv3 d_hrv2 d_hrv1 d_hrv0]
+ [d_rsel3 d_rsel2 d_rsel1 d_rsel0 d_load d_ckb d_bodlow d_mode1 d_mode0] ctrl_rtl
aout [d_rsel3 d_rsel2 d_rsel1 d_rsel0 d_load d_ckb d_bodlow d_mode1 d_mode0]
+ [C_RSEL3 C_RSEL2 C_RSEL1 C_RSEL0 C_LOAD C_CKB C_BODLOW C_MODE1 C_MODE0] ctrl_out

* controller outputs, buffered in d0
xbo0 C_RSEL0 GND GND X2 X2 RSEL0 sky130_fd_sc_hd__buf_1
xbo1 C_RSEL1 GND GND X2 X2 RSEL1 sky130_fd_sc_hd__buf_1
xbo2 C_RSEL2 GND GND X2 X2 RSEL2 sky130_fd_sc_hd__buf_1
xbo3 C_RSEL3 GND GND X2 X2 RSEL3 sky130_fd_sc_hd__buf_1
xbo4 C_CKB GND GND X2 X2 CKB sky130_fd_sc_hd__buf_1
xbo5 C_LOAD GND GND X2 X2 LOAD_EN sky130_fd_sc_hd__buf_2
xbo6 C_BODLOW GND GND X2 X2 BOD_LOW sky130_fd_sc_hd__buf_1
xbo7 C_MODE0 GND GND X2 X2 MODE0 sky130_fd_sc_hd__buf_1
xbo8 C_MODE1 GND GND X2 X2 MODE1 sky130_fd_sc_hd__buf_1

* estimated wire loads
cwckb CKB GND 20f
cwsel0 RSEL0 GND 10f
cwsel1 RSEL1 GND 10f
cwsel2 RSEL2 GND 10f
cwsel3 RSEL3 GND 10f

.ends pmu
