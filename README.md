# ourmudladderpmu

ourmudladderpmu is the power-management IP of a benthic sensor node on SKY130. A fully integrated 1:6 switched-capacitor ladder sits between a thin-film Li-ion battery (3.1 to 4.1 V) and the rung V_X1, one sixth of the battery. Awake, it steps the battery down into the node's load on V_X1. Asleep, the same ladder lifts charge from a microbial fuel cell on V_X1 into the battery. The design carries the combined converter of the System-On-Mud platform (Lee et al., IEEE Transactions on Circuits and Systems I, 2015, Section III) to SKY130, with every block as transistors and the mode controller in SystemVerilog.

```
VBAT=X6 ─┬───────────────────────────────┬────────────────────────────┐
         │  column A        column B     │  bod: divider, StrongARM,  │
X5..X2 ──┤  slices 0..4     slices 0..4  │  tap switch, XGOOD         │
         │  (drivers,       (drivers,    └──── LOW, XGOOD ──┐          │
X1=V_X1 ─┤   non-overlap,    non-overlap,                   ▼          │
         │   switches)       switches)              controller (D0)    │
GND=X0 ──┤      ▲ CK            ▲ CKN                 │ SEL   ▲ CKD    │
         │  flying and decoupling MIM                 ▼       │        │
         └──────── ring (R0): CK, CKN ◄───────────────┘   clock converter
```

## Results

The figures below come from `.ci/run` on a fresh clone of commit 824b90f beside the locked limits, fast-forwarded to commit ae5c023 before its ramp runs began (the two commits differ only in the ramp and forced-state benches), on 2026-12-22 with 8 cores; they are read from its `spec/table.md` and run logs. The switch column is simulated from its extracted layout in every bench; every other block is schematic. A figure marked open misses its row or gives none at some corner, and `signoff/pending` holds its reason.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| main_tt, main: mean V_X1 over VBAT/6, 4.0 V, 10 uA, top clock | 90% or more | 93.96% | 93.60% | 91.84% | met |
| efficiency: 4.0 V, 10 uA, best code | 50% or more | 50.56% (code 10) | 48.67% (code 12) | 44.39% (code 10) | open |
| vx1_3v4: mean V_X1, 3.4 V, 10 uA, top clock | 0.50 V or more | 0.524 V | no figure | 0.514 V | open |
| harvest: charge into 4.0 V from the fuel cell | 100 nA or more | 146.4 nA | 210.6 nA | 1.42 nA | open |
| harvest_tt (stretch) | 250 nA or more | 146.4 nA | | | not met |
| clock_lowest: code 0, 3.1 and 4.1 V | 2 kHz or lower | 0.19 kHz | 0.023 kHz | 1.29 kHz | met |
| clock_top: code 15, 3.1 and 4.1 V | 1 MHz or higher | 3.18 MHz | 1.16 MHz | 2.48 MHz | met |
| iq: battery current, no load, code 0 | 60 nA or less | no figure | | | open |
| bod_trip, bod_release: 90 mismatch samples | 3.04 to 3.16 V, 3.34 to 3.46 V | 3.079 to 3.111 V, 3.384 to 3.414 V | | | met |
| ramp: V_X1 error 200 us after the ramp | 10% or less | void | void | void | open |
| startup: top driver domain switching | 100 us or less | void | void | void | open |
| model_agree, logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | | | | not built yet |

The project's own rows:

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| clock15_top: top code, 0.9 VBAT/6 | 1 MHz or higher | 4.60 MHz | 1.16 MHz | 2.62 MHz | met |
| clock15_low: top code, V_X1 = 0.43 V | 1 MHz or higher | | 0.66 MHz | | open |
| clock15_droop: top code, V_X1 = 0.50 V | 2 MHz or higher | | 1.72 MHz | | open |
| clock15_ff: top code at 4.0 V | 4 MHz or lower | | | 2.60 MHz | met |
| clock15_sag: top code, V_X1 = 0.30 V | 1 kHz or higher | | 0 | | open |
| clock_top_ff: top code at ff_hot | 10 MHz or lower | | | 2.62 MHz | met |
| ring_bias_pm: reference loop phase margin | 45 degrees or more | 53.9 | 61.8 | 49.5 | met |
| ring_bias_start: reference start-up | 25 us or less | 13.2 us | 14.9 us | 11.7 us | met |
| dead_time: column dead-time margin | 0 ns or more | 1.16 ns | 7.92 ns | 0.65 ns | met |
| dead_time_mismatch, flip_mismatch: 30 samples at tt | 0 ns or more, no failed flip | 0.732 ns, 0 | | | met |
| dead_time_low, flip_low: sagged ladder (V_X1 = 0.43 V) | 0 ns or more, no failed flip | | 5.19 ns, 0 | | met |
| fsl: fast-switching resistance | 600 ohm or less | | 543 ohm | | met |
| driver_energy: one column a period | 0.5 pJ or less | 1.48 pJ | | | open |
| span: largest two-rung span at the best code | 1.8 V or less | 1.65 V | 1.53 V | 1.69 V | met |
| drop_shift: drop at 3.1 V against 4.0 V | 20 mV or less | no figure | no figure | no figure | open |
| device_v: largest voltage across a 1.8 V device | 1.8 V or less | 1.865 V | 1.213 V | 1.849 V | open |
| xgood_ratio_low, xgood_ratio_high | 0.55 to 0.75 | 0.649 | 0.631 | 0.660 | met |
| bod_ramp_excess: divider tap over its DC share | 50 mV or less | 18.8 mV | 20.8 mV | 17.0 mV | met |

The drawn column (`signoff run signoff/column.toml` in the same CI run) ends SIGNOFF PASS: DRC clean in both decks, LVS matched, extracted, and its dead-time row met.

A second `.ci/run` on a fresh clone of commit 553606f, which holds the exact pending list and the shorter standby windows, ended SIGNOFF PASS for the column and SIGNOFF OPEN for pmu.toml in 2360 s on 8 cores, with 198 core-minutes; its figures match the table above.

## Run times

The table gives each bench's runs in the CI run above, timed from each run's command file to its last written file, with eight runs sharing the 8 cores, so a run alone is faster.

| bench | runs | longest run (s) | all runs (s) |
|---|---|---|---|
| bod | 90 | 19 | 1444 |
| bod_ramp | 3 | 3 | 9 |
| clock | 6 | 46 | 177 |
| clock15 | 4 | 239 | 383 |
| column | 33 | 32 | 412 |
| droop | 3 | 226 | 417 |
| eff | 3 | 732 | 1805 |
| harvest | 3 | 616 | 1707 |
| iq | 2 | 1800 (stopped) | 3600 |
| main | 3 | 260 | 613 |
| overstress | 3 | 147 | 304 |
| ramp | 3 | 403 | 819 |
| ring_bias | 3 | 1 | 4 |
| runaway | 3 | 364 | 723 |
| xgood | 3 | 2 | 4 |

The main bench at tt took 260 s for 20 us at the top code (4.6 MHz, about 92 periods), which is 2.8 s of one core a clock period with the extracted column; its rusage shows 21,323 timepoints, of which 6,114 were rejected. At that cost a ramp run at tt, where the top code runs at 4.6 MHz, needs about 920 periods after the ramp, about 45 minutes of one core, over the 40-minute budget of one ramp run; at ff_hot the top code runs at 2.6 MHz and the run fits. The ramp runs above ended early, because the controller was missing after the deck's reset (see `signoff/pending`), so their times say nothing about the budget. Both iq runs were stopped by signoff at 30 minutes, when the whole circuit gave no CK edge at code 0 and the deck went on to its longest window; the windows have since been shortened. In the second run (553606f) the 3.1 V run was again stopped at 30 minutes, and the 4.1 V run printed 17.4 nA only from its third window; every window after the first is a second transient in the same ngspice process and ran without the controller, so that figure is void (see `signoff/pending`). The whole CI run took 2352 s (39 minutes) on 8 cores and 155 core-minutes (154 minutes of user time and 1.4 of system time, printed by `.ci/run`), within the 60-minute and 200-core-minute budgets; 60 of those core-minutes were the two stopped iq runs.

## Commands

| command | what it does |
|---|---|
| `make` | builds the controller and runs the whole circuit at the typical corner (4.0 V battery, 10 uA load, top clock), printing mean V_X1, efficiency and battery current |
| `make test` | lints and synthesises the controller, and runs the tests of the benches' own measurement code |
| `make layout` | draws the switch column (`build/layout/column.gds`) with the kit's Python, which holds klayout.db |

CI runs `.ci/run`, which installs what it uses, builds the controller and the column's layout, runs `make test`, then `signoff run` on every configuration in `signoff/` (the whole circuit in `pmu.toml`, the drawn column in `column.toml`), prints `signoff/pending` and its own wall and core time.

Longer runs are make targets outside CI, each writing its record to `doc/runs`, failures too.

| target | runs |
|---|---|
| `make clock-sweep` | all 16 ring codes at each corner, with the order, step and slope checks |
| `make tolerances` | main, droop and the ramp at tt under ngspice's default tolerances and under CI's |
| `make startup-forced` | every clock converter forced by `.ic` into each state, at each corner |
| `make overload` | 30 uA behind LOAD_EN, at each corner |
| `make harvest-flat` | charge from the fuel cell into a 3.1 V battery, at each corner |
| `make overstress-long` | the device voltage check on the ramp and on the forced states, at each corner |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (`signoff/crossings/crossings.toml`) |

Of these, `make clock-sweep` has run at every corner (doc/runs/clock_sweep.txt): all 16 codes run, in order, with adjacent codes from 100 kHz up at most 1.66 times apart at ff_hot, and the ring's own sweep runs while designing gave 1.74 at tt and 1.85 at ss_cold. The frequency of a fast code falls by at most 1.44 times (tt) and 1.10 times (ff_hot) for a 150 mV drop of V_X1, but up to 129 times at ss_cold from 0.517 V, where the fast ring becomes limited by its own devices (pending item ring_frequency_slope). The overload run has run at tt only (doc/runs/overload_tt.txt). It first showed that the controller never left reset in the settled benches, which held RSTN low from time zero, and that XGOOD's output stage stalled once the collapsing ladder took X2 to 0.7 V. With RSTN pulsed and a regular-vt pull-up in XGOOD's first output inverter, XGOOD cleared LOAD_EN 16.9 us into the overload, but the clock at code 10 had already stopped and V_X1 stayed at 0.11 V, so the ladder did not recover. `make startup-forced` has run at tt only (doc/runs/startup_forced_tt.txt): patterns 1 to 3 settled at 94.0% of VBAT/6, and pattern 0 gave no CK edge. The other targets have not run on this design, and `signoff/pending` lists them.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the project's machines and is not part of this repository. `signoff run signoff/pmu.toml` simulates every bench at the corners of the specification and holds each figure to its limit, and `signoff run signoff/column.toml` checks the drawn column (DRC, LVS, extraction and its dead-time row). The last line of a run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason.

## Blocks

| block | file | domain |
|---|---|---|
| switch column, one phase (drawn) | `ip/column.sp`, `layout/column.py` | all |
| gate driver slices and clock converter | `ip/gate_driver.sp` | Dk |
| non-overlap generator | `ip/nonoverlap.sp` | Dk |
| ladder (two columns, 2.0 nF of MIM, tub junctions) | `ip/ladder.sp` | all |
| ring oscillator | `ip/ring.sp` | R0, reference on D0 |
| brown-out detector and XGOOD | `ip/bod.sp` | D0 |
| mode controller | `rtl/pmu_ctrl.sv` | D0 |
| top level | `ip/pmu.sp` | all |

The ring is a current-starved ring with stage-count select on every code. A RUN-gated NAND stage holds CK low while RUN is low and launches one edge when it rises. The fast codes (8 to 15) run three or five stages with switched node capacitance, starved on both edges by a current of VREF across a 1150 um res_xhigh_po resistor, forced by a small amplifier on D0 and mirrored onto R0. The slow codes (0 to 7) run the same core starved by a chain of long devices gated at V_X1. The ring holds 150 MOSFETs, against 509 in the first cut's relaxation cores.

The column is drawn by `layout/column.py` as five slices stacked rung to rung on shared straps, each NMOS above the lowest rung in its slice's deep n-well tub, with the ac-coupling MIMs beside their latches. Every whole-circuit bench simulates the extracted column. A picture of the layout is in `doc/column_layout.png`.

![switch column](doc/column_layout.png)

Whole-circuit benches run the controller in Icarus through ngspice's d_cosim, with its outputs buffered by sky130_fd_sc_hd cells powered from D0. Each holds RUN low through the operating point and raises it after 0.2 us, so the ring starts from its RUN stage, and each prints ngspice's rusage in its log. The co-simulator sees no edge in a reset held low from time zero, so the standby and overload benches pulse RSTN low after the operating point to reset the controller. The step-down benches still hold it low from the start and take the ring code from the override, because with the pulse the main run at ss_cold gave no clock (pending item controller_reset_runs). The design review and its coverage are in `doc/design_review.rst`, and the failures met on the way in `doc/failures.md`.
