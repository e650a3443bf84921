* non-overlap generator with power-up arming
*
* state nodes for .ic: an (sl side armed), ap (sh side armed)
* an and ap power up low, which holds PN low and PP high until CK has been
* low and then high, so a slice comes up with both switches open.

.subckt nonoverlap VDD VSS CK PN PP

* dead-time delay, two stages slow on their rising output only
* the starving pfets are lvt so that the delay tracks the slice step down to
* a 0.86 V span at ss and 0 C, where a regular one barely conducts. they sit on
* the rail side and stay inverted: on the output side their channel charge
* kicked a1 and a2 0.27 V below VSS at every edge. the gate capacitors on a1 and
* a2 make up the delay at ff and 70 C and keep the charge that d1 and d2 share
* with the output small. the a1 stage starves through half the length of the
* a2 stage because drawn a1 carries 13 to 16 fF of track to the pp gate and
* the arming latches: with l = 3, SH0 turned on 270 ns after CK on the sagged
* ladder at ss and 0 C, past the 200 ns half period.
xd1p a1 CK d1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1s d1 VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1n a1 CK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, a regular one at 0.86 V let mismatch hold SH on 13 ns into slice 1's SL
xd1c VDD a1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2p a2 a1 d2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2s d2 VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2n a2 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2c VDD a2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* arm latch, sl side: set while CK is low
* during a slow battery ramp the slice sits below threshold for tens of us,
* where pmos leakage wins and every node drifts high. the devices that pull an
* high are hvt or long and its pull-down is lvt, so an stays low until a set,
* which acts mainly through anb.
xanset an CK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xanbset anb a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xanp an anb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xann an anb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xanbp anb an VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xanbn anb an VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* arm latch, sh side: set while CK is high, once the sl side is armed, so a
* slice that powers up on either clock level keeps both switches open
xapset1 aps1 anb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xapset2 ap a1 aps1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xapbset1 apb CK apbs VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xapbset2 apbs an VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xapp ap apb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xapn ap apb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xapbp apb ap VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xapbn apb ap VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sl enable, pnb = nand(an, CK, a2)
* a2 sits at the bottom of the stack, where the stack nodes cannot kick the
* slow a2 below the rail. the stack is wide so pnb falls within 30 ns on a
* 0.86 V span at ss and 0 C.
xpnbp1 pnb a2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpnbp2 pnb CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpnbp3 pnb an VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpnbn1 pnb an pns1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpnbn2 pns1 CK pns2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpnbn3 pns2 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpnp PN pnb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpnn PN pnb VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* sh enable, PP = nand(a1, ap)
xppp1 PP a1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xppp2 PP ap VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xppn1 PP a1 pps VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xppn2 pps ap VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends nonoverlap
