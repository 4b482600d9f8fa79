# busload: the loads of a tri-state bus of two drivers

busload holds the one set of loads of a CML bus driven by trid_x1 cells
(docs/cells/trid_x1.md). Every bus has exactly one busload; the drivers
hold no loads (second review of the plan, case 2). This busload is sized
for a bus of **two** drivers.

| item | value | from |
|---|---|---|
| size | 9.60 um x 15.12 um, 145.2 um2 (20 sites) | signoff's lvs figure busload.area_um2 |
| devices | 3 rppd | cells/busload.sp |
| synthesis | 0.024 s | `make bench-synth`, 2026-12-20 |
| ports | Y, Y_N (the bus lines), YSH (the Rsh node) on Metal2 pins; BIAS and the select tracks pass through | cells/busload.sp |
| supply current | the bus's: every driver's tail enters at busload's VCC pin, 604 uA with one driver on and 622 uA idle at tt | the bus bench, `signoff sim signoff/bexlay.toml bus`, 2026-12-21 (docs/cells/trid_x1.md) |

## Circuit

- **R1, R2: 833 Ohm** (rppd w = 0.5 um, l = 1.365 um) from YSH to Y_N and
  Y, as cmux2_x1's loads. The enabled driver's tail, less the share that
  its clamp keeps on YSH and give or take the disabled driver's leakage,
  makes the bus's swing: 0.240 V at tt and 0.155 V at ss_bcs_hot, under
  the stated 0.17 V, with inputs from library cells and the disabled
  driver holding the opposite data (the bus_lib bench's line1_pass and
  line2_pass, docs/cells/trid_x1.md).
- **RSH: 333 Ohm** (rppd w = 1 um, l = 1.025 um) from VCC to YSH. Every
  trid_x1's tail passes RSH, through R1 or R2 while its driver is on and
  through its clamp, whose collector is on YSH, while it is off. On a bus
  of N drivers RSH carries N tails, so YSH lies N x 300 uA x RSH under VCC;
  for the Type II high of the plan, 0.20 V, RSH = 0.20 V / (N x 300 uA),
  333 Ohm for N = 2. A bus of more drivers needs a busload sized for them,
  not a second busload (which would halve the loads and the swing).
- **Idle bus.** With every driver off only the disabled pairs' leakage
  flows in R1 and R2, and both lines sit at or just under YSH, 0.208 V
  under VCC at tt and 0.163 V to 0.258 V over the six corners (the bus
  bench's idle_depth figures, 2026-12-21), a Type II high: a cmux2_x1
  reading the idle bus on its deselected input keeps that input's tail in
  its clamp (second review case 1).

## What was run

- signoff drc, lvs, pex, lef, abutment and original pass on busload (the
  full signoff run, docs/cells/trid_x1.md); the ring check finds no
  npn13G2 and no TRANS (`make ring`).
- busload has no logic; signoff's logic check takes the bus bench as its
  stand-in ([[cell]] busload: bench = "bus").
- No capacitor on YSH: the drivers' enables switch rarely, and the
  handover's supply-current peak-to-peak at busload's VCC is 91 uA at tt
  and 204 uA at ff_cold with inputs at the tt levels, 83 uA and 124 uA
  with inputs from library cells (the bus benches, 2026-12-21). A cap_cmim of cmux2_x1's size
  would not fit the 9.60 um cell; none was tried.
