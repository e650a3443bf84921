.subckt bod VBAT X1 X2 GND VREF CKB RSTN LOW XGOOD

* divider, 280 Mohm
* lengths set tap_good, tap_release and tap_trip at 0.10833, 0.17647 and
* 0.19355 of VBAT, including the substrate voltage coefficient of the upper
* segments. Each top segment stands for a run of strips in series.
xrg tap_good GND GND sky130_fd_pr__res_xhigh_po w=0.35 l=4112.49
xrr tap_release tap_good GND sky130_fd_pr__res_xhigh_po w=0.35 l=2587.08
xrh tap_trip tap_release GND sky130_fd_pr__res_xhigh_po w=0.35 l=648.49
xrt1 div1 tap_trip GND sky130_fd_pr__res_xhigh_po w=0.35 l=7660.08
xrt2 div2 div1 GND sky130_fd_pr__res_xhigh_po w=0.35 l=7660.08
xrt3 div3 div2 GND sky130_fd_pr__res_xhigh_po w=0.35 l=7660.08
xrt4 VBAT div3 GND sky130_fd_pr__res_xhigh_po w=0.35 l=7660.08

* divider compensation
* each capacitor also carries the charging current of every node capacitance
* below it (poly to substrate, reservoir, gates, wiring), so the taps follow
* VBAT without lag. The top section is split to keep each mim near one rung.
xcg tap_good GND sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xcr tap_release tap_good sky130_fd_pr__cap_mim_m3_1 w=64.41 l=64.41
xch tap_trip tap_release sky130_fd_pr__cap_mim_m3_1 w=137.42 l=137.42
xct1 div1 tap_trip sky130_fd_pr__cap_mim_m3_1 w=52.28 l=52.28
xct2 div2 div1 sky130_fd_pr__cap_mim_m3_1 w=55.04 l=55.04
xct3 div3 div2 sky130_fd_pr__cap_mim_m3_1 w=59.07 l=59.07
xct4 VBAT div3 sky130_fd_pr__cap_mim_m3_1 w=64.27 l=64.27

* estimated mim bottom plates, 1% to ground
cbr tap_good GND 83f
cbh tap_release GND 378f
cbt1 tap_trip GND 55f
cbt2 div1 GND 61f
cbt3 div2 GND 70f
cbt4 div3 GND 83f

* kickback reservoir, 2 pF
xck tap_trip GND sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* estimated wire loads, divider
cwg tap_good GND 5f
cwr tap_release GND 5f
cwt tap_trip GND 5f
cw1 div1 GND 2f
cw2 div2 GND 2f
cw3 div3 GND 2f

* reference filter
* 46 Mohm and 7.2 pF copy the capacitance and recovery time of the tap pair,
* so kickback moves both inputs alike whatever drives VREF. Rstn low bypasses
* the resistor so that vref_local is settled when the first decision comes.
xrv vref_local VREF GND sky130_fd_pr__res_xhigh_po w=0.35 l=6250
xcv vref_local GND sky130_fd_pr__cap_mim_m3_1 w=59.81 l=59.81
xbyp vref_local RSTN VREF X2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwv vref_local GND 5f

* tap select
* the reference side carries a matching on and off switch. 32/0.7 keeps the
* on-resistance low against the kick and the switch mismatch small, and each
* body sits on its own source to lower the threshold.
xstrip in_tap low_q tap_trip tap_trip sky130_fd_pr__pfet_01v8_lvt w=32 l=0.7 ad=9.28 as=9.28 pd=64.58 ps=64.58
xsrel in_tap lowb_q tap_release tap_release sky130_fd_pr__pfet_01v8_lvt w=32 l=0.7 ad=9.28 as=9.28 pd=64.58 ps=64.58
xsref in_ref GND vref_local vref_local sky130_fd_pr__pfet_01v8_lvt w=32 l=0.7 ad=9.28 as=9.28 pd=64.58 ps=64.58
xsdum in_ref X2 vref_local vref_local sky130_fd_pr__pfet_01v8_lvt w=32 l=0.7 ad=9.28 as=9.28 pd=64.58 ps=64.58

* strongarm
* inputs are 8/4 (32 um^2) for 14 mV at 3 sigma at the battery from the pair.
* Pull-ups are hvt because lvt ones leak about 1 uA at ff_hot.
xtail tail CKB GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin1 p in_tap tail GND sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin2 q in_ref tail GND sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xln1 outn outp p GND sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln2 outp outn q GND sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp1 outn outp X2 X2 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp2 outp outn X2 X2 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1 p CKB X2 X2 sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrp2 q CKB X2 X2 sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrp3 outn CKB X2 X2 sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrp4 outp CKB X2 X2 sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* estimated wire loads, comparator
cwit in_tap GND 2f
cwir in_ref GND 2f
cwp p GND 2f
cwq q GND 2f
cwon outn GND 2f
cwop outp GND 2f
cwtl tail GND 1f

* output buffers, equal loads on outp and outn
xbp1n setb outp GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp1p setb outp X2 X2 sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbp2n set_n setb GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp2p set_n setb X2 X2 sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn1n clrb outn GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn1p clrb outn X2 X2 sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn2n clr_n clrb GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn2p clr_n clrb X2 X2 sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* sr latch, rstn sets low
xlsn1 low_q set_n lsm1 GND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlsn2 lsm1 lowb_q lsm2 GND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlsn3 lsm2 RSTN GND GND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlsp1 low_q set_n X2 X2 sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlsp2 low_q lowb_q X2 X2 sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlsp3 low_q RSTN X2 X2 sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlcn1 lowb_q clr_n lcm GND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlcn2 lcm low_q GND GND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlcp1 lowb_q clr_n X2 X2 sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlcp2 lowb_q low_q X2 X2 sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* low output
xlon LOW lowb_q GND GND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlop LOW lowb_q X2 X2 sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* estimated wire loads, logic
cwsetb setb GND 1f
cwset set_n GND 1f
cwclrb clrb GND 1f
cwclr clr_n GND 1f
cwlq low_q GND 2f
cwlbq lowb_q GND 2f

* xgood, v_x1 against tap_good
* equal long nfets with grounded sources balance at equal gates. 0.42/16 sets
* about 0.7 nA a branch at tt (l=20 fails the first time point at ss_cold).
xgmr gref tap_good GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgpr gref gref X2 X2 sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgmx gsense X1 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgpx gsense gref X2 X2 sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hysteresis, a quarter of the reference current while xgood is low
xgph ghyst gref X2 X2 sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgps gsense XGOOD ghyst X2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage
xgpg ggain gref X2 X2 sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgmg ggain gsense GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* xgood output
* the first inverter is long to bound its crossover current on the slow edge. its pull-up is
* regular vt: an hvt one could not lift gbuf once a collapsing ladder took X2 down to 0.7 V,
* so xgood stayed high with V_X1 at 0.05 V
xgb1n gbuf ggain GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgb1p gbuf ggain X2 X2 sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgb2n XGOOD gbuf GND GND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgb2p XGOOD gbuf X2 X2 sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* estimated wire loads, xgood
cwgr gref GND 2f
cwgs gsense GND 2f
cwgh ghyst GND 1f
cwgg ggain GND 1f
cwgb gbuf GND 1f

.ends bod
