* ring oscillator, run and buffered on R0 (GND to X1)

* starved inverter
* header and footer mirror VBP and VBN, so both edges are starved and the trip point
* of the next stage matters little
.subckt ring_inv X1 GND VBP VBN A Y
+ params: wh=10 lh=1 wp=1.5 wn=1.5 lsw=0.5 wf=5 lf=1 lp=0.35
xh hd VBP X1 X1 sky130_fd_pr__pfet_01v8_lvt w={wh} l={lh} ad={0.29*wh} as={0.29*wh} pd={2*wh+0.58} ps={2*wh+0.58}
xp Y A hd X1 sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn Y A ft GND sky130_fd_pr__nfet_01v8_lvt w={wn} l={lsw} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xf ft VBN GND GND sky130_fd_pr__nfet_01v8_lvt w={wf} l={lf} ad={0.29*wf} as={0.29*wf} pd={2*wf+0.58} ps={2*wf+0.58}
cw Y GND 1.5f
.ends ring_inv

* starved nor, F high forces Y low and parks the branch behind it
.subckt ring_nor X1 GND VBP VBN A F Y
+ params: wh=10 lh=1 wp=1.5 wn=1.5 lsw=0.5 wf=5 lf=1 lp=0.35
xh hd VBP X1 X1 sky130_fd_pr__pfet_01v8_lvt w={wh} l={lh} ad={0.29*wh} as={0.29*wh} pd={2*wh+0.58} ps={2*wh+0.58}
xpf sg F hd X1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ static gate, wide so the switch below keeps its drive
xp Y A sg X1 sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn Y A ft GND sky130_fd_pr__nfet_01v8_lvt w={wn} l={lsw} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnf Y F GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf ft VBN GND GND sky130_fd_pr__nfet_01v8_lvt w={wf} l={lf} ad={0.29*wf} as={0.29*wf} pd={2*wf+0.58} ps={2*wf+0.58}
cw Y GND 1.5f
.ends ring_nor

* run stage, Y = nand(RUN, EN, A or B)
* RUN or EN low holds Y high without the header, so the stage rests in a defined
* state even with its bias off, and RUN rising launches one falling edge
.subckt ring_nand X1 GND VBP VBN RUN EN A B Y
+ params: wh=10 lh=1 wp=1.5 wn=1.5 lsw=0.5 wf=5 lf=1 wr=4 lp=0.35
xh hd VBP X1 X1 sky130_fd_pr__pfet_01v8_lvt w={wh} l={lh} ad={0.29*wh} as={0.29*wh} pd={2*wh+0.58} ps={2*wh+0.58}
xpb sg B hd X1 sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpa Y A sg X1 sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpr Y RUN X1 X1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ regular vt, only holds Y
xpe Y EN X1 X1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna Y A mr GND sky130_fd_pr__nfet_01v8_lvt w={wn} l={lsw} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb Y B mr GND sky130_fd_pr__nfet_01v8_lvt w={wn} l={lsw} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnr mr RUN me GND sky130_fd_pr__nfet_01v8_lvt w={wr} l={lsw} ad={0.29*wr} as={0.29*wr} pd={2*wr+0.58} ps={2*wr+0.58} $ wide, in series on the falling edge
xne me EN ft GND sky130_fd_pr__nfet_01v8 w={wr} l=0.15 ad={0.29*wr} as={0.29*wr} pd={2*wr+0.58} ps={2*wr+0.58}
xf ft VBN GND GND sky130_fd_pr__nfet_01v8_lvt w={wf} l={lf} ad={0.29*wf} as={0.29*wf} pd={2*wf+0.58} ps={2*wf+0.58}
cw Y GND 1.5f
.ends ring_nand

* three stages (Y n2 n3) while SHORT is high, five (Y n2 n4 n5 n6) while LONG is high
* the five-stage branch is smaller, which keeps the two lengths near a ratio of 5/3
.subckt ring_core X1 GND RUN EN VBP VBN SHORT LONG Y n2 n3 n4 n5 n6
+ params: wh=10 lh=1 wp=1.5 wn=1.5 lsw=0.5 wf=5 lf=1 wr=4 wp2=0.6 wn2=0.6 lp=0.35
x1 X1 GND VBP VBN RUN EN n3 n6 Y ring_nand wh={wh} lh={lh} lp={lp} wp={wp} wn={wn} lsw={lsw} wf={wf} lf={lf} wr={wr}
x2 X1 GND VBP VBN Y n2 ring_inv wh={wh} lh={lh} lp={lp} wp={wp} wn={wn} lsw={lsw} wf={wf} lf={lf}
x3 X1 GND VBP VBN n2 LONG n3 ring_nor wh={wh} lh={lh} lp={lp} wp={wp} wn={wn} lsw={lsw} wf={wf} lf={lf}
x4 X1 GND VBP VBN n2 SHORT n4 ring_nor wh={wh} lh={lh} lp={lp} wp={wp2} wn={wn2} lsw={lsw} wf={wf} lf={lf}
x5 X1 GND VBP VBN n4 n5 ring_inv wh={wh} lh={lh} lp={lp} wp={wp2} wn={wn2} lsw={lsw} wf={wf} lf={lf}
x6 X1 GND VBP VBN n5 n6 ring_inv wh={wh} lh={lh} lp={lp} wp={wp2} wn={wn2} lsw={lsw} wf={wf} lf={lf}
.ends ring_core

* fast ring node load, 1, 2.78, 7.7 or 21.4 times the node with A, B, C low
* the switches sit at the bottom plates, which carry the estimated 1% parasitic
.subckt ring_bank3 Y GND A B C params: ca=2.4 cb=5.05 cc=6.75
xca Y ba sky130_fd_pr__cap_mim_m3_1 w={ca} l={ca}
xsa ba A GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb Y bb sky130_fd_pr__cap_mim_m3_1 w={cb} l={cb}
xsb bb B GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc Y bc sky130_fd_pr__cap_mim_m3_1 w={cc} l={cc}
xsc bc C GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cba ba GND {0.01*2e-15*ca*ca}
cbb bb GND {0.01*2e-15*cb*cb}
cbc bc GND {0.01*2e-15*cc*cc}
.ends ring_bank3

* slow ring node load
.subckt ring_bank1 Y GND A params: ca=15 cf=5.2
xcf Y GND sky130_fd_pr__cap_mim_m3_1 w={cf} l={cf}
xca Y ba sky130_fd_pr__cap_mim_m3_1 w={ca} l={ca}
xsa ba A GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cba ba GND {0.01*2e-15*ca*ca}
.ends ring_bank1

* reference amplifier on D0, five-transistor ota
* part of the tail is gated by the resistor node, so G slews up fast after the node's
* first overshoot, and part by VREF, so the amplifier keeps its current while the node
* is low. the VREF part is lvt: as a regular-vt device it gave 10 nA at ss and 0 C, and
* G then took tens of us to come back down after the node had fallen far below VREF.
* EN cuts the tail at the slow codes
.subckt ring_amp X2 GND EN INP INN OUT
xm1 d1 INP t GND sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 OUT INN t GND sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 d1 d1 X2 X2 sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 OUT d1 X2 X2 sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5 t INN tm GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ with xm7, about 40, 70 and 120 nA at ss_cold, tt and ff_hot
xm7 tm INN te GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm8 t INP te GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the resistor node's half, for a fast slew after an overshoot
xm6 te EN GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwt t GND 1f
cwd d1 GND 1f
.ends ring_amp

* fast bias: the amplifier forces VREF across xr through the pass device, and the
* same gate G feeds the footer reference
* EN low opens the source switch and grounds G, so every branch is off and the loop
* restarts from a full-on pass device when EN rises
.subckt ring_bias X1 X2 GND EN ENB G VR VBP VBN
+ params: lr=1150 cg=30
xsw xs ENB X2 X2 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgo G ENB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcg G GND sky130_fd_pr__cap_mim_m3_1 w={cg} l={cg} $ dominant pole of the loop
xpass VR G xs X2 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr VR GND GND sky130_fd_pr__res_xhigh_po w=0.35 l={lr} $ 8.5 Mohm at typical, 70 nA

* fallback: pulls G down once X2 is too low for the amplifier
* the diode keeps it at pA at ss and 0 C and under 3 nA at ff and 70 C, so the
* amplifier overrides it wherever it works
xfb1 G X1 fb1 GND sky130_fd_pr__nfet_01v8 w=0.42 l=12.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb2 fb1 fb1 fb2 GND sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb3 fb2 EN GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* footer reference at 2.58 times the resistor current, header reference from it
xd0 VBN G xs X2 sky130_fd_pr__pfet_01v8_lvt w=10.3 l=1 ad=2.99 as=2.99 pd=21.18 ps=21.18
xnd VBN VBN GND GND sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ half a footer
xcp VBP VBN GND GND sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpd VBP VBP X1 X1 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1.6 headers, footers carry 3.2 times the headers

* hot trim
* the leak of xbl reaches what xbm can sink only near the fast hot corner, where xbm
* then takes about half of the footer reference; at typical it takes 2% and at ss and
* 0 C nothing. this offsets the faster switches and lower resistor at ff and 70 C.
xbl bm VBN VBN VBN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbm bm VBN GND GND sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

cwg G GND 2f
cwr VR GND 2f
cwn VBN GND 3f
cwp VBP GND 3f
.ends ring_bias

* slow bias: one branch from X1 through the header reference, a chain gated at V_X1
* and the footer reference; K shorts all but the first 4 um of the chain's 80 um
.subckt ring_slow_bias X1 GND K VBP VBN
xpd VBP VBP X1 X1 sky130_fd_pr__pfet_01v8_lvt w=2.2 l=4 ad=0.638 as=0.638 pd=5.98 ps=5.98
xc1 VBP X1 c1 GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2 c1 X1 c2 GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3 c2 X1 c3 GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4 c3 X1 c4 GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc5 c4 X1 VBN GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk c1 K VBN GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd VBN VBN GND GND sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwn VBN GND 2f
cwp VBP GND 2f
.ends ring_slow_bias

.subckt ring_nor2 X1 GND A B Y
xpa mp A X1 X1 sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpb Y B mp X1 sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xna Y A GND GND sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnb Y B GND GND sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends ring_nor2

* R0 inverter; l = 0.5 pfets hold the fast hot leak to about 13 nA/um
.subckt ring_buf X1 GND A Y params: wp=1 wn=2
xp Y A X1 X1 sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn Y A GND GND sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends ring_buf

.subckt ring_d0nor X2 GND A B Y
xpa m A X2 X2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb Y B m X2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna Y A GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb Y B GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ring_d0nor

.subckt ring_d0inv X2 GND A Y
xp Y A X2 X2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn Y A GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ring_d0inv

.subckt ring X1 X2 GND VREF RUN SEL0 SEL1 SEL2 SEL3 CK CKN

* decoder, on D0
* SEL3 high selects the fast ring and turns its reference on
* SEL0 high selects the three-stage ring, low the five-stage ring
* SEL1 and SEL2 low add node capacitance (CA, CB, CC high); in the slow ring SEL1 high
* shortens the bias chain instead and SEL2 low adds its one capacitor
xds X2 GND SEL3 SLOW ring_d0inv
xdl X2 GND SEL0 LONG ring_d0inv
xda X2 GND SEL1 CA ring_d0inv
xdb X2 GND SEL2 CB ring_d0inv
xdc X2 GND SEL1 SEL2 CC ring_d0nor

* fast ring, codes 8 to 15
xamp X2 GND SEL3 VR VREF G ring_amp
xbias X1 X2 GND SEL3 SLOW G VR FBP FBN ring_bias
xfast X1 GND RUN SEL3 FBP FBN SEL0 LONG FY F2 F3 F4 F5 F6 ring_core
xfc1 FY GND CA CB CC ring_bank3
xfc2 F2 GND CA CB CC ring_bank3
xfc3 F3 GND CA CB CC ring_bank3
xfc4 F4 GND CA CB CC ring_bank3
xfc5 F5 GND CA CB CC ring_bank3
xfc6 F6 GND CA CB CC ring_bank3

* slow ring, codes 0 to 7
* headers of l = 4 keep the fast hot leak of each under 0.1 nA, below its bias
xsbias X1 GND SEL1 SBP SBN ring_slow_bias
xslow X1 GND RUN SLOW SBP SBN SEL0 LONG SY S2 S3 S4 S5 S6 ring_core wh=0.42 lh=4 wp=0.42 wn=0.42 lsw=0.5 wf=4 lf=1 wp2=0.42 wn2=0.42 wr=0.84
xsc1 SY GND CB ring_bank1
xsc2 S2 GND CB ring_bank1
xsc3 S3 GND CB ring_bank1
xsc4 S4 GND CB ring_bank1
xsc5 S5 GND CB ring_bank1
xsc6 S6 GND CB ring_bank1

* output select
* the ring not selected rests with its run stage high, so M is the and of both
* the slow ring swings only to about 0.3 V at ss and 0 C, so its tap has a low threshold
xof X1 GND FY FB ring_buf wp=0.6 wn=1.5
xosp SB SY X1 X1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xosn SB SY GND GND sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo X1 GND FB SB M ring_nor2

* clock buffers, CK low while RUN is low
* CKN takes one stage fewer than CK, so it leads by one buffer delay
xb1 X1 GND M C1 ring_buf wp=0.84 wn=2
xb2 X1 GND C1 C2 ring_buf wp=2 wn=5
xb3 X1 GND C2 CK ring_buf wp=5 wn=14
xb4 X1 GND M D1 ring_buf wp=0.84 wn=2
xb5 X1 GND D1 CKN ring_buf wp=3.5 wn=9

* estimated wire loads
cwfb FB GND 1f
cwsb SB GND 1f
cwm M GND 1f
cwc1 C1 GND 1f
cwc2 C2 GND 1f
cwd1 D1 GND 1f
cwck CK GND 5f
cwckn CKN GND 5f
.ends ring
