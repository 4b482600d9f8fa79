# trid_x1: current-mode tri-state bus driver

trid_x1 drives a shared CML bus. While its strip's select S0 is 1 it
steers its tail current into one bus line, Y = A and Y_N = not A; while S0
is 0 its clamp takes the tail and only its pair's leakage reaches Y or
Y_N. It holds no load: the bus's loads are one busload (docs/cells/busload.md), so
the swing is the same for any number of drivers, and a bus with every
driver off idles at a Type II high (second review of the plan, cases 1
and 2).

| item | value | from |
|---|---|---|
| size | 21.60 um x 15.12 um, 326.6 um2 (45 sites) | signoff's lvs figure trid_x1.area_um2 |
| devices | pair Q1, Q2 npn13G2 Nx = 2, clamp Q3 npn13G2 Nx = 1, 1 rppd (RE), 1 sg13_lv_nmos (w = 16u, l = 1u, ng = 8) | cells/trid_x1.sp |
| synthesis | 0.052 s | `make bench-synth`, 2026-12-21 |
| supply current | one tail, 300 uA at tt, drawn through the bus lines and YSH from busload's VCC; none from its own VCC pin | the bus bench, below |
| inputs | A, A_N Type II (high VCC - 0.20 V, low VCC - 0.45 V); S0, S0_N Type I, the strip's select tracks | the level plan (docs/headroom.md) |
| outputs | Y, Y_N open collectors onto busload's loads: enabled, the bus's Type II levels; disabled, no current but its pair's leakage | the bus benches, below |
| bus lines, one driver on | 0.155 V at ss_bcs_hot and 0.165 V at ss_hot, under the stated 0.17 V; 0.19 V or more at the other corners (library-driven, the disabled driver holding the opposite data) | bus_lib_line1, bus_lib_line2 (signoff/pending) |
| Liberty | function-only: function A (Y), !A (Y_N), three_state !S0; no timing tables yet. The capacitance of Y, Y_N and YSH (0.820 fF, 0.824 fF and 1.154 fF at tt) is the extraction's wiring alone, several times under the pins' capacitance with the driver off, and fails the requirement of a three-state pin's capacitance measured with the driver off | lib/, signoff/pending |

## Circuit

- **Pair Q1-Q2** (bases A, A_N), collectors on the bus lines Y_N and Y,
  each an npn13G2 of Nx = 2.
- **Clamp Q3** (base S0_N, Nx = 1), collector on YSH, the bus's Rsh node,
  emitter on the tail node T. When S0_N is high (VCC, a Type I high) its
  base lies 0.20 V over the pair's high base and it takes the tail: the
  driver is off. When S0_N is low the pair takes the tail.
- **RE, 420 Ohm** (rppd w = 0.5 um, l = 0.55 um) between the pair's
  emitters E and T (section "Handover").
- **Tail XM1**, a k = 1 copy of the bias cell's M1 on BIAS.
- **The clamp's collector returns to YSH**, not to VCC. An idle driver's
  tail still passes busload's RSH, so RSH carries every driver's tail
  always, YSH sits 0.20 V under VCC on a bus of two drivers, and with every
  driver off both lines sit at YSH, a Type II high (second review case 1).
  With the clamp collector on VCC an idle bus carries no current, both
  lines float up to VCC, and a cmux2_x1 reading that bus on its
  deselected input splits its tail three ways; the planted fault
  trid_clamp_vcc is that change (below).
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

### The bus lines' swing

With one driver on, the bus lines' difference is (I - I_Q3 - I_off) x
833 Ohm, where I_Q3 is the share of the tail that the enabled driver's
clamp keeps on YSH and I_off the leakage of the disabled driver's pair,
which adds to or takes from the difference by its data.

- **The enabled clamp.** Its emitter sits on T, and RE lifts the pair's
  emitters I x RE above it. Its base, S0_N at selbuf's Type I low, lies
  only 0.15 V (ss_bcs_hot) to 0.28 V (ff_wcs_cold) under the pair's high
  base with inputs from library cells, and 0.12 V at ss_bcs_hot with
  inputs at the tt levels, so the clamp keeps the share that its VBE
  allows. The share falls as RE falls and as the pair's emitter area
  grows beside the clamp's.
- **The disabled pair.** Its clamp's base, S0_N at selbuf's Type I high,
  lies only 0.12 V over the pair's high base at the hot ss corners with
  inputs from library cells: selbuf's high sits 33 mV to 36 mV under VCC
  there, and the data high 0.16 V under it. The leakage grows with the
  pair's emitter area.

RE holds the handover under its limit (section "Handover"), and the
handover with inputs at the tt levels holds at Nx = 2 from about 375 Ohm
up. Of the designs tried, Nx = 2 with 420 Ohm keeps the most swing for
a handover margin of 22 mV (signoff/attempts/bus_lines_pair_area.md):
at ss_bcs_hot
the bus lines reach 0.155 V to 0.158 V, under the stated 0.17 V, while the
reading cmux2_x1 restores its own output to 0.175 V or more. The three
attempts at the bus-line rows and their figures are in docs/strip.md,
"Attempts at the bus-line rows".

## Logic

signoff judges a three-state output z when it reads 0 under a pull to VEE
and 1 under a pull to VCC (a conductance of 0.176 mS to each rail in turn,
read in signoff's logic deck), and enabled outputs against the levels of
the [[cell]] entry. trid_x1's schematic was run so before its first
layout, with `make schematic-logic` (a scratch configuration of kind
models, its [[cell]] entry held apart), with function and three_state from
verilog/trid_x1.v. Runs, 2026-12-20, six corners, with the pair at Nx = 1
and RE = 333 Ohm then:

| fixture | window [highest 0, lowest 1] | result |
|---|---|---|
| bias, busload, and an NMOS copy of a tail on YSH standing for a second, idle driver | vdd - 0.33, vdd - 0.27 (the plan's) | 16 of 24: the z steps failed at ff_cold and ff_wcs_cold: the line pulled up read 1.477 V, vdd - 0.283 V |
| bias and busload (one driver on RSH) | vdd - 0.22, vdd - 0.17 | 16 of 24: at ff_cold the pulled-up line read 1.588 V, 2 mV under the lowest 1 |
| bias and busload | vdd - 0.24, vdd - 0.18 | 24 of 24 |

The fixture kept is the second, the bias cell and one busload with no
stand-in driver: the fixture's power is then one driver's, as a Liberty's leakage should be,
and its bus has one tail on RSH, so YSH sits about 0.10 V under vdd and
the window is set for that fixture. Readings on the extraction at the end
of each step's pull, read from the logic.0.txt files of the full signoff
run of 2026-12-21 (`signoff run signoff/bexlay.toml -j 6`), in volts under
vdd:

| corner | enabled 0, highest | enabled 1, lowest | z pulled up, lowest | z pulled down, highest |
|---|---|---|---|---|
| tt | 0.3350 | 0.0979 | 0.1471 | 0.3513 |
| ss_hot | 0.2655 | 0.0772 | 0.1257 | 0.3220 |
| ss_cold | 0.2673 | 0.0765 | 0.1262 | 0.3239 |
| ff_cold | 0.4073 | 0.1218 | 0.1717 | 0.3809 |
| ff_wcs_cold | 0.4097 | 0.1209 | 0.1750 | 0.4165 |
| ss_bcs_hot | 0.2600 | 0.0761 | 0.1209 | 0.2899 |

The window [vdd - 0.215, vdd - 0.19] (signoff/bexlay.toml) lies 18 mV
inside the z line pulled up at ff_cold and 45 mV inside the enabled 0 at
ss_bcs_hot; the same run passed 24 of 24 items at six corners. The window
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
RE makes the pair's current about (V(A) - V(S0_N)) / RE, so near the
crossing the two pairs carry together about 2 (V(A) - m) / RE, where m is
the level at which the two S0_N cross. With inputs at the tt levels the
data high lies about 0.08 V over m at the ff corners (docs/strip.md); with
inputs from library cells, under 0.03 V (bus_lib's en1_cross_depth and
en2_cross_depth).

Runs (the bus bench, benches/bus.sp, inputs at the tt levels, on
signoff's extraction; largest base-collector forward bias of any npn13G2
from the handover to 1.9 ns after it, equal data):

| pair, RE | run | tt | ff_cold | ff_wcs_cold |
|---|---|---|---|---|
| Nx = 1, none | schematic, scratch deck, selbuf at 1667 Ohm | 0.277 V | 0.421 V | |
| Nx = 1, 333 Ohm | extraction, selbuf at 1667 Ohm, 2026-12-20 | 0.293 V | 0.437 V | 0.449 V |
| Nx = 1, 667 Ohm | extraction, 2026-12-20 | 0.256 V | 0.339 V | 0.339 V |
| Nx = 2, 420 Ohm | extraction, `signoff sim signoff/bexlay.toml bus bus_lib`, 2026-12-21 | 0.274 V | 0.369 V | 0.378 V |

On the schematic 333 Ohm was enough; on the extraction the select tracks'
capacitance slows the S0_N edges to about 100 ps, both pairs sit in their
linear range together, and 333 Ohm let the two carry about 500 uA. The
largest forward bias in the handover is driver 1's Q2, 85 ps to 91 ps
after the edge at the ff corners. Before the handover that Q2 already
sees 0.351 V at ff_wcs_cold (at 3.9 ns), as its base, the data high held
at VCC - 0.20 V, lies 50 mV over YSH there; the handover adds 27 mV.

The cost of RE is tail headroom: the enabled driver's tail drain sits at
0.475 V at tt and 0.288 V at ss_cold (t1_vds_on), and at 0.254 V at its
least over the run at ss_cold (t1_vds_min, during edges), over selbuf's
tail drain at ss_cold (0.234 V, docs/cells/selbuf.md), the lowest replica
of the tail bench, whose rows hold there.

The bus bench measures how long the bus takes to settle after the
handover: the time from the selbufs' input edge until the bus's
differential voltage stays within 2 % of its settled value (settle_ps).
The break before the make shows there: the differential dips while
neither driver holds the bus.

## Figures (the bus benches)

Runs: `signoff sim signoff/bexlay.toml bus bus_lib`, 2026-12-21, on
signoff's extraction. Depths in volts under vdd; currents at busload's VCC
pin. The bus lines are the bus itself with one driver on (line1_pass, the
smaller of data 1 and data 0); the mux's figure is the output of the
cmux2_x1 that reads the bus (drv1_pass).

Inputs at the tt levels (benches/bus.sp; the disabled driver opposes
driver 1's 1 and agrees with its 0):

| corner | bus lines, driver 1 | mux passes driver 1 | idle bus depth | handover vbc | settle | bus current, on / idle | current p-p at handover |
|---|---|---|---|---|---|---|---|
| tt | 0.2414 V | 0.2493 V | 0.208 V | 0.274 V | 261 ps | 604 / 622 uA | 91 uA |
| ss_hot | 0.1681 V | 0.1912 V | 0.165 V | 0.197 V | 415 ps | 441 / 452 uA | 24 uA |
| ss_cold | 0.1804 V | 0.1992 V | 0.167 V | 0.203 V | 451 ps | 443 / 462 uA | 23 uA |
| ff_cold | 0.3013 V | 0.3068 V | 0.258 V | 0.369 V | 101 ps | 811 / 835 uA | 204 uA |
| ff_wcs_cold | 0.3018 V | 0.3073 V | 0.257 V | 0.378 V | 127 ps | 689 / 711 uA | 188 uA |
| ss_bcs_hot | 0.1581 V | 0.1849 V | 0.163 V | 0.190 V | 371 ps | 512 / 524 uA | 23 uA |

Inputs from a driver strip of cmux2_x1 (benches/bus_lib.sp, docs/strip.md;
the disabled driver holds the opposite data at every window):

| corner | bus lines, driver 1 | bus lines, driver 2 | mux passes driver 1 | idle bus depth, higher / lower line | handover vbc | current p-p at handover |
|---|---|---|---|---|---|---|
| tt | 0.2405 V | 0.2400 V | 0.2493 V | 0.207 / 0.208 V | 0.272 V | 83 uA |
| ss_hot | 0.1670 V | 0.1653 V | 0.1831 V | 0.162 / 0.186 V | 0.209 V | 37 uA |
| ss_cold | 0.1916 V | 0.1912 V | 0.1992 V | 0.167 / 0.167 V | 0.217 V | 62 uA |
| ff_cold | 0.2972 V | 0.2971 V | 0.3069 V | 0.258 / 0.258 V | 0.339 V | 124 uA |
| ff_wcs_cold | 0.2980 V | 0.2979 V | 0.3074 V | 0.257 / 0.257 V | 0.345 V | 123 uA |
| ss_bcs_hot | 0.1571 V | 0.1549 V | 0.1748 V | 0.160 / 0.187 V | 0.202 V | 37 uA |

The bus lines miss the stated 0.17 V at ss_hot and ss_bcs_hot on both
benches (rows bus_line1, bus_line2, bus_lib_line1, bus_lib_line2 in
signoff/pending); every other row of both benches holds at every corner.
The handover's current peak-to-peak at busload's VCC grows as RE falls:
204 uA at ff_cold with 420 Ohm against 78 uA with 667 Ohm.

At the hot ss corners the idle library-driven bus's lines differ by 24 mV
to 27 mV: both drivers' data are equal there, and each disabled pair
leaks into the same line (section "The bus lines' swing"). Both lines
stay within the idle rows (at least 0.10 V and at most 0.30 V under vdd).

Hand check of the idle depth at tt: YSH lies I_bus x RSH under VCC,
621.6 uA x 333 Ohm = 0.2070 V, against 0.2071 V read at YSH (bysh_idle).
The idle lines sit 0.7 mV lower (idle_depth_min 0.2077 V), the disabled
pairs' leakage through R1 and R2. Second reading of the handover figure:
the deck's own ngspice measure of driver 1's Q2, V(D1_N) - V(BY) over the
window (chk_vbc_t1q2), beside the post's figure for xt1.xq2 from the raw
file, same run: 0.244059 V and 0.244059 V at tt, 0.368630 V and
0.368630 V at ff_cold, 0.140767 V and 0.140767 V at ss_cold.

## Faults that guard it

- trid_clamp_vcc (tests/faults/trid_clamp_vcc.patch, signoff's
  [[fault]]): the clamp collector returned to VCC in the synthesis netlist
  and the schematic alike. With no device left on YSH, bexlay synth refuses
  that port, so the patch also drops YSH from trid_x1 wherever it is named
  (netlist, schematic, symbol, Verilog, its [[cell]] entry, the bench
  instances). In the full signoff run of 2026-12-21 its faults check ran
  bus_idle_high with the patch in a copy: 0.00021 V to 0.0056 V over the
  six corners against at least 0.10 V, both idle lines at VCC.

## Not measured yet, and what fails

- Timing tables and the S0 three-state arcs (signoff/pending:
  plan:liberty:tables and the trid_x1 rows).
- The inputs' capacitance in the Liberty is the extraction's wiring alone,
  without the HBT junctions (signoff/pending, the trid_x1 capacitance
  row).
- The three-state pins Y, Y_N and YSH carry the extraction's wiring alone
  too, several times under their capacitance with the driver off, where
  the collector-base and collector-substrate junctions of Q1 and Q2 (on
  Y_N and Y) and of Q3 (on YSH) load them. This fails the requirement of
  a three-state pin's capacitance measured with the driver off
  (signoff/pending, plan:liberty:three_state_pins).
- A bus of more than two drivers (busload is sized for two).
- Mismatch.
