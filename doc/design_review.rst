Design review
=============

The plan was reviewed twice before the first cut. The first review worked concrete cases through the plan in ordinary operation, at limits and mode changes, and against the budgets, and the plan was fixed before any circuit was drawn. The second review was made on the plan and the specification alone, without simulation, and its cases are entered below with the first cut's answer to each. Each row names the test or run that covers the case and whether that has run. A run named as a make target runs outside CI.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Has run
   * - 1
     - The slow-switching constant was taken per ladder position, so 400 pF of flying capacitance left V_X1 at 0.385 V at 3.4 V, 10 uA and 1 MHz.
     - serious
     - 2.0 nF of MIM, flying capacitors 5:4:3:2:1, R_SSL = 5.65/(C_fly f) on the mean of V_X1, top clock 2 MHz or more at ss_cold.
     - rows vx1_3v4, main, efficiency and harvest
     - yes, in CI; main_tt met, the others open
   * - 2
     - Slow-switching loss times bottom-plate loss does not depend on area or clock, so the efficiency budget of 68% could not be reached.
     - serious
     - Charge-proportional capacitors, units of 30 um or more, 1 pJ a period for all drivers, budget 56 to 60% with the ceiling stated.
     - row efficiency; the eff bench prints its loss split (drop_loss_uw, overhead_loss_uw)
     - yes, in CI at tt (code 9: 1.70 uW of drop loss, 2.06 uW of overhead); open at the other corners
   * - 3
     - Harvest into 4.0 V netted 34 nA against 100 nA.
     - serious
     - The capacitance of case 1.
     - rows harvest and harvest_tt
     - yes, in CI; met at tt and ss_cold, no figure at ff_hot
   * - 4
     - An 8 um^2 low-threshold input pair gave 76 mV of brown-out error against 60 mV.
     - serious
     - Input pair of 20 um^2 per device as nfet_01v8.
     - rows bod_trip and bod_release, 30 samples at three corners
     - yes, in CI; met over 90 samples
   * - 5
     - A transistor-level controller made one ramp run 38 minutes and CI 270 core-minutes.
     - serious
     - Controller through d_cosim, top code 10 MHz or less at ff_hot, bench run times measured.
     - CI's own timing and the bench run times in the README
     - yes
   * - 6
     - Phase converters powering up at random tied X1 to ground through SL0 and SH0, and the ring never started.
     - serious
     - One clock per column, every converter powers up with its switches open.
     - rows ramp and startup; ``make startup-forced`` (every converter forced by .ic into each state)
     - the ramp rows ran in CI and gave no figure; the forced-state runs have not run to completion
   * - 7
     - Divider capacitors in the ratio of the resistors put 3.9 V on 1.8 V gates after the ramp.
     - serious
     - Equal RC in every section.
     - bench bod_ramp and the project's row bod_ramp_excess (50 mV at most above the DC share)
     - in the detector's design runs only (17.0 to 20.8 mV); the row is not yet judged in CI
   * - 8
     - Loaded rows passed with the load off, because the load hung on LOAD_EN and LOW was not reset.
     - serious
     - Steady-state benches drive the load directly, the ramp prints no figure unless LOAD_EN rises within 100 us, RSTN sets LOW.
     - the ramp bench's own check; bench bod prints low_after_reset
     - yes, in CI; the ramp printed no figure because LOAD_EN never rose
   * - 9
     - A ring that slows as V_X1 falls collapses a loaded ladder, and the stopped clock freezes LOAD_EN high.
     - serious
     - Fast codes starved by devices gated at X2, XGOOD clears LOAD_EN without the clock.
     - bench runaway and its row drop_shift (it replaced the load-step run); ``make overload`` (30 uA)
     - the runaway bench in the CI run of commit e94bf25 (the clock stopped at every corner); the overload run at tt only (doc/runs/overload_tt.txt)
   * - 10
     - SH0 with one rung of drive needed millimetres of width and tens of pJ a period.
     - serious
     - AC-coupled two-rung gates for SH0 and SL5.
     - bench column: sh0_ron_ohm and driver_energy_pj
     - yes, in CI (sh0_ron_ohm 194 ohm at tt, 1079 ohm at ss_cold; driver_energy_pj 0.462 at tt)
   * - 11
     - An unregulated ring ran 100 MHz or more at ff_hot.
     - serious
     - X2-gated starving for the fast codes, top code 10 MHz or less at ff_hot.
     - rows clock_top and clock_lowest; the project's row clock_top_ff (10 MHz or lower)
     - yes, in CI; no top-code figure at ff_hot
   * - 12
     - Rise-fall asymmetry over four converters made SL4 and SH4 overlap.
     - serious
     - Every slice regenerates its own dead time.
     - bench column: dead_margin_ns at every corner and over 30 mismatch samples (the shoot-through charge is no longer measured, because the extracted column has no device currents to probe)
     - yes, in CI; met at every corner
   * - 13
     - The loaded rungs stretched X6 - X4 past 1.8 V.
     - serious
     - The capacitance of case 1.
     - the eff bench prints span_max_v
     - yes, in CI; no figure, because the eff search stopped (1.64 V at code 9 at tt)
   * - 14
     - With LOW powered up clear at 3.25 V, two decisions on the 3.1 V tap reached Operational below 3.4 V.
     - minor
     - RSTN sets LOW, so the release tap decides first.
     - bench bod prints low_after_reset; the controller resets its debounced LOW to set
     - yes, in CI

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Has run
   * - 1
     - At 3.1 V in Deep Sleep the upper two-rung span of a harvesting ladder falls to 0.61 to 0.76 V, below what slice 4 and SH5 need, so a flat battery cannot be recharged.
     - serious
     - Not built yet. A charge bench from settled Deep Sleep at 3.1 V at every corner is listed as pending.
     - pending item harvest_flat_battery
     - no
   * - 2
     - The controller is timed with Liberty at 1.28 V and above, while D0 is 0.82 to 0.98 V at 3.1 V under load.
     - serious
     - Not built yet. The flow and a gate-level run at the lowest loaded D0 are listed as pending.
     - pending items flow and logic_low_supply
     - no
   * - 3
     - XGOOD at a third of X2 trips only at VBAT/21, after X6 - X4 has passed 1.8 V.
     - serious
     - XGOOD compares V_X1 with a divider tap at 0.65 VBAT/6.
     - bench xgood; ``make overload``
     - bench xgood in CI (met); the overload run has not run
   * - 4
     - A dead time of one slice step lets SHk and SLk+1, two slice steps apart, short the capacitor between them on every cycle.
     - serious
     - The dead time exceeds two slice steps plus the driver skew, and both partner pairs are checked.
     - bench column: dead_margin_ns over SLk/SHk and SHk/SLk+1
     - yes, in CI; met at every corner

Review of the first cut
-----------------------

The first cut was reviewed against the plan, and the plan's repairs were reviewed once more before the work was done. Both sets of findings are entered here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Has run
   * - 1
     - The ring's fast codes were relaxation cores with three stacked PMOS in a latch. Code 15 gave no clock at V_X1 = 0.40 and 0.45 V at tt and stopped at 0.465 V at every corner.
     - serious
     - The ring was rebuilt as a current-starved ring with stage-count select on every code (three or five stages, with switched node capacitance for the fast codes and a V_X1-gated chain for the slow ones), a RUN-gated NAND stage and no latch. The fast codes are starved by VREF across a res_xhigh_po resistor, forced by an amplifier on D0.
     - bench clock15 (rows clock15_low, clock15_droop, clock15_ff, clock15_sag), bench clock, bench ring_bias, ``make clock-sweep``
     - yes, in the CI run of commit e94bf25: clock_lowest and clock_top met at every corner and supply, ring_bias met; clock15_low (0.66 MHz), clock15_droop (1.72 MHz) and clock15_sag (no clock) open at ss_cold. A fast ring with its core on D0 met those three rows in signoff sim but gave no clock in the whole circuit at ss_cold, so it is kept off the product (pending item ring_on_d0); ``make clock-sweep`` recorded in doc/runs/clock_sweep.txt for the R0 ring
   * - 2
     - X2 sags 1.6 to 1.7 times as far as V_X1, so X2-gated footers slow the fast codes as the ladder sags, and at ss_cold the loaded ladder has no operating point below 3.6 to 3.8 V at the active code.
     - serious
     - The fast codes take their current from VREF across a res_xhigh_po resistor, which depends on neither the rungs nor the battery. A fixed code keeps its output resistance as the battery falls.
     - bench runaway and the row drop_shift (the drop at 3.1 V within 20 mV of the drop at 4.0 V)
     - yes, in the CI run of commit e94bf25: no drop_shift of a running ladder, because the clock at the active code stopped at every corner (pending row drop_shift)
   * - 3
     - With ngspice's default tolerances the main deck put a ring footer node at 12.7 V at 17 ns and the ring never switched. The start rested on the solver.
     - serious
     - Every whole-circuit bench holds RUN low through the operating point and raises it after 0.2 us, so the ring starts from its RUN stage.
     - ``make tolerances`` (main, droop and the ramp at tt under the default tolerances and under CI's)
     - no, ``make tolerances`` has not been run on the rebuilt ring (pending item tolerances)
   * - 4
     - No check looked at the voltage across a device. A main run at tt put 2.24 V across a device of slice 4's non-overlap generator for 28 ns.
     - serious
     - An own check reads the expanded netlist and a raw file of every node and prints the largest voltage between two terminals of every 1.8 V MOSFET.
     - bench overstress and the row device_v (1.8 V at most); ``make overstress-long`` for the ramp and the forced states
     - yes, in the CI run of commit e94bf25 (row device_v met, 1.213 to 1.702 V); ``make overstress-long`` has run its forced states at tt only (2.26 V, pending item startup_overstress)
   * - 5
     - The ramp row compared V_X1 at 250 us with the mean of 270 to 280 us of the same run.
     - serious
     - The ramp bench first runs the same circuit, load and code settled for 20 us, with its load gate driven from a D0-level source, and judges V_X1 at 250 us against that. The two runs are separate ngspice processes on one circuit file, because a second transient in one process reloads the controller's co-simulator without its ports.
     - rows ramp and startup
     - yes, in the CI run of commit e94bf25: tt 0.178% and ff_hot 0.354%; at ss_cold the settled reference collapsed and LOAD_EN rose 140.8 us after the ramp, so no figure
   * - 6
     - The eff and harvest searches stopped at the first code that gave no whole periods.
     - minor
     - Such a code scores as the worst and the search goes on, with at most four codes. The search fails when every code fails.
     - the project's tests of the search
     - yes, in ``make test``
   * - 7
     - iq had no figure at 3.1 V, because code 0 ran at 77 Hz at tt and the window was fixed.
     - minor
     - The standby bench runs each window as its own ngspice process from time zero, sizes the next window from the period it measured, and prints no figure unless the three periods after the discarded one agree within 20%. It pulses RSTN low after the operating point, so the controller leaves reset.
     - row iq
     - yes, in the CI run of commit e94bf25: no figure, because code 0 gave no CK edge at 3.1 V and no steady clock at 4.1 V
   * - 8
     - The deep n-well junctions were left out of the column's schematic.
     - minor
     - The junctions are plain capacitors computed from the kit's diode parameters for the drawn tubs, with their leakage at 70 C in the comments. They sit in the ladder and beside the CKD converter, outside the drawn column.
     - bench column
     - yes, in the CI run of commit e94bf25 (every whole-circuit bench)
   * - 9
     - The clock bench loaded CK and CKN with stand-in inverters.
     - minor
     - Both columns' slice-0 clock converters and the CKD converter load the ring.
     - bench clock
     - yes, in the CI run of commit e94bf25
   * - 10
     - The row on the divider's ramp excess was refused by signoff, because its bench sets its own ramp.
     - minor
     - The row bod_ramp_excess says so in its reason.
     - row bod_ramp_excess
     - yes, in the CI run of commit e94bf25 (17.0 to 20.8 mV)
   * - 11
     - The ramp at ff_hot with a 10 MHz top code was 2,500 periods at 4 s a period, past CI's limit.
     - serious
     - Top code 4 MHz or less at ff_hot, the settled reference run drives its load gate from a D0-level source, rusage in every whole-circuit log, and budgets for one run (40 core-minutes), CI (60 minutes) and its total (200 core-minutes).
     - row clock15_ff; the run times in the README
     - yes, in the CI run of commit e94bf25: the top code at ff_hot is 2.6 MHz, the ramp at tt took 34 minutes, within its 40-minute budget, and CI took 49 minutes and 193 core-minutes (see the README)
   * - 12
     - Once the column has its layout, a fault patched into the SPICE alone never reaches the extracted netlist.
     - serious
     - The column fault patches the schematic and the layout script alike, with the layout script as its build.
     - the fault entries of the column
     - yes, in the CI run of commit e94bf25
   * - 13
     - The locked clock rows read one bench, so a fault aimed at the top code would rerun code 0's long windows, and a 16 us window sees no edge of the longest ring.
     - serious
     - The locked rows stay on bench clock, and the short bench clock15 counts edges over a fixed window and carries the top-code rows and the decoder fault.
     - bench clock15 and the decoder fault
     - yes, in the CI run of commit e94bf25
   * - 14
     - The model's ideal-ladder test was to recover 7.64, which belongs to equal capacitors.
     - serious
     - The test recovers 5.65 on the mean, 6.25 at the end of a phase and about 5.0 at its start.
     - the model's tests
     - no, the loss model is not built yet (pending item loss_model)

In the first two tables, the runs named "in CI" are those of ``.ci/run`` on fresh clones of commits afe8e9e and 673d7ae, made with the first cut's ring. In the third table, the CI run of commit e94bf25 is ``.ci/run`` on a fresh clone of that commit, and its figures are listed in the README.
