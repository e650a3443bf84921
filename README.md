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

RESULTS_TABLE

## Commands

| command | what it does |
|---|---|
| `make` | builds the controller and runs the whole circuit at the typical corner (4.0 V battery, 10 uA load, top clock), printing mean V_X1, efficiency and battery current |
| `make test` | lints and synthesises the controller, and runs the tests of the benches' own measurement code |

CI runs `.ci/run`, which installs what it uses, runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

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

Whole-circuit benches run the controller in Icarus through ngspice's d_cosim, with its outputs buffered by sky130_fd_sc_hd cells powered from D0. The design review and its coverage are in `doc/design_review.rst`, and the failures met on the way in `doc/failures.md`.
