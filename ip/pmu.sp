* power-management unit top level
.include ladder.sp
.include ring.sp
.include bod.sp

.subckt pmu VBAT VX1 GND VREF RSTN RUN AWAKE OVR SEL0 SEL1 SEL2 SEL3
+ ACT0 ACT1 ACT2 ACT3 HRV0 HRV1 HRV2 HRV3 LOAD_EN BOD_LOW MODE0 MODE1

* ladder and clock
xladder GND VX1 X2 X3 X4 X5 VBAT CK CKN ladder
xring VX1 X2 GND RUN RSEL0 RSEL1 RSEL2 RSEL3 CK CKN ring
xckd GND VX1 X2 CK CKD clock_converter

* brown-out detector
xbod VBAT VX1 X2 GND VREF CKB RSTN_D0 LOW XGOOD bod

* controller inputs, buffered in d0
xbi0 CKD GND GND X2 X2 B_CKD sky130_fd_sc_hd__buf_1
xbi1 RSTN GND GND X2 X2 RSTN_D0 sky130_fd_sc_hd__buf_1
xbi2 LOW GND GND X2 X2 B_LOW sky130_fd_sc_hd__buf_1
xbi3 XGOOD GND GND X2 X2 B_XGOOD sky130_fd_sc_hd__buf_1
xbi4 AWAKE GND GND X2 X2 B_AWAKE sky130_fd_sc_hd__buf_1
xbi5 OVR GND GND X2 X2 B_OVR sky130_fd_sc_hd__buf_1
xbs0 SEL0 GND GND X2 X2 B_SEL0 sky130_fd_sc_hd__buf_1
xbs1 SEL1 GND GND X2 X2 B_SEL1 sky130_fd_sc_hd__buf_1
xbs2 SEL2 GND GND X2 X2 B_SEL2 sky130_fd_sc_hd__buf_1
xbs3 SEL3 GND GND X2 X2 B_SEL3 sky130_fd_sc_hd__buf_1
xba0 ACT0 GND GND X2 X2 B_ACT0 sky130_fd_sc_hd__buf_1
xba1 ACT1 GND GND X2 X2 B_ACT1 sky130_fd_sc_hd__buf_1
xba2 ACT2 GND GND X2 X2 B_ACT2 sky130_fd_sc_hd__buf_1
xba3 ACT3 GND GND X2 X2 B_ACT3 sky130_fd_sc_hd__buf_1
xbh0 HRV0 GND GND X2 X2 B_HRV0 sky130_fd_sc_hd__buf_1
xbh1 HRV1 GND GND X2 X2 B_HRV1 sky130_fd_sc_hd__buf_1
xbh2 HRV2 GND GND X2 X2 B_HRV2 sky130_fd_sc_hd__buf_1
xbh3 HRV3 GND GND X2 X2 B_HRV3 sky130_fd_sc_hd__buf_1

* mode controller
* the rtl runs in icarus through d_cosim; the bridges sit between kit cells on d0, so every level
* seen by the analog blocks is a d0 cell output that follows x2
.model ctrl_in adc_bridge(in_low=0.35 in_high=0.45)
.model ctrl_out dac_bridge(out_low=0 out_high=1.2 t_rise=2n t_fall=2n)
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pmu_ctrl.vvp"]
ain [B_CKD RSTN_D0 B_LOW B_XGOOD B_AWAKE B_OVR B_SEL3 B_SEL2 B_SEL1 B_SEL0
+ B_ACT3 B_ACT2 B_ACT1 B_ACT0 B_HRV3 B_HRV2 B_HRV1 B_HRV0]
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
cwckd CKD GND 10f
cwckb CKB GND 20f
cwlow LOW GND 10f
cwxg XGOOD GND 10f
cwsel0 RSEL0 GND 10f
cwsel1 RSEL1 GND 10f
cwsel2 RSEL2 GND 10f
cwsel3 RSEL3 GND 10f

.ends pmu
