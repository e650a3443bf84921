* gate drivers of the switch column
*
* state nodes for .ic, under a column instance:
*   xs0.xcc.u              clock converter, copy of CK (low = CK low)
*   xs1.q ... xs4.q        converter latches (high = CK low)
*   xsK.xno.an, xsK.xno.ap arming latches, K = 0 to 4 (low = clear)
*   xs0.g0, xs0.h0         SH0 gate pair
*   xs4.g5, xs4.h5         SL5 gate pair
* cap_mim_m3_1 is connected top plate first. the deep n-well junctions join two
* rails, so they sit with the instances in ip/ladder.sp and ip/pmu.sp as plain
* capacitors: the kit diode's series resistance of about 1 nohm turns rail
* currents into solver noise.

.subckt clock_converter X0 X1 X2 CK OUT

* copy of CK one rung up, ac-coupled into a latch in a p-well at X1
* the coupling is about 13 times the drawn node, so a kick clears the trip
* point under mismatch even while the keeper fights it. the forward inverter is
* lvt so it regenerates on a 0.52 V rung at ss and 0 C, and wide because the
* same kick couples 0.15 V into ub through the wiring. the keeper is regular
* vt: a 3 ns edge still overrides it at ff and 70 C, and it pulls a node kicked
* past its rail back within a half period at ss and 0 C.
xcu u CK sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xup ub u X2 X2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun ub u X1 X1 sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xkp u ub X2 X2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn u ub X1 X1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* split inverter: the pull-up is gated by the copy and the pull-down by CK,
* so neither fights the other and no path stays on. both are lvt because
* each gets one rung of drive, 0.43 V on a sagged ladder at ss and 0 C.
* the pull-up is two l = 0.35 devices in series: one alone leaks about 0.1 uA
* at ff and 70 C, and l = 0.5 gives a quarter of the current at 0.43 V. they
* are 1.68 wide so that y, with its drawn 6 fF, rises within 80 ns there.
xyp ys u X2 X2 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xyp2 y u ys X2 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xyn y CK X0 X0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ l = 0.5 carries 5 to 7 times the current of l = 0.15 at 0.43 V

* output, in phase with CK, switching high so a slow fall of y is seen early
xop OUT y X2 X2 sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xon OUT y X0 X0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, trips before y has risen a full rung

.ends clock_converter

.subckt slice0 X0 X1 X2 F0 F1 CK OUT

xcc X0 X1 X2 CK cd clock_converter
xno X2 X0 cd pn pp nonoverlap

* clock to slice 1, inverted
xoutp OUT cd X2 X2 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoutn OUT cd X0 X0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SL0 driver, sized for the drawn gl1 and gl
xl1p gl1 pn X2 X2 sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xl1n gl1 pn X0 X0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xl2p gl gl1 X2 X2 sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xl2n gl gl1 X0 X0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* switches SL0 and SH1
xsl0 F0 gl X0 X0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 5/12 of the charge
xsh1 F1 pp X2 X2 sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ 1/12 of the charge

* SH0 bootstrap drive, b0 in phase with pp
* b0 carries 15 fF of wiring besides the coupling capacitor, and SH0 must turn
* on within 200 ns of CK on the sagged ladder at ss and 0 C
xb1p b0b pp X2 X2 sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xb1n b0b pp X0 X0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt, turns SH0 off in time at X2 = 0.86 V
xb2p b0 b0b X2 X2 sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 nf=3 ad=0.754 as=0.754 pd=6.36 ps=6.36
xb2n b0 b0b X0 X0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=2 ad=0.377 as=0.754 pd=3.18 ps=6.36

* SH0 gate, X1 when off and about X1 - 0.9*X2 when on
xcg0 g0 b0 sky130_fd_pr__cap_mim_m3_1 w=12.89 l=12.89 $ 9 times the gate
xch0 h0 b0b sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
* the load on h0 holds its swing near 0.6*X2. a long stop of the clock with
* SH0 on lets g0 leak up to X1, the next edge kicks it 0.9 V past X1, and with
* the full h0 swing the restorer pair then saw 2.0 V.
xch0l h0 X1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* restorers, pmos only because g0 and h0 go one rung below the substrate
xrg0 g0 h0 X1 X1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, holds 500 us at ff and 70 C
xrh0 h0 g0 X1 X1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* the cross-coupled pair keeps any offset on the coupling capacitor, so g0
* forced a whole swing low would hold SH0 on for good. this restorer, gated
* from pp through an inverter on X0 to X1, returns g0 to X1 in every off phase.
xr0p r0n pp X1 X1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr0n r0n pp X0 X0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xra0 g0 r0n X1 X1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* regular vt: an lvt SH0 of this drive leaks about 2 uA at ff and 70 C
xsh0 F0 g0 X1 X1 sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9 $ 5/12 of the charge, within the fsl budget at ss and 0 C

.ends slice0

.subckt slice VL VM VH FL FH IN OUT

* ac-coupled converter from the slice below
* the keeper is starved by devices gated at the mid rung, so a coupled edge
* can flip it while it still holds the level through a 500 us half period.
* the inverter is wide for the 20 fF of drawn qb: on the sagged ladder slice 1
* sees less than a rung of drive and must still flip within 40 ns.
xcu q IN sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 12 times the drawn latch node, for a sagged rung below the slice
xqp qb q VH VH sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xqn qb q VL VL sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xkp1 q qb kp VH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkp2 kp VM VH VH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn1 q qb kn VL sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ wide to clamp q when a latch that came up low is kicked below VL
xkn2 kn VM VL VL sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

xno VH VL qb pn pp nonoverlap

* clock to the next slice, inverted, into the next coupling capacitor and 20 fF of riser
xoutp OUT qb VH VH sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xoutn OUT qb VL VL sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* switches SLk and SHk+1, 1/12 of the charge each
xsl FL pn VL VL sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsh FH pp VH VH sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

.ends slice

.subckt slice4 VL VM VH FL FH IN

* ac-coupled converter, as in the middle slices
xcu q IN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xqp qb q VH VH sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xqn qb q VL VL sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xkp1 q qb kp VH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkp2 kp VM VH VH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn1 q qb kn VL sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xkn2 kn VM VL VL sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

xno VH VL qb pn pp nonoverlap

* switches SL4 and SH5, 1/12 of the charge each
xsl FL pn VL VL sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsh FH pp VH VH sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* SL5 bootstrap drive, b5 in phase with pn
xb1p b5b pn VH VH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb1n b5b pn VL VL sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2p b5 b5b VH VH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb2n b5 b5b VL VL sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SL5 gate, X5 when off and about X5 + 0.85*(X6 - X4) when on, above the battery
xcg5 g5 b5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 6 times the drawn gate node
xch5 h5 b5b sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* restorers, nmos in a p-well at X5 inside the slice tub, because g5 and h5
* rise one rung above the n-well and no p+ may sit on them
xrg5 g5 h5 VM VM sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrh5 h5 g5 VM VM sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* offset restorer as for SH0, gated from pn through an inverter on X5 to X6
xr5p r5n pn VH VH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr5n r5n pn VM VM sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xra5 g5 r5n VM VM sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xsl5 FH g5 VM VM sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for the coupled drive, 1/12 of the charge

.ends slice4
