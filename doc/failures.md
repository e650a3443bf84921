# Design failures

Each failure met while designing the first cut, with its cause and the fix that was kept.

## Switch column and gate drivers

| failure | cause | fix |
|---|---|---|
| The internal clock node shorted to the port CK. | ngspice names are not case-sensitive, so `ck` and `CK` were one net. | The internal node was renamed. |
| The converter latch sat at mid-rail, slow and drawing crowbar current. | A coupling ratio of 0.6 could not carry the latch past its trip point. | The coupling capacitor is nine times the node. |
| The arming latch of the non-overlap generator did not set at ss_cold. | It was set from one side only. | It is set from both sides, with long devices opposing it. |
| Driver energy read 70 pJ a period. | The kit's p-well to deep n-well diode has a series resistance of about 1 nohm, which turned the rail currents into solver noise. | The tub diodes are left out of the schematic. |
| A dead-time stage gave almost no delay. | Its long starving device sat on the rail side and dumped its channel charge into the output. | The long device sits on the output side. |
| SL0 turned on before SH5 turned off, while every adjacent pair had margin. | The dead time covered one slice step, not the climb of the clock up the column. | The dead time covers the whole climb. |
| A node of the dead-time stage was kicked 0.4 V below its rail, 1.99 V across a device on a 1.57 V span. | A fast fall coupled through the stack. | A MOS capacitor on the node, which was moved to the bottom of the stack. |
| SH0 leaked about 2 uA at ff_hot. | pfet_01v8_lvt leaks about 120 nA/um at ff and 70 C. | SH0 is a regular pfet_01v8 of 37 um. |
| SL5 stayed on after a forced offset. | The cross-coupled bootstrap pair held any offset. | One more restoring device, gated from the slice logic. |
| SL1 and SH1 shorted X1 to X2 during a slow ramp. | PMOS leakage armed the latches before the clock ran. | Long or high-threshold pull-ups, low-threshold pull-downs, and the SH side arms only after the SL side. |
| One mismatch sample at tt fought for 7 uA and 2.1 pJ a period. | A converter copy did not flip. | 180 fF of coupling and a rebalanced latch. |
| SH0 on-resistance read high at ss_cold. | The measuring window opened before SH0 was fully on. | The window is the second half of each phase. |
| Driver energy read 0.46 pJ a period while the column drew 0.614 pJ. | The energy run stopped at 1.25 us but integrated to 1.58 us, and ngspice integrates only to the end of the data, so 1.34 periods were divided by 2. | The run covers its window (100 ns and three periods). |
| The converter took 144 ns on a 0.43 V rung at ss_cold. | nfet_01v8_lvt at l = 0.15 passes about 2 nA/um there, where l = 0.5 passes five to seven times more. | A 6/0.5 pull-down and a stacked lvt pull-up. |
| A single 1.26/0.35 lvt pull-up drew about 0.1 uA at ff_hot. | lvt pfet leakage. | Two in series. |
| PP of slice 0 never switched on a 0.86 V span. | The regular l = 1 starving pfets of the dead-time stages are subthreshold there. | lvt starving devices of l = 3. |
| a1 and a2 went 0.27 V below VSS (1.64 V across a device at ff_hot). | Channel charge of the output-side lvt starving devices. | The starving devices sit on the rail side, with gate capacitors on a1 and a2. |
| Slice 1's latch sat at 0.4 of its span on a sagged ladder. | A 0.86 V input into a 0.99 V slice, with a keeper starved by a 0.43 V rung. | Coupling capacitor of 5.2 x 5.2 um. |
| SH0 turned off after SL1 turned on at a low rung. | b0b was driven by a regular nfet with 0.86 V of drive. | lvt xb1n. |
| One mismatch sample gave -12.6 ns of dead time at the low rung. | a1 was pulled down by a minimum regular nfet at 0.86 V. | lvt xd1n. |
| 2.02 V across SH0's restorer pair. | g0 leaks up to X1 during a long clock stop with SH0 on, and the next edge kicks it. | A 2 x 2 um MIM from h0 to X1. |
| 1.96 to 2.17 V across a device after a converter powers up opposite to its input. | The ac-coupled kick past the rail on the first edge. | Split into the two rows below. |
| 1.865 V across slice 1's converter latch at 374 ns of the main run at tt (1.849 V at ff_hot), extracted. | The latch came up low against its input at the operating point, and the first edge kicked q 0.49 V below VL past the minimum pull-down keeper. | Pull-down keepers of 1.26 um, which clamp q: 1.664 V at tt and 1.649 V at ff_hot. |
| In the forced-state start-up of pattern 2 at tt, 2.26 V across slice 4's converter latch in column b at 812 ns and 2.23 V across slice 3's in column a at 292 ns. | A latch that came up high is kicked about 0.8 V above VH. The coupled edge from the slice below rises 0.8 V in under 0.5 ns, which takes about 250 uA to clamp, and the starved pull-up keeper passes far less. | Open (pending item startup_overstress). Pull-up keepers of 1.26 um gave 2.10 V and of 2 um 2.03 V. A 2/0.35 lvt clamp with its gate on VH, in series with a device gated by qb, gave 2.13 V. The 1.26 um keepers failed a flip on the sagged ladder at ss_cold (q of slice 4 stayed at 0.26 of its span) and in 3 of 30 mismatch samples at ss_cold and 1 at tt, and the clamp's load on q failed three flips on the sagged ladder at ss_cold, so neither was kept. |
| On the sagged ladder at ss_cold, 14 of 30 mismatch samples had one to four converters that did not flip and 13 gave no SH0 edge in the measured period. | In those samples q of slices 2 to 4 rests at 0.25 to 0.41 of its span in its low state. No row samples that pass. | Open. The counts are the same with the minimum pull-down keepers. |
| nfet_01v8_lvt at l = 0.8 with 2 um fingers aborted the run at ss. | That size falls in a model bin with a negative pclm. | Other sizes. |

## Column layout

| failure | cause | fix |
|---|---|---|
| Magic reported licon.14 and licon.9 with psdm.5a. | A gate contact sat 0.165 um from a taller neighbour's diffusion. | The gap between devices is 0.6 um. |
| The extracted column did not switch at ss_cold in the first drawing. | One wiring channel with long tracks put 11 to 24 fF on q and u and 19 fF on a1, against 0.5 fF estimates. | A split channel, shared track rows, guarded rows, thin wiring, source drops to the taps and stacked diffusion. |
| m1.2 notch at a tap. | A tap stitch overshot the tap strip beside a source drop. | Stitches start on the strip. |
| m2.2 notch of 5 nm. | A via1 pad and a via2 pad of one net were drawn apart. | Landing pads are merged per net. |
| npc.2 and poly.2 in series stacks. | One npc square per gate pad, and the middle pad at exactly the poly spacing. | One npc strip a stack, and a middle pad of 0.27 um. |
| Poly spacing after a stack. | The 0.9 um implant gap overrode the 1.2 um pad gap. | Gaps combine by their maximum. |
| LVS refused the column's schematic. | 72 plain capacitors (wire loads, bottom-plate estimates and tub junctions) cannot be drawn. | They left the drawn cell's schematic. The tub junctions, computed from the drawn tubs, sit in the ladder and beside the CKD converter at the top level. |
| The column bench gave no figure on the extracted column. | It probed device currents by instance name, and extraction renumbers the devices. | Node voltages and bench-source currents only. The shoot-through charge, which needed device currents, is no longer measured. |
| signoff reported that the column deck never used {vdd}. | Its scan of the deck stops at the space in an expression such as {(1 - low)*vdd}. | The deck sets .param vbat = {vdd}. |
| SL5 was 60 to 100 kohm and fsl 919 to 1200 ohm at ss_cold on the extracted column. | 6 fF of drawn wiring on g5 cut the coupling ratio. | xcg5 from 3.6 to 5 um. |
| Four converters failed to flip on the sagged ladder, extracted. | Slice 1's qb had 20 fF of drawn track, and q landed 0.21 V above VL. | A wider latch inverter, xcu of 8 um and a stronger clock-out inverter. |
| Slice 0's SH never turned on in the second period, extracted. | The arming latch node ap had 16 fF of track, and its hvt pull-ups need about 1 us at 0.86 V. | The arming latches sit between the PN and PP gates, and the sagged-ladder pass measures the fourth period. |
| Slice 0 switched 230 to 275 ns after CK on the sagged ladder, within a half period of 200 ns. | Drawn wiring on y, cd, a1 and pp. | Shorter starving devices and wider pull-ups and stacks (SL0 at 189 ns, SH0 at 190 ns). |
| One ss_cold sample kept the slice-0 converter's old state. | A wider xyp loaded u, and 1.6 fF of u to ub coupling kicked ub 0.15 V above X2. | xcu of 11 um and xun of 1.26 um. |
| A wider xyn of 8 um slowed the CK-fall path by 15 ns. | Its drain loads y. | Back to 6 um. |
| One column draws 1.46 pJ a period at tt on the extracted column, against 0.5 pJ. | About 700 fF of drawn wiring on the internal switching nets, where tracks run 60 to 80 um; the devices alone account for about 0.58 pJ. | Open (pending row driver_energy): aligning the NMOS and PMOS rows gave 1.36 pJ, the sizes that the other rows need brought it back to 1.48 pJ, and a wider track pitch, dropping the delay capacitors and a smaller PP stack each failed another row. One track for each net with terminals in both rows, wherever its drops cross clear of other drops, and the clock risers c2 to c4 beside the converters took the internal wiring from 699.8 to 683.2 fF and gave 1.457 pJ. The first alone took it to 691.3 fF, and the c1 riser beside slice 0's converter as well to 681.1 fF, but then u of slice 0 missed its flip in 2 of 30 mismatch samples at ss_cold. Since the schematic alone draws 0.578 pJ, no floorplan meets the row without smaller devices or lower swings. |

## Brown-out detector

| failure | cause | fix |
|---|---|---|
| Taps rose 12% above their DC share near 1 kHz. | The compensation capacitors were sized for the divider's own parasitics, without the comparator gate. | The gate and reservoir loads are counted, with a 5 pF bottom capacitor. |
| Release at 3.34 V and trip at 3.20 V. | The comparator kicked 15 mV into the taps, while VREF recovered far faster. | A 2 pF reservoir on the tap pair and a VREF filter matched to the divider in capacitance and recovery time. |
| Offset of tens of mV with two input pairs, one for each tap. | The idle pair dumped its floating source charge into the latch nodes. | One input pair with a tap multiplexer. |
| LOW cleared after the first decision following reset. | Tails gated through NOR gates lagged the reset PMOS, and the glitch decided. | The tail and the reset share CKB. |
| Trip 19 mV high. | A capacitor behind the multiplexer moved 14.6 mV into the taps at each tap change. | The reservoir sits on the tap pair itself. |
| The SR latch settled in a wrong state in simulation. | With 1 us steps or reltol of 1e-3, Newton converged to a wrong solution of the latch. | The bench runs with reltol 1e-4 and a 500 ns maximum step. |
| The bod bench took 263 s. | Each res_xhigh_po instance costs about 7 us per Newton iteration. | Eight divider instances instead of 35, 140 decisions and no clock between the staircases (14 s). |
| No operating point at ss_cold. | Newton diverged on res_xhigh_po, and nfet_01v8 at l = 20 um failed the first time point from zero bias. | `.nodeset` on the divider, and XGOOD devices at l = 16 um. |
| 19 nA from X2 at tt and 1.3 uA at ff_hot. | Low-threshold logic pull-ups leaked. | High-threshold pull-ups. |
| Release spread from 3.378 to 3.408 V at ss_cold over three samples. | The 4/0.35 low-threshold multiplexer switches dominated the offset. | 32/0.7 switches with the body on the source. |
| The trip search reported a LOW that had never fallen. | The bench counted a transition that was the reset state. | The search requires LOW low at the start of the falling staircase. |
| In the overload run at tt XGOOD stayed high for 50 us with V_X1 at 0.05 V, so LOAD_EN stayed on. | The collapsing ladder took X2, the detector's supply, down to 0.7 V, where the hvt pull-up of the first output inverter could not lift gbuf. The xgood bench held X2 fixed, so it never saw the case. | A regular-vt pull-up; XGOOD then fell 16.9 us into the overload run and LOAD_EN 120 ns later. The xgood bench now sags X2 with V_X1 and times a collapse to a tenth of a rung. |
| XGOOD takes 30 us (tt) and 6 us (ff_hot) to fall after a collapse of V_X1 through its threshold, and does not fall within 200 us at ss_cold, where X2 is down to 0.52 V. | The comparator runs on about 0.7 nA a branch from D0. | Open (pending item xgood_speed). |

## Ring oscillator

The first cut's ring had relaxation cores for its fast codes. It was replaced by a current-starved ring with stage-count select, and the first five rows below belong to the relaxation cores.

| failure | cause | fix |
|---|---|---|
| Plain starved rings did not start at ss_cold. | Recorded at the time as a stable operating point. Re-examined on the rebuilt ring: an odd ring's one DC point is stable only while its loop gain is below one, which happened with a pA-level slow bias, with footers at 1.5 times the headers at ff_hot, and at V_X1 = 0.30 V at ff_hot. Where the gain is above one, a noiseless run started exactly on the DC point can still sit there. | Every bench holds RUN low through the operating point and raises it after 0.2 us, and the stage currents keep the loop gain above one (footers at 3.2 times the headers). The case at 0.30 V and ff_hot is open (pending row clock15_sag). |
| Ratioed slot nodes stalled at ff_hot. | The off precharge pfet out-leaked a weak footer. | Relaxation cores removed. |
| Core B ran at 12 to 32% duty. | One slot barely recharged in the first hand-over. | Relaxation cores removed. |
| Code 15 stopped at V_X1 = 0.465 V at every corner. | Core A parked with both slots precharged and its latch outputs near 0.1 V. | The ring was rebuilt without latches. |
| Every ss_cold run failed at t = 0. | nfet_01v8 at w = 0.42 um, l = 20 um returns NaN at ss_cold with zero bias. | Segments of l = 12.5 um or shorter. |
| A bank capacitor landed on a ring node and ss_cold fell to 0.7 MHz. | ngspice node names are not case-sensitive, so internal nodes b and f merged with ports B and F. | Unique internal names. |
| At ff_hot the ring fell into a small-swing mode at 20 to 30 MHz or onto its DC point. | lvt pfet leakage (about 86 nA/um at l = 0.35) is comparable to the stage currents. | Footers at 3.2 times the headers, so the header caps the leak. |
| Mirror ratios differed from their sizes. | Fingered devices and single wide devices differ by the narrow-width effect. | The same geometry on both sides of every mirror. |
| Current select gave a 2.8 times step at ss and an inversion at ff. | The starving mirrors compress at ss_cold. | Switched capacitors on every node select the fast codes. |
| The reference amplifier stayed dead for milliseconds after an enable, with the resistor node at 0.13 V. | Its tail was gated by the resistor node alone, which overshot and collapsed. | Half of the tail is gated from VREF. |
| In the whole circuit at ss_cold and 3.4 V the reference sat with its resistor node at 0.13 V and G at 0.42 V for tens of us, and V_X1 collapsed under its load. | The controller's outputs are zero at the operating point, so the reference is enabled from a grounded G; the node overshot, the tail half gated by the node slewed G up, and the regular-vt half gated by VREF passed only 10 nA at ss and 0 C to bring it back. | The VREF-gated half of the tail is lvt (two 0.42/8 in series, about 40 nA at ss_cold); ring_bias then gave 13 to 15 us of start-up and 50 to 62 degrees of phase margin. The 10 uA load still collapses V_X1 at ss_cold and 3.4 V before the reference has settled (pending row vx1_3v4). |
| Code 0 ran at 2.4 kHz at ff_hot. | The slow ring's l = 1 headers leaked. | Headers of l = 4. |
| Codes 5 and 6 were out of order. | The slow chain's tap ratio nearly equalled the stage-count ratio. | The chain is tapped at 4 of 80 um and the bank capacitors resized. |
| The ring misses the top-code targets at ss_cold on low rungs (0.66 MHz at 0.43 V, 1.72 MHz at 0.50 V). | At 0 C and 0.43 V an lvt nfet passes 11 to 90 nA/um, so even an unstarved three-stage ring tops out near 1.7 MHz. | Open (pending rows clock15_low and clock15_droop). |
| With V_X1 = 0.30 V the top code gives no CK edge at ss_cold and ff_hot. | At ss_cold the buffer chain cannot swing CK; at ff_hot the loop gain falls below one. | Open (pending row clock15_sag). |
| The droop run at ss_cold and 3.4 V gave no CK edge at all, although the fast ring ran from 0.3 us. | Without a clock the 10 uA load pulls V_X1 down by about 40 mV/us (0.544 V to 0.41 V in 2 us). With G starting from ground the ring runs nearly unstarved (VBN at 0.7 V) and FY toggles near 2.5 MHz, but its low pulses are short, FB reaches only 0.2 to 0.4 V, and the nor gate cannot pull M down, so CK stays low. G then overshoots to 0.47 V, VR falls to 0.49 V and the ring stops with FY high at 2 us. A faster reference start alone will not give a figure. | Open (pending row vx1_3v4). |
| Wider output gates (nor nfets 4/0.5, FY tap nfet 3 um) still gave no CK edge in the first 3 us of the same run. | FB peaked at 0.24 V, because FY itself does not fall fully in the unstarved start. | Reverted. |
| Every falling edge of the fast ring and its output path is slow at ss_cold on low rungs. | At 0 C and the slow corner, with 0.43 V on gate and drain, an lvt nfet of l = 0.5 passes 14.6 nA/um against 215 nA/um for an lvt pfet of l = 0.35 (0.30 and 15 nA/um at 0.30 V). A 0.3 V forward bias on the nfet body gives 5.5 times the current at 0.43 V, and the body tied to the gate 12 times, but that draws 136 nA/um of junction current at 0.5 V. | Open. The next step is a fast core and pre-drivers on D0 (0 to X2), where the nfets see twice the gate drive, with only the last CK and CKN stages on X1. That costs about four times the core's energy a period, which the efficiency row must absorb. |
| The fast core on D0 with lvt switches and footers at 1.5 times the headers settled on its DC point at tt, every node near 0.49 V. | On a 1.22 V rail the two lvt thresholds sum to less than the supply, so at the DC point both switches conduct, the footer leaves saturation and the stage gain falls below what a three-stage ring needs. | Regular-vt switches with nfets of l = 1 and footers at 3 times the headers. |
| With footers at 3 times the headers the D0 three-stage ring swung only 0.1 to 0.7 V at tt, its off pfets conducted, and it ran 2.5 times faster than the five-stage ring, so codes 13 and 14 were out of order. | A rising node is starved three times harder than a falling one and turns round before it reaches X2. | Regular-vt pfet switches, which stay shut at the partial high level, and a 2.2 um MIM capacitor on n3, which brings the ratio to about 1.4. |
| A regular-vt inverter as the fast ring's tap never switched on the partial swing. | Its trip point sat near half of X2, above the ring's high level at tt and ff_hot. | A tap built as a ring stage with its header and no footer, so it trips where the ring's stages do. |
| A cross-coupled level shifter for RUN did not flip at ss_cold with V_X1 = 0.50 V and X2 = 1.03 V, nor at ff_hot with V_X1 = 0.30 V. | An lvt nfet driven at V_X1 fights a pfet driven at the full X2, and the pfet must also be strong enough to pull the output up. | No shifter. RUN's R0 complement drives two nfets that hold n3 and n6 low, so no D0 pfet sees a V_X1-level gate. |
| The decoder fault, as first written, would no longer fail clock15_top. | The exchanged stage select alone gives the five-stage ring, which on D0 runs only about 1.4 times slower than the three-stage one (5.34 against 7.23 MHz at tt with V_X1 = VBAT/6, in a design run of the ring alone), so it stays above 1 MHz. | The planted fault also drives the node banks from the raw select lines. On a patched copy, clock15 at tt gave 0.598 MHz. |
| In the droop run at ss_cold and 3.4 V the fast ring ran but CK rose only to 0.1 to 0.33 V, V_X1 collapsed and no CK edge came after 13 us. | RUNB sat at 0.15 to 0.35 V instead of ground: the hold nfets' drains swing the full X2 and kicked it up through their overlap capacitance against a 0.42 um pull-down, so the hold nfets half-conducted and disturbed the ring. | The RUNB pull-down widened to 2 um. Under ngspice's default settings the droop deck then gave 0.521 V at 2.75 MHz, but under signoff's start-up file it stops at 4 ns with a time step too small (at 2.4 ns, on node xpmu.xbod.lcm, with a 1 um pull-down). Open (pending row vx1_3v4). |
| The fast ring on D0 met the clock15 rows at every corner but gave no clock in the main run at ss_cold, with and without the reset pulse. | The controller's outputs are zero at the operating point, so the reference starts from a grounded G and the core runs unstarved near 54 MHz; the last R0 stage cannot swing CK that fast, and V_X1 falls below 0.4 V before the reference settles. | Open (pending item ring_on_d0); the D0 ring is kept off the product and the R0 fast ring stays. |

## Whole circuit

| failure | cause | fix |
|---|---|---|
| Whole-circuit runs took about 3 s a clock period. | Over a thousand kit MOSFETs are evaluated at every Newton iteration. | KLU, device bypass and reltol of 3e-3, checked against the default reltol on 3 us of the main bench (0.1 mV, 0.07 points of efficiency); the controller's static inputs go to the bridges without buffer cells. |
| The ramp bench stopped with a time reversal in the Icarus shim. | The shim tolerates a step that ngspice takes back by one time unit of the Verilog, and the controller's 1 ps precision gave no room. | The controller's timescale is 10 ns/10 ns. |
| The ring sat stuck for tens of microseconds after `uic`. | Its cores need a consistent starting state. | Whole-circuit benches start from an operating point with the rungs held by `.ic`. |
| With the ring of the first cut, V_X1 stayed at 0.11 to 0.30 V after the battery ramp and LOAD_EN never rose. | The top code stalled at low V_X1, so the ladder never lifted V_X1 to where the ring runs. | The ring was rebuilt. |
| The efficiency search gave no figure at tt although codes 9 and 10 ran. | Code 8 gave no whole periods, and the search stopped at the first code that failed. | A code with no clock scores as the worst and the search goes on. |
| With the harness's RUN edge, the first cut's ring put a node at 12.77 V at 17.7 ns in the main run at tt and never switched. | The relaxation cores needed a consistent start that a RUN edge does not give. | The ring was rebuilt. |
| A command bench's run went on without the controller when the Icarus image was missing, and printed figures. | ngspice warns about the co-simulator and continues. | The command benches void a run that printed such a warning. |
| The ramp judged V_X1 at 250 us against 270 to 280 us of its own run. | The settled value came from the run being judged. | A settled run of the same circuit, load and code comes first in the same deck. |
| The ramp ran without its controller after the settled run, and LOAD_EN never rose. | After alterparam and reset, ngspice reloads the Icarus co-simulator with no ports (mismatched co-simulator counts 18/0) and goes on. | Open (pending row ramp): the settled reference and the ramp must not share one circuit across a reset. |
| The standby bench gave no valid figure at tt in CI. | Its windows are successive transients in one ngspice process, and each transient after the first reloads the Icarus co-simulator with no ports, so every window after the first ran without the controller. At 4.1 V the fifth edge came at 10.8 ms, past the 10 ms first window. | Open (pending row iq): each window must be its own ngspice process. |
| The efficiency search's start codes failed at tt and ss_cold with every code voided. | The command benches voided any run that printed an ngspice error line, and a failed measure prints one. | Only a missing co-simulator, an error on a netlist line or a time step too small void a run; a failed measure is a missing figure. |
| Every command bench lost the clock converter once the column was simulated extracted. | The netlist assembly left out the whole file of a cell that the sign-off netlist supplies, with the files it includes, and the extracted column is flat. | Only the cell's own definition is left out. |
| The forced-state and ramp benches named the column's inner nets as in the schematic. | The extracted column is flat and names xs1/q as xs1_q. | The benches use the extracted names. |
| The forced-state overstress bench stopped at once. | signoff passes `--at pattern=0` as 0.0, which the bench read as an integer. | The bench reads the pattern as a number. |
| The forced-state overstress deck stopped on undefined parameters (sel, act). | It lacked the controller settings and the settled V_X1 that the harness needs. | They are set as in the forced-state start-up deck. |
| In the forced-state run of pattern 3 at tt, 1.94 V stood across every device of slice 2 at 6 us. | X4 - X2 had grown to 1.94 V, the same with and without the wider keepers; the cause has not been analysed. | Open. |
| Both standby runs ran past signoff's 30-minute time-out. | The whole circuit gave no CK edge at code 0, so the deck went on to its longest window of 360 ms. | Windows of 10, 40 and 160 ms; the missing edges are open (pending row iq). |
| The runaway bench at ff_hot never called the 4.0 V run settled. | It compares the means of the two halves of the last third of 40 us, which at 390 kHz are not whole periods, so the ripple leaves a few mV between them. | Open (pending row drop_shift). |
| In every settled whole-circuit run the controller never left reset: CKB never toggled, BOD_LOW read 0 and LOAD_EN never rose, and the overload run at tt sat at the recovery code for its 120 us (20 minutes of one core). | The benches held RSTN low from time zero. The co-simulator sees no edge in a level held from the start, and the controller's flops clear on the falling edge of rstn, so they stayed unknown. The main and efficiency benches hid it, because their code comes from the override. | The standby and overload benches pulse RSTN low at 60 ns and release it at 0.25 us, and the controller then reaches Operational about 2 us after reset at tt. The step-down benches still hold RSTN low from the start, because with the pulse main at ss_cold gave no clock (open, pending item controller_reset_runs). |
| With every clock converter of column a forced low and column b high (forced-state pattern 0), the main run at tt gave no CK edge, and V_X1 fell from 0.64 V to below ground under the ideal 10 uA load. | The forced states short rungs through both columns for the first 0.1 us (V_X1 falls 90 mV), the reference then starts from a grounded G, the fast ring runs nearly unstarved with a small swing, FB never rises and the output nor holds M high. | Open (pending item review_runs); the same start as the droop run at ss_cold. |
| A deck copied out of a signoff run and run by hand gave another result than the same deck under signoff (the overload run at tt kept its clock by hand and lost it under signoff). | signoff's start-up file sets ngbehavior=hsa, numdgt and num_threads, and a hand run without it solves another circuit. | Hand runs of a signoff deck set SPICE_USERINIT_DIR to the run's spice folder. |
| The first two ramp runs as two processes simulated the settled circuit, with the battery at 4 V from the start. | The shared circuit file kept `.param settled = 1` after the start-up deck had set 0, and ngspice keeps the last `.param`. | Each deck sets the value itself, a project test holds that, and the ramp bench refuses a start-up run that does not begin at VBAT = 0. |
| The standby bench's second window came out shorter than its first. | Two CK edges 35 us apart at 1.8 ms read as a 35 us period. | The quiet gap after the last edge bounds the period from below. |
| The standby bench gives no figure at tt. | CK at code 0 is not a steady clock in the whole circuit: at 4.1 V each slow-ring transition gave 2 or 3 full-swing edges within 50 us, and at 3.1 V CK stalled high for 44 ms while V_X1 sagged to 0.30 V. The slow ring's output stage has no hysteresis while V_X1 steps at each CK edge. | Open (pending row iq). |
| The runaway bench gives no drop_shift at tt. | At 4.0 V V_X1 still drifted 1.1 to 4.2 mV between whole-period halves after three runs of 40 us, over only 3 or 4 periods at code 10, and at 3.1 V the clock stopped. | Open (pending row drop_shift). |
| The ramp's settled reference took 600 s under ngspice's default tolerances against 173 s under CI's. | Default reltol and no device bypass. | Open (pending item tolerances): the start-up run under the default tolerances, about two hours, has not run. |
| In the CI run of e94bf25 the runaway bench's clock stopped at every corner: the 4.0 V run at tt settled near 0.486 V, and its second run, started 2 mV higher, gave no clock. | The start of the R0 fast ring at the active code is fragile, and the ideal 10 uA source then pulls V_X1 below ground, so drop_shift compares two collapsed runs. | Open (pending row drop_shift). |
| The droop run at tt and 3.4 V gave no clock in the CI run of e94bf25, where the CI run of 553606f gave 0.526 V. | Not found. Since then the converter latches' pull-down keepers were widened and XGOOD's first output inverter got a regular-vt pull-up. | Open (pending row vx1_3v4). |
| The standby bench at 3.1 V gave no CK edge in 616 ms at code 0 in the CI run of e94bf25, with RSTN pulsed. | Not analysed; without the pulse the same deck gave a stalling and bursting clock. | Open (pending row iq). |
| In a whole-circuit case outside the project's benches, the 0 to 4.0 V battery ramp in 50 us at ss_cold took X6 - X4 above 1.8 V just after the ramp, across devices of slice 4. The same case stayed below 1.8 V at tt and ff_hot. | The ring gave one edge early in the ramp and none until just after it, so the decoupling stack divided the ramp unevenly, and the starting ladder then pulled the lower rungs down while X6 held the battery. The ramp bench saves no node from which a span or a device voltage can be read, so it was not seen there. | Open (pending item startup_overstress). |
| In cases outside the project's benches, a battery ramp of 1 ms never started the ladder at tt, ss_cold or ff_hot. CK gave one edge, V_X1 stayed far below its share, LOAD_EN never rose and X6 - X4 passed 1.8 V. | A slow ramp is divided by the DC loads on the bottom rungs instead of the stack's capacitance, so V_X1 never reaches the ring's start. | Open. The README states that start-up is shown only for the 50 us ramp. |
| In cases outside the project's benches, RUN held low stopped the ladder for good: 10 us with the 10 uA load at tt, and 2 ms with no load at tt and ff_hot. | The ring runs on V_X1 and stops below its lowest working supply. With CK static nothing restores V_X1, and XGOOD removes only the load. | Open (pending items clock15_sag and review_runs). The README states that RUN must stay high while the ladder is in use. |
| The whole-circuit figures leave out the controller's supply current on D0. | The controller runs as a d_cosim model, which draws no current. | Open. The README states it beside the results. |
