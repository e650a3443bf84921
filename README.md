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

All figures are from the schematic (no block is drawn yet), made by `signoff run signoff/pmu.toml` inside `.ci/run` on a fresh clone of commit 673d7ae on 2026-12-22 (1212 s on 8 cores), and read from its `spec/table.md` and run logs. An earlier CI run of commit afe8e9e, with the same circuits and benches, gave the same figures. A row with no figure gave none at one or more corners, and `signoff/pending` gives the reason and the figures that were printed.

| row | limit | worst figure | status |
|---|---|---|---|
| main_tt: mean V_X1 over VBAT/6, 4.0 V, 10 uA, top clock, tt | 90% or more | 93.46% (tt) | met |
| main: the same at every corner | 90% or more | no figure at ss_cold and ff_hot | open |
| efficiency: 4.0 V, 10 uA, best code | 50% or more | no figure (57.0% at code 9 at tt before the search stopped) | open |
| vx1_3v4: mean V_X1, 3.4 V, 10 uA, top clock | 0.50 V or more | no figure | open |
| harvest: charge into 4.0 V from the fuel cell | 100 nA or more | no figure at ff_hot (382.8 nA tt, 452.5 nA ss_cold) | open |
| harvest_tt (stretch) | 250 nA or more | 382.8 nA (tt) | met |
| clock_lowest: code 0, 3.1 and 4.1 V | 2 kHz or lower | no figure at 3.1 V (0.663 kHz tt, 4.1 V) | open |
| clock_top: code 15, 3.1 and 4.1 V | 1 MHz or higher | no figure at 3.1 V (5.68 MHz tt, 4.1 V) | open |
| iq: battery current, no load, code 0, tt | 60 nA or less | no figure at 3.1 V (17.7 nA at 4.1 V) | open |
| bod_trip: 90 mismatch samples | 3.04 to 3.16 V | 3.079 to 3.111 V | met |
| bod_release: 90 mismatch samples | 3.34 to 3.46 V | 3.384 to 3.414 V | met |
| ramp: V_X1 error 200 us after the ramp | 10% or less | no figure (LOAD_EN never rises) | open |
| startup: first switching of slice 4 | 100 us or less | no figure (slice 4 switched at 45.7 us at tt) | open |
| dead_time: smallest dead-time margin of a column | 0 ns or more | 0.872 ns (ff_hot) | met |
| driver_energy: one column, per period, tt | 0.5 pJ or less | 0.462 pJ | met |
| fsl: fast-switching resistance, ss_cold, 3.1 V | 600 ohm or less | 429 ohm | met |
| xgood_ratio_low and _high: XGOOD threshold over VBAT/6 | 0.55 to 0.75 | 0.631 to 0.660 | met |
| clock_top_ff: top code at ff_hot | 10 MHz or lower | no figure | open |
| span: largest two-rung span, best code | 1.8 V or less | no figure (1.64 V at code 9 at tt) | open |
| divider_ramp: tap excess over DC share in a 50 us ramp | 50 mV or less | not judged (the row lacks its reason) | open |
| model_agree, logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | not built yet | open |

## Commands

| command | what it does |
|---|---|
| `make` | builds the controller and runs the whole circuit at the typical corner (4.0 V battery, 10 uA load, top clock), printing mean V_X1, efficiency and battery current |
| `make test` | lints and synthesises the controller, and runs the tests of the benches' own measurement code |

Longer runs are make targets outside CI: `make startup-forced` (every clock converter forced by `.ic` into each state, tt), `make overload` (30 uA behind LOAD_EN, tt), `make load-step` (0 to 10 uA at the active code, ss_cold) and `make clock-sweep` (all 16 codes at each corner). None of them has run to completion on this first cut, and `doc/runs` will hold their records.

CI runs `.ci/run`, which installs what it uses, runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Run times

The CI run of commit 673d7ae took 1212 s on 8 cores, within the 30-minute aim. The table gives each bench's runs in that run, timed from the first to the last file written in each run's folder, with eight runs sharing the cores.

| bench | runs | longest run (s) | all runs (s) |
|---|---|---|---|
| bod | 90 | 19 | 1387 |
| clock | 6 | 638 | 1949 |
| column | 3 | 11 | 33 |
| droop | 3 | 43 | 120 |
| eff | 3 | 617 | 824 |
| harvest | 3 | 734 | 1518 |
| iq | 2 | 1177 | 2189 |
| main | 3 | 1205 | 3050 |
| ramp | 3 | 1179 | 3397 |
| xgood | 3 | 1 | 3 |

The main bench took 4.5 minutes alone on one core in a `signoff sim` run at tt before these CI runs (20 us at about 3 MHz, about 4 s a clock period). At that cost the ramp bench would need about an hour of one core once the ring runs at the top clock after the ramp (about 840 periods in 280 us), over the 15-minute budget of the longest run, because the whole circuit holds over a thousand kit MOSFETs and every one is evaluated at each step. In the CI runs the ramp's clock stalled after the ramp, so it ended sooner. CI stops a ramp run at 40 minutes and a code search at 45, so that a run can't take CI past its limit. The bod_ramp bench is not run by CI, because its row is refused (see `signoff/pending`).

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the project's machines and is not part of this repository. `signoff run signoff/pmu.toml` simulates every bench at the corners of the specification and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason, which is the state of this first cut.

## Blocks

| block | file | domain |
|---|---|---|
| switch column, one phase | `ip/column.sp` | all |
| gate driver slices and clock converter | `ip/gate_driver.sp` | Dk |
| non-overlap generator | `ip/nonoverlap.sp` | Dk |
| ladder (two columns, 2.0 nF of MIM) | `ip/ladder.sp` | all |
| ring oscillator | `ip/ring.sp` | R0 |
| brown-out detector and XGOOD | `ip/bod.sp` | D0 |
| mode controller | `rtl/pmu_ctrl.sv` | D0 |
| top level | `ip/pmu.sp` | all |

The ring sets its fast codes with two relaxation cores and switched MIM banks, and its slow codes with a mirror-starved ring of 8, 16 or 32 stages, where the plan had stage-count select throughout. A small decoder on D0 drives the gates of the X2-gated footers, so X2 reaches only gates.

Whole-circuit benches run the controller in Icarus through ngspice's d_cosim, with its outputs buffered by sky130_fd_sc_hd cells powered from D0. The design review and its coverage are in `doc/design_review.rst`, and the failures met on the way in `doc/failures.md`.
