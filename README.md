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

The figures below come from `.ci/run` on a fresh clone of commit e94bf25 beside the locked limits, on 2026-12-22 with 8 cores, read from its `spec/table.md`, `values.csv` and run logs. An earlier `.ci/run` on commit c16072d, which differs from e94bf25 only in the text of `signoff/pending` and the docs, gave the same figures and failed only because the pending row of startup no longer covered a miss. The switch column is simulated from its extracted layout in every bench, and every other block is schematic. A figure marked open misses its row or gives none at some corner, and `signoff/pending` holds its reason. The controller runs as a co-simulated model that draws no current, so every whole-circuit figure leaves out the controller's own supply current.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| main_tt, main: mean V_X1 over VBAT/6, 4.0 V, 10 uA, top clock | 90% or more | 93.99% | 93.64% | 91.87% | met |
| efficiency: 4.0 V, 10 uA, best code | 50% or more | 50.67% (code 10) | 48.71% (code 12) | 44.34% (code 10) | open |
| vx1_3v4: mean V_X1, 3.4 V, 10 uA, top clock | 0.50 V or more | no clock | no clock | 0.514 V | open |
| harvest: charge into 4.0 V from the fuel cell | 100 nA or more | 158.9 nA | 223.1 nA | -0.80 nA | open |
| harvest_tt (stretch) | 250 nA or more | 158.9 nA | | | not met |
| clock_lowest: code 0, 3.1 and 4.1 V | 2 kHz or lower | 0.19 kHz | 0.023 kHz | 1.29 kHz | met |
| clock_top: code 15, 3.1 and 4.1 V | 1 MHz or higher | 3.18 MHz | 1.16 MHz | 2.49 MHz | met |
| iq: battery current, no load, code 0 | 60 nA or less | no figure | | | open |
| bod_trip, bod_release: 90 mismatch samples | 3.04 to 3.16 V, 3.34 to 3.46 V | 3.079 to 3.111 V, 3.382 to 3.412 V | | | met |
| ramp: V_X1 error 200 us after the ramp | 10% or less | 0.178% | no figure | 0.354% | open |
| startup: top driver domain switching | 100 us or less | 43.8 us | 51.7 us | 49.2 us | met |
| model_agree, logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | | | | not built yet |

Start-up is shown only for a battery ramp from 0 to 4.0 V in 50 us. A slow ramp fails: from a 1 ms ramp the ladder never starts and slice 4 sees more than 1.8 V.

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
| dead_time: column dead-time margin | 0 ns or more | 1.37 ns | 9.25 ns | 0.76 ns | met |
| dead_time_mismatch, flip_mismatch: 30 samples at each corner | 0 ns or more, no failed flip | smallest 1.07 ns (tt), no failed flip | | | met |
| dead_time_low, flip_low: sagged ladder (V_X1 = 0.43 V) | 0 ns or more, no failed flip | | 5.73 ns, 0 | | met |
| fsl: fast-switching resistance | 600 ohm or less | | 535 ohm | | met |
| driver_energy: one column a period | 0.5 pJ or less | 1.457 pJ | | | open |
| span: largest two-rung span at the best code, settled | 1.8 V or less | 1.65 V | 1.53 V | 1.69 V | met |
| drop_shift: drop at 3.1 V against 4.0 V | 20 mV or less | 622.5 mV | 45.6 mV | 264.3 mV | open |
| device_v: largest voltage across a 1.8 V device, main run | 1.8 V or less | 1.669 V | 1.213 V | 1.702 V | met |
| xgood_ratio_low, xgood_ratio_high | 0.55 to 0.75 | 0.647 | 0.622 | 0.657 | met |
| bod_ramp_excess: divider tap over its DC share | 50 mV or less | 18.8 mV | 20.8 mV | 17.0 mV | met |

The drop_shift figures compare two runs in which the clock stopped and V_X1 collapsed under the ideal 10 uA source, so they are not drops of a running ladder. The drawn column (`signoff run signoff/column.toml` in the same CI run) ends SIGNOFF PASS: DRC clean in both decks, LVS matched, extracted, and its dead-time row met.

## Run times

The table gives each bench's runs in the CI run of commit e94bf25, timed from each run's command file to its last written file, with up to eight runs sharing the 8 cores.

| bench | runs | longest run (s) | all runs (s) |
|---|---|---|---|
| bod | 90 | 30 | 1473 |
| bod_ramp | 3 | 3 | 8 |
| clock | 6 | 33 | 162 |
| clock15 | 4 | 207 | 343 |
| column | 33 | 30 | 442 |
| droop | 3 | 111 | 158 |
| eff | 3 | 643 | 1653 |
| harvest | 3 | 593 | 1625 |
| iq | 2 | 217 | 368 |
| main | 3 | 221 | 536 |
| overstress | 3 | 91 | 185 |
| ramp | 3 | 2017 | 4622 |
| ring_bias | 3 | 1 | 3 |
| runaway | 3 | 118 | 269 |
| xgood | 3 | 1 | 3 |

The ramp at tt is the longest run, 2017 s (34 minutes) for its settled reference and its start-up run as two ngspice processes, with the top code at about 4.8 MHz, so it fits the 40-minute budget of one ramp run. That CI run took 2930 s (49 minutes) on 8 cores and 193 core-minutes (191.9 minutes of user time and 1.3 of system time, printed by `.ci/run`), within the 60-minute and 200-core-minute budgets. On a machine of 2 cores the same work would take at least 97 minutes.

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

The ring is a current-starved ring with stage-count select on every code. A RUN-gated NAND stage holds CK low while RUN is low and launches one edge when it rises. RUN low stops the ladder, and V_X1 then falls with the load and the blocks' own current. Once V_X1 is below the ring's lowest working supply, the rise of RUN does not restart the ladder (a RUN low of 10 us with the 10 uA load fails at tt, and one of 2 ms with no load fails at tt and ff_hot), so RUN must stay high while the ladder is in use. The fast codes (8 to 15) run three or five stages with switched node capacitance, starved on both edges by a current of VREF across a 1150 um res_xhigh_po resistor, forced by a small amplifier on D0 and mirrored onto R0. The slow codes (0 to 7) run the same core starved by a chain of long devices gated at V_X1. The ring holds 150 MOSFETs, against 509 in the first cut's relaxation cores.

The column is drawn by `layout/column.py` as five slices stacked rung to rung on shared straps, each NMOS above the lowest rung in its slice's deep n-well tub, with the ac-coupling MIMs beside their latches. Every whole-circuit bench simulates the extracted column. A picture of the layout is in `doc/column_layout.png`.

![switch column](doc/column_layout.png)

Whole-circuit benches run the controller in Icarus through ngspice's d_cosim, with its outputs buffered by sky130_fd_sc_hd cells powered from D0. Each holds RUN low through the operating point and raises it after 0.2 us, so the ring starts from its RUN stage, and each prints ngspice's rusage in its log. The co-simulator sees no edge in a reset held low from time zero, so the standby and overload benches pulse RSTN low after the operating point to reset the controller. The step-down benches still hold it low from the start and take the ring code from the override, because with the pulse the main run at ss_cold gave no clock (pending item controller_reset_runs). The design review and its coverage are in `doc/design_review.rst`, and the failures met on the way in `doc/failures.md`.
