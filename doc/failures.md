# Design failures

Each failure met while designing the first cut, with its cause and the fix that was kept.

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
