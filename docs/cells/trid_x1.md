# trid_x1: current-mode tri-state bus driver

trid_x1 drives a shared CML bus. While its strip's select S0 is 1 it
steers its tail current into one bus line, Y = A and Y_N = not A; while S0
is 0 its clamp takes the tail and it passes no current in Y or Y_N. It
holds no load: the bus's loads are one busload (docs/cells/busload.md), so
the swing is the same for any number of drivers, and a bus with every
driver off idles at a Type II high (second review of the plan, cases 1
and 2).

| item | value | from |
|---|---|---|
| size | 18.24 um x 15.12 um, 275.8 um2 (38 sites) | signoff's lvs figure trid_x1.area_um2 |
| devices | 3 npn13G2 (Nx = 1), 1 rppd (RE), 1 sg13_lv_nmos (w = 16u, l = 1u, ng = 8) | cells/trid_x1.sp |
| synthesis | 0.056 s | `make bench-synth`, 2026-12-20 |
| supply current | one tail, 300 uA at tt, drawn through the bus lines and YSH from busload's VCC; none from its own VCC pin | the bus bench, below |
| inputs | A, A_N Type II (high VCC - 0.20 V, low VCC - 0.45 V); S0, S0_N Type I, the strip's select tracks | the level plan (docs/headroom.md) |
| outputs | Y, Y_N open collectors onto busload's loads: enabled, the bus's Type II levels; disabled, no current | the bus bench, below |
| Liberty | function-only: function A (Y), !A (Y_N), three_state !S0; no timing tables yet | lib/, signoff/pending |

## Circuit

- **Pair Q1-Q2** (bases A, A_N), collectors on the bus lines Y_N and Y.
- **Clamp Q3** (base S0_N), collector on YSH, the bus's Rsh node. When
  S0_N is high (VCC, a Type I high) its base lies 0.20 V over the pair's
  high base and it takes the tail: the driver is off. When S0_N is low it
  sits under the pair's emitters and takes next to nothing.
- **The clamp's collector returns to YSH**, not to VCC. An idle driver's
  tail still passes busload's RSH, so RSH carries every driver's tail
  always, YSH sits 0.20 V under VCC on a bus of two drivers, and with every
  driver off both lines sit at YSH, a Type II high (second review case 1).
  With the clamp collector on VCC an idle bus carries no current, both
  lines float up to VCC, and a cmux2_x1 reading that bus on its
  deselected input splits its tail three ways; the planted fault
  trid_clamp_vcc is that change (below).
- **RE, 667 Ohm** (rppd w = 0.5 um, l = 1.04 um) between the pair's
  emitters E and the tail T (section "Handover").
- **Tail XM1**, a k = 1 copy of the bias cell's M1 on BIAS.
- **The enable is the strip's select pair.** Tracks join by abutment, so
  every trid_x1 of a strip is enabled together. Two drivers of one bus
  therefore sit in two strips, each with its own selbuf (design review
  T1); in one strip they would be on together, or, wired to opposite
  lines, make a 2:1 mux that never idles.
- **Power is counted at busload.** trid_x1 has no device on its VCC pin;
  its tail current enters through Y, Y_N and YSH from busload's VCC (design
  review T2). signoff's fixture for trid_x1 puts its busload on the cell's
  own VCC source, so its power, leakage and energy are counted there, and
  the bus bench reads the whole bus's supply current at busload's VCC pin.

## Logic before layout

signoff judges a three-state output z when it reads 0 under a pull to VEE
and 1 under a pull to VCC (a conductance of 0.176 mS to each rail in turn,
read in signoff's logic deck), and enabled outputs against the levels of
the [[cell]] entry. trid_x1's schematic was run so before its layout with
`make schematic-logic` (scratch configuration of kind models, its [[cell]]
entry held apart), with function and three_state from verilog/trid_x1.v.
Runs, 2026-12-20, six corners:

| fixture | window [highest 0, lowest 1] | result |
|---|---|---|
| bias, busload, and an NMOS copy of a tail on YSH standing for a second, idle driver | vdd - 0.33, vdd - 0.27 (the plan's) | 16 of 24: the z steps failed at ff_cold and ff_wcs_cold: the line pulled up read 1.477 V, vdd - 0.283 V |
| bias and busload (one driver on RSH) | vdd - 0.22, vdd - 0.17 | 16 of 24: at ff_cold the pulled-up line read 1.588 V, 2 mV under the lowest 1 |
| bias and busload | vdd - 0.24, vdd - 0.18 | 24 of 24 (RE = 333 Ohm then) |

The fixture kept is the second (no stand-in driver): the fixture's power is
then one driver's, as a Liberty's leakage should be, and its bus has one
tail on RSH, so YSH sits about 0.10 V under vdd and the window is set for
that fixture. On the layout, with RE = 667 Ohm (section "Handover"), the
window [vdd - 0.24, vdd - 0.18] failed at ss_hot and ss_bcs_hot (full
signoff run, 2026-12-20: 16 of 24): the enabled low read 1.202 V and
1.207 V, over the highest 0 of 1.200 V, as RE brings the enabled driver's
clamp closer to its pair. The two readings that bind the window are the
disabled line pulled up at ff_cold, 1.588 V (vdd - 0.172 V), and the
enabled low at ss_bcs_hot, 1.207 V (vdd - 0.233 V). The window now kept,
[vdd - 0.215, vdd - 0.19] (signoff/bexlay.toml), lies 18 mV inside each:
`signoff run signoff/bexlay.toml --only logic --items='trid_x1/*'`,
2026-12-20, on the extraction, 24 of 24 items at six corners. The window
is narrow (25 mV) because signoff's pull, 5.7 kOhm to a rail, moves a line
on busload's 833 Ohm by tens of mV only.

## Handover

At a handover one driver goes off and the other on. Through two selbufs
driven at one instant, one strip's S0_N rises while the other's falls,
and the two cross near the middle of the Type I swing. Without RE the pair
of a driver takes its tail once S0_N falls under the pair's high base,
0.20 V under VCC, above that middle: the driver coming on makes before the
one going off breaks. With equal data both tails then pass one load.

Between the clamp taking all of the tail and the pair taking all of it,
RE makes the pair's current about (V(A) - V(S0_N)) / RE. With the two
S0_N edges mirrored about their crossing m, the two pairs carry together
about 2 (V(A) - m) / RE: 0.2 V / RE at ff_cold, where the Type II high
lies 0.10 V over m, and 0.1 V / RE at tt. RE = 667 Ohm keeps that to
300 uA at ff_cold, under one tail's 390 uA.

Runs (the bus bench, benches/bus.sp, on signoff's extraction, `signoff sim
signoff/bexlay.toml bus`, 2026-12-20; largest base-collector forward bias of
any npn13G2 from the handover to 1.9 ns after it, equal data):

| RE | run | tt | ff_cold | ff_wcs_cold |
|---|---|---|---|---|
| none | schematic, scratch deck | 0.277 V | 0.421 V | |
| 333 Ohm | schematic, scratch deck | | 0.359 V (steady state; no dip) | |
| 333 Ohm | extraction | 0.293 V | 0.437 V (driver Q2s, 69 ps after the edge) | 0.449 V |
| 667 Ohm | extraction | 0.266 V | 0.354 V | 0.361 V |

On the schematic 333 Ohm was enough; on the extraction the select tracks'
capacitance slows the S0_N edges to about 100 ps, both pairs sit in their
linear range together, and 333 Ohm let the two carry about 500 uA. With
667 Ohm the largest forward bias in the handover is no longer a driver's
but cmux2_x1's (its Q2, as at any data edge). The cost is tail headroom:
I x RE is 0.20 V at tt, and the enabled driver's tail drain sits at
0.391 V at tt and 0.234 V at ss_cold (t1_vds_on), and at 0.211 V at its
least over the run at ss_cold (t1_vds_min, during edges): the settled
figure equals selbuf's tail drain at ss_cold (0.234 V,
docs/cells/selbuf.md), the lowest replica of the tail bench, whose rows
hold there. With RE the clamp of an enabled driver also
sits closer to its pair: the driven swing at ss_bcs_hot fell from 0.188 V
to 0.182 V, over the stated 0.17 V.

The bus bench measures how long the bus takes to settle after the
handover: the time from the selbufs' input edge until the bus's
differential voltage stays within 2 % of its settled value (settle_ps).
The break before the make shows there: the differential dips while
neither driver holds the bus.

## Figures (the bus bench)

Run: `signoff sim signoff/bexlay.toml bus`, 2026-12-20, on signoff's
extraction with selbuf's 1500 Ohm loads (51 s for six corners on 8
cores). Volts below vdd where a depth; uA at busload's VCC pin.

| corner | driver 1 passes | driver 2 passes | idle bus depth | mux passes B | handover vbc | settle | bus current, on / idle | current p-p at handover |
|---|---|---|---|---|---|---|---|---|
| tt | 0.249 V | 0.249 V | 0.207 V | 0.250 V | 0.256 V | 447 ps | 599 / 622 uA | 30 uA |
| ss_hot | 0.182 V | 0.182 V | 0.164 V | 0.190 V | 0.192 V | 545 ps | 439 / 452 uA | 20 uA |
| ss_cold | 0.199 V | 0.199 V | 0.167 V | 0.196 V | 0.203 V | 571 ps | 440 / 462 uA | 29 uA |
| ff_cold | 0.307 V | 0.307 V | 0.258 V | 0.310 V | 0.339 V | 307 ps | 802 / 835 uA | 78 uA |
| ff_wcs_cold | 0.307 V | 0.308 V | 0.257 V | 0.310 V | 0.339 V | 335 ps | 681 / 711 uA | 81 uA |
| ss_bcs_hot | 0.174 V | 0.173 V | 0.162 V | 0.183 V | 0.185 V | 479 ps | 510 / 524 uA | 24 uA |

With selbuf's earlier 1667 Ohm loads the handover reached 0.361 V at
ff_wcs_cold and the current's peak-to-peak 137 uA to 142 uA at the ff
corners: the deeper select crossing let the pairs overlap longer. The
library-driven bus (benches/bus_lib.sp, docs/strip.md), its enables and
data from cmux2_x1 outputs, holds every row too: handover 0.318 V at most
(ff_wcs_cold), driver 1 passing 0.172 V at ss_bcs_hot.

Hand check of the idle depth at tt: both lines of the idle bus carry no
current, so they sit at YSH, and YSH lies I_bus x RSH under VCC:
621.7 uA x 333 Ohm = 0.207 V, against 0.2075 V read (idle_depth_min).
Second reading of the handover figure: the deck's own ngspice measure of
driver 1's Q2, V(D1_N) - V(BY) over the window (chk_vbc_t1q2), beside the
post's figure for xt1.xq2 from the raw file, same run: 0.212016 V and
0.212016 V at tt, 0.339256 V and 0.339256 V at ff_cold, 0.0981847 V and
0.098185 V at ss_cold.

## Faults that guard it

- trid_clamp_vcc (tests/faults/trid_clamp_vcc.patch, signoff's
  [[fault]]): the clamp collector returned to VCC in the synthesis netlist
  and the schematic alike. With no device left on YSH, bexlay synth refuses
  that port, so the patch also drops YSH from trid_x1 wherever it is named
  (netlist, schematic, symbol, Verilog, its [[cell]] entry, the bench
  instances). In a copy with the patch, `signoff run --only =spec
  --items=bus_idle_high`, 2026-12-20: bus_idle_high 0.000157 V to
  0.003264 V at the six corners, against at least 0.10 V: both idle
  lines at VCC.

## Not measured yet

- Timing tables, the S0 three-state arcs and measured pin capacitance
  (signoff/pending: plan:liberty:tables and the trid_x1 rows).
- A bus of more than two drivers (busload is sized for two).
- Mismatch.
