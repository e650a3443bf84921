* whole-circuit harness: the top level with its pins driven through real source impedances
* a deck that includes it sets ovr, sel, awake, act and hrv, and drives VBAT (through its own
* battery resistance), the load on VX1 and RSTN_S (the reset source, before its resistor)
* the controller's flops clear on the falling edge of rstn in the co-simulator, which sees no
* edge in a level held from time zero, so a reset held low from the start leaves them unknown
* until a clock edge comes in reset. the standby and overload decks, which need the controller,
* pulse RSTN_S low after the operating point. the step-down decks still hold it low from the
* start, with the ring code from the override: with the pulse, main at ss_cold gave no clock.
.include ../ip/pmu.sp

* pin levels
.param vd0 = {2*vdd/6}
.param sel3 = {floor(sel/8)} sel2 = {floor(sel/4) - 2*floor(sel/8)}
+ sel1 = {floor(sel/2) - 2*floor(sel/4)} sel0 = {sel - 2*floor(sel/2)}
.param act3 = {floor(act/8)} act2 = {floor(act/4) - 2*floor(act/8)}
+ act1 = {floor(act/2) - 2*floor(act/4)} act0 = {act - 2*floor(act/2)}
.param hrv3 = {floor(hrv/8)} hrv2 = {floor(hrv/4) - 2*floor(hrv/8)}
+ hrv1 = {floor(hrv/2) - 2*floor(hrv/4)} hrv0 = {hrv - 2*floor(hrv/2)}

xpmu VBAT VX1 0 VREF RSTN RUN AWAKE OVR SEL0 SEL1 SEL2 SEL3
+ ACT0 ACT1 ACT2 ACT3 HRV0 HRV1 HRV2 HRV3 LOAD_EN BOD_LOW MODE0 MODE1 pmu

* reference from the system
vref vref_s 0 {vref}
rref vref_s VREF 10k

* run held low through the operating point and raised after 0.2 us, so the ring
* starts from its run stage and never from its dc point; the high level follows v_x1
vrunstep run_step 0 pwl(0 0 0.2u 0 0.21u 1)
brun run_s 0 v = v(VX1)*v(run_step)
rrun run_s RUN 10k

* static pins from the system, d0 levels behind 1 kohm
rrst RSTN_S RSTN 1k
vawake awake_s 0 {awake*vd0}
rawake awake_s AWAKE 1k
vovr ovr_s 0 {ovr*vd0}
rovr ovr_s OVR 1k
vsel0 sel0_s 0 {sel0*vd0}
rsel0 sel0_s SEL0 1k
vsel1 sel1_s 0 {sel1*vd0}
rsel1 sel1_s SEL1 1k
vsel2 sel2_s 0 {sel2*vd0}
rsel2 sel2_s SEL2 1k
vsel3 sel3_s 0 {sel3*vd0}
rsel3 sel3_s SEL3 1k
vact0 act0_s 0 {act0*vd0}
ract0 act0_s ACT0 1k
vact1 act1_s 0 {act1*vd0}
ract1 act1_s ACT1 1k
vact2 act2_s 0 {act2*vd0}
ract2 act2_s ACT2 1k
vact3 act3_s 0 {act3*vd0}
ract3 act3_s ACT3 1k
vhrv0 hrv0_s 0 {hrv0*vd0}
rhrv0 hrv0_s HRV0 1k
vhrv1 hrv1_s 0 {hrv1*vd0}
rhrv1 hrv1_s HRV1 1k
vhrv2 hrv2_s 0 {hrv2*vd0}
rhrv2 hrv2_s HRV2 1k
vhrv3 hrv3_s 0 {hrv3*vd0}
rhrv3 hrv3_s HRV3 1k

* pin loads of the system
cload_en LOAD_EN 0 50f
cbod_low BOD_LOW 0 20f
cmode0 MODE0 0 20f
cmode1 MODE1 0 20f
