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

@RUNS_STATE@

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

Whole-circuit benches run the controller in Icarus through ngspice's d_cosim, with its outputs buffered by sky130_fd_sc_hd cells powered from D0. Each holds RUN low through the operating point and raises it after 0.2 us, so the ring starts from its RUN stage, and each prints ngspice's rusage in its log. The design review and its coverage are in `doc/design_review.rst`, and the failures met on the way in `doc/failures.md`.
