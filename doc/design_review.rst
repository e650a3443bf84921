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
     - ``make load-step`` (ss_cold, 3.1 V, active code) and ``make overload`` (30 uA)
     - no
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
     - bench column: dead_margin_ns and shoot_fc at every corner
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

The runs named "in CI" are those of ``.ci/run`` on fresh clones of commits afe8e9e and 673d7ae on 2026-12-22, which gave the same figures and whose figures the README lists. The eff and harvest figures of code 9 at tt are from that run's logs.
