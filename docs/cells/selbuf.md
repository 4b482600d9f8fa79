# selbuf: the strip's select buffer

selbuf makes a strip's Type I select pair S0, S0_N on the strip's Metal3
tracks from a Type II input pair A, A_N on Metal2 pins: S0 = A,
S0_N = not A. Every strip reads `ringend | bias | selbuf | cells ... |
ringend` (architecture section 4), and the clamps of the strip's cmux2_x1
read S0 and S0_N.

| item | value | from |
|---|---|---|
| size | 54.24 um x 15.12 um, 820.1 um2 (113 sites) | lef/selbuf.lef |
| devices | 4 npn13G2 (Nx = 1), 5 rppd, 2 sg13_lv_nmos (w = 16u, l = 1u, ng = 8) | cells/selbuf.sp |
| supply current | two tails of 300 uA at tt (292 uA at its tail VDS) | the tail bench, benches/tail.sp |
| inputs | Type II: high VCC - 0.20 V, low VCC - 0.45 V; 20 kOhm between A and A_N | the level plan (docs/headroom.md) |
| outputs | Type I: high VCC less 2 to 14 mV, low VCC - 0.32 V (ss_bcs_hot) to VCC - 0.54 V (ff_wcs_cold) | the strip bench, table below |
| delay A to S0, S0_N | 38 ps to 45 ps at tt, 50 ps slew, 10 fF | lib/char/selbuf.json (make characterise) |
| load limit | 53.4 fF on S0, 54.8 fF on S0_N: four cmux2_x1, a bias cell and two ringends | lib/char/select_load.json, section "Load limit" |

## Circuit

The arrangement of Fig. 8 of *Design Techniques for Low-Voltage High-Speed
Digital Bipolar Circuits* (the buffer/level shifter): emitter followers Q1
(base A) and Q2 (base A_N) drive the emitters of common-base transistors
Q4 and Q3. Seen another way, Q1-Q4 (node C, tail XMC) and Q2-Q3 (node D,
tail XMD) are two differential pairs, each comparing one input with the
common-base bias VB. The outputs are the collectors of Q4 (S0) and Q3
(S0_N), each with a load from VCC and no Rsh, so a high is VCC itself: a
Type I level, which the clamps need. No emitter follower drives a base
(design review O1): the followers' emitters meet only emitters.

- **Loads RS0, RS0N: 1500 Ohm** (rppd w = 0.5 um, l = 2.68 um), 4.5 times
  cmux2_x1's Rsh, so that the select pair crosses just under the data high
  that the library makes at every corner (section "Where S0 and S0_N
  cross"). The common-base transistor that conducts sees VBC = low depth -
  (VCC - VB).
- **The common-base bias VB** is the input's common mode, recovered by the
  equal resistors R3 (from A) and R4 (from A_N), 10 kOhm each (rppd
  w = 0.5 um, l = 19.415 um). Fig. 8 recovers it at the followers'
  emitters (R3, R4 to node P, shifted up by Q5). A throwaway schematic deck
  (not kept) tried that first: the emitter nodes carry the higher of the
  input and VB less one VBE, so their mean lies S/4 above the common mode;
  and R3 + R4 between C and D carry current from one tail to the other
  (about 65 uA with 1 kOhm each, which cut the Type I low from 0.40 V to
  0.29 V at tt).
  A bias from the plan's own currents (a replica tail into 1083 Ohm) does
  not follow the input when its levels are fixed, as signoff's logic drives
  them: at ff_cold VB fell 0.437 V under VCC, 13 mV above the input's low,
  and the pair on that side barely switched. At the
  inputs no VBE is lost and the recovery is exact up to the common-base
  transistors' base current through 5 kOhm (VB 0.7 mV to 1.9 mV under the
  common mode in the headroom bench at tt, ss_cold and ff_cold).
- **The followers' collectors** return to NC, 333 Ohm below VCC (rppd
  w = 1 um, l = 1.025 um), not to VCC. About one tail's current flows there
  in either state, so NC sits 0.08 V to 0.13 V below VCC and the
  followers' VCE drops by as much: the headroom study, with the collectors
  on VCC, put the strip's largest VCE in these followers, 1.345 V at
  ff_cold against BVCEO's 1.4 V minimum (docs/headroom.md section 8). In
  the headroom bench on the extraction selbuf's largest VCE is now
  1.127 V (ss_cold, Q2 off); the locked row vce_breakdown holds it.
  The followers' bases never rise above NC: VBC -0.07 V to -0.37 V.
- **Tails XMC, XMD**: k = 1 copies of the bias cell's M1 on BIAS.

Placement: the HBTs in netlist order Q1 Q4 Q3 Q2 (collectors NC S0 S0_N
NC, bases of Q4 and Q3 meeting on VB), the two long resistors along the
load row (they set the width), and each tail under its two emitters (the
synthesiser's rule since this cell, src/place/place.cpp; before it the two
tails were spread to the cell's sides, and node D's route ran 30 um to
XMD, 11.6 fF against C's 5.2 fF).

## Where S0 and S0_N cross

A clamp pair hands its tail over cleanly only if the select pair crosses
where the data's Type II high sits, or above it. Under it, both clamps are
off near the crossing and both pairs of a cmux2_x1 conduct, so with equal
data one load carries both tails: with 1667 Ohm loads the strip bench's
base-collector forward bias reached 0.588 V at ff_wcs_cold against 0.40 V
(inputs at the tt levels).
Both levels follow the same mirrored tail current I, so a ratio of
resistors fixes their distance at every corner:

| level | depth under VCC |
|---|---|
| S0, S0_N crossing | I x R_sel / 2 |
| data high, from a cmux2_x1 | 2 x I x Rsh (both tails pass Rsh = 333 Ohm) |

R_sel = 4 x Rsh = 1333 Ohm puts the crossing on the high, and a little
more puts it just under. The low, 2 x I x R_sel - 2 x I x Rsh under the
high, must also keep the off clamp well under its pair's high base, or it
takes a share of the tail and the swing falls at the hot ss corners. A
planning run on signoff's extraction with the loads edited found 1333 Ohm
and 1417 Ohm too low for the bus's swing at ss_bcs_hot (bus_drv1 under
0.17 V) and 1667 Ohm too high for the forward bias (0.421 V at
ff_wcs_cold); 1500 Ohm met every row. On the layout with 1500 Ohm the
library-driven strip bench (docs/strip.md) gives, at the edges of 10 and
12 ns with four cmux2_x1 on the lines:

| corner | crossing | data high | crossing under the high | equal-data forward bias |
|---|---|---|---|---|
| tt | 0.2338 V | 0.2052 V | 28.6 mV | 0.2789 V |
| ss_hot | 0.1851 V | 0.1635 V | 21.6 mV | 0.2248 V |
| ss_cold | 0.1867 V | 0.1633 V | 23.3 mV | 0.2232 V |
| ff_cold | 0.2820 V | 0.2547 V | 27.3 mV | 0.3221 V |
| ff_wcs_cold | 0.2863 V | 0.2531 V | 33.1 mV | 0.3346 V |
| ss_bcs_hot | 0.1783 V | 0.1612 V | 17.2 mV | 0.2145 V |

Hand check at tt, with I = 292 uA (the tail bench at this VDS): the
crossing I x R_sel / 2 = 292 uA x 750 Ohm = 0.219 V, against 0.220 V for
the midpoint of S0's two levels in the same run (0.011 V and 0.429 V); the
data high 2 x I x Rsh = 0.195 V, against 0.205 V. The crossing at the
edges lies 14 mV deeper than that midpoint, so the hand figure of the
distance, 24 mV, reads 5 mV under the simulated 28.6 mV.

## Load limit

The select tracks carry every cell of the strip, so their edges slow as
the strip fills, and a slower crossing widens the overlap above. selbuf's
limit is the load on each line of the strip that the library-driven strip
bench simulates: four cmux2_x1, the strip's bias cell and its two
ringends. Each cell's weight is its charge over swing on the line, S0 and
S0_N moving 0.40 V in opposite directions in 50 ps, on signoff's
extraction, the largest over both edges, every state of the cell's other
inputs and the six corners (scripts/select_load.py, `make select-load`,
lib/char/select_load.json, 2026-12-21):

| cell | S0 | S0_N | worst corner |
|---|---|---|---|
| cmux2_x1 | 12.632 fF | 12.982 fF | ss_bcs_hot (11.68 fF and 12.03 fF at ff_wcs_cold) |
| trid_x1 | 5.042 fF | 8.690 fF | ss_bcs_hot on S0_N, its clamp's base; S0 is wiring alone |
| bias | 2.470 fF | 2.467 fF | wiring alone, every corner |
| busload | 1.877 fF | 1.876 fF | wiring alone |
| ringend | 0.210 fF | 0.210 fF | wiring alone |
| limit | 53.418 fF | 54.812 fF | 4 cmux2_x1 + bias + 2 ringend |

In cmux2_x1 equivalents the limit is four. The strip at the limit reached
0.3484 V of forward bias (ff_wcs_cold) and a swing of 0.1766 V
(ss_bcs_hot); S0 rose from 20 % to 80 % in 131 ps to 173 ps there,
against 71 ps to 89 ps with one cmux2_x1 (docs/strip.md).
scripts/block/place.tcl sums the weights of each strip's cells other than
its selbuf and refuses a strip over either line's limit; `make block`
first checks the file against the extraction. The strips of blocks/strips
load their lines with 7.9 fF to 28.8 fF (docs/block.md).

Second reading: scripts/characterise.py measures cmux2_x1's S0 pin
capacitance as charge over swing with signoff's fixture, a bias cell whose
S0 track lies on the same net, so its figure holds the bias cell's wiring
too. cmux2_x1's weight plus the bias cell's gives 14.596 fF on S0 at tt
and 15.102 fF at ss_bcs_hot, against the Liberty's 14.578 fF and
15.087 fF (lib/bexlay_tt.lib, lib/bexlay_ss_bcs_hot.lib), within 0.2 %;
on S0_N 14.949 fF against 14.906 fF at tt. The Liberty's S0 and S0_N
figures of cmux2_x1 are therefore 2.47 fF too high for a cell in a strip,
where the bias cell's load is counted once (signoff/pending,
plan:liberty:fixture_on_track). The weights of the wiring-only cells agree
with the sum of the extraction's capacitors on the net within 0.4 aF.

selbuf's Liberty tables stop at 25 fF on each output, under the limit: the
select tracks are special nets that the block's router and timing leave
alone, and the strip benches give the delay at the limit (80.6 ps at tt,
section "Delay and skew in the strip").

## Input loading

R3 + R4 put 20 kOhm between A and A_N. A cmux2_x1 driving selbuf
(2 x 833 Ohm of loads between its outputs) loses 1666 / 21666 = 7.7 % of
its swing to it; a driver's common mode is untouched. The inputs' pin
capacitance is 6.0 fF (A) and 6.9 fF (A_N) at tt (below).

## Levels

From the strip bench (benches/strip.sp; `signoff sim signoff/bexlay.toml
strip`, 2026-12-20, on the layout with 1500 Ohm loads), selbuf driven from
ideal Type II sources at the plan, on signoff's extraction; depths in
volts below VCC:

| corner | S0 high | S0 low | S0_N high | S0_N low | tail VDS (C, D) | BIAS |
|---|---|---|---|---|---|---|
| tt | 0.0067 | 0.4318 | 0.0057 | 0.4305 | 0.4490 | 0.5872 |
| ss_hot | 0.0139 | 0.3339 | 0.0129 | 0.3326 | 0.3805 | 0.6049 |
| ss_cold | 0.0017 | 0.3368 | 0.0015 | 0.3363 | 0.2342 | 0.5881 |
| ff_cold | 0.0026 | 0.5351 | 0.0019 | 0.5341 | 0.5513 | 0.5643 |
| ff_wcs_cold | 0.0024 | 0.5441 | 0.0019 | 0.5433 | 0.5560 | 0.5390 |
| ss_bcs_hot | 0.0141 | 0.3211 | 0.0129 | 0.3195 | 0.3744 | 0.6362 |

signoff's logic judges S0 and S0_N against [highest 0, lowest 1] =
[VCC - 0.25 V, VCC - 0.05 V] (signoff/bexlay.toml): the lowest low depth
(0.320 V, ss_bcs_hot) lies 70 mV inside, the highest high depth (0.014 V)
36 mV. The high falls short of VCC by the off common-base transistor's
share of its tail (the pair Q1-Q4 sees only S/2 = 0.125 V between A and VB):
about 4 % at 125 C (0.014 V of 0.33 V). Driven by a cmux2_x1, whose swing
is smaller at the ss corners and loses 7.7 % to R3 and R4, the pair sees
less and the share grows: S0's high lies 0.037 V and 0.040 V under VCC at
ss_hot and ss_bcs_hot in the library-driven strip bench (docs/strip.md).

Hand check at tt: the low depth is the tail current times RS0, less the
off side's share: 292 uA (the tail bench at this VDS) x 1501 Ohm
(140 + 260 x 2.68 / 0.512 Ohm at res_typ, docs/bias.md "Hand
calculation") = 0.438 V, against 0.432 V simulated (1.5 % lower: the base
current and the share that Q2 keeps).

Tail VDS, second reading: the tail bench (benches/tail.sp, signoff sim,
2026-12-20) models selbuf's lower tail drain (an npn13G2 emitter whose
base is at VCC - 0.325 V) and prints tail_vds_min 0.4517 V (tt), 0.3839 V
(ss_hot), 0.2361 V (ss_cold), 0.5540 V (ff_cold); the strip bench's probe
of selbuf's own C and D gives 0.4490, 0.3805, 0.2342 and 0.5513 V, within
3.4 mV. At ss_cold the tail sits at 0.234 V, where the tail bench's
sat_ratio is 0.929 (row tail_saturation, at least 0.90): selbuf is the
strip's least-headroom cell, as the headroom study found.

## Delay and skew in the strip

In the strip bench S0 and S0_N carry their own tracks through ringend,
bias, selbuf and cmux2_x1. The delay from SEL crossing SEL_N to S0 crossing
S0_N, and the skew (S0's crossing of the middle of its two levels less
S0_N's, at the select edge of 4 ns and of 8 ns), same run; then the delay
and S0's rise time (20 % to 80 %) with one cmux2_x1 and at the load limit,
four cmux2_x1 driven by a cmux2_x1 (benches/strip_lib.sp, same day):

| corner | delay | skew, S0 rising | skew, S0 falling | rise, one cmux2_x1 | delay at the limit | rise at the limit |
|---|---|---|---|---|---|---|
| tt | 42.1 ps | 0.0 ps | -3.9 ps | 79.0 ps | 80.6 ps | 150.7 ps |
| ss_hot | 49.5 ps | -3.6 ps | -1.8 ps | 89.0 ps | 94.0 ps | 173.5 ps |
| ss_cold | 46.5 ps | -1.1 ps | -3.3 ps | 86.0 ps | 89.8 ps | 166.6 ps |
| ff_cold | 36.9 ps | -0.1 ps | -3.0 ps | 70.8 ps | 69.8 ps | 130.6 ps |
| ff_wcs_cold | 44.0 ps | -0.1 ps | -3.5 ps | 84.7 ps | 83.7 ps | 156.4 ps |
| ss_bcs_hot | 41.9 ps | -3.4 ps | -1.4 ps | 74.2 ps | 78.4 ps | 145.4 ps |

With the 1667 Ohm loads the delay with one cmux2_x1 was 46.5 ps at tt and
40.8 ps to 54.5 ps over the corners; the Liberty's delay at 50 ps and
10 fF went from 41.9 ps and 47.6 ps (S0 rise and fall, tt) to 37.7 ps and
43.7 ps, and verilog/selbuf.v's specify takes the new tt figures.

Architecture section 7 puts 10 ps of skew between S0 and S0_N at nearly
three times cmux2_x1's clock-mode supply peak. Before the select tracks
were reordered (S1, S0, S0_N, S1_N; docs/frame.md, "Select track order")
S0_N carried more track capacitance than S0 in every cell and the skew was
5.6 ps to 7.9 ps. What is left, at most 3.9 ps, is mostly the
arrangement's own: a common-base transistor turns off as soon as its
follower lifts the emitter node, but turns on only when the other
follower lets the node fall, which the tail does at its current into the
node's capacitance; so the falling output lags. With the schematic alone
(no wiring, and loads of 1333 Ohm) the same bench gave -2.1 ps and +2.0 ps
at ss_hot (a throwaway copy of the deck with the schematic netlists, not
kept). The strip bench
prints the skew at every corner; no row judges it.

## Pin capacitance

characterise.py measures each input's capacitance as charge over swing of
its own source with the standing current removed (pin_charge, scripts/
characterise.py): R3 and R4 carry 12.5 uA between A and A_N at tt, and
that current reverses with the input. Measured: A 5.48 fF to 6.67 fF,
A_N 6.40 fF to 7.37 fF over the six corners (lib/char/selbuf.json, made
again on the 1500 Ohm layout).
signoff's arcs check compares charge over swing with the standing current
left in; on its own deck re-run by hand at tt the figure for one edge of A
was 6.56 fF on a trial whose edge starts at 81.7 ps and 0.53 fF on one
starting at 52.5 ps, and pin_charge gave 5.96 fF to 6.07 fF on all six
trials. Four of its twelve items lie more than 1.35 times from the
Liberty's and stand in signoff/pending (a `tool:` row). An AC run of the
same deck at tt (A driven +1, A_N -1) gives 3.6 fF to 4.3 fF on A and 9.3
fF to 9.8 fF on A_N between 0.5 and 2 GHz: the sum of the two, 13.6 fF at
1.25 GHz, is near pin_charge's 12.9 fF; the split differs, since the AC
figure of each pin holds the coupling to the other, driven in opposite
phase.

## Verilog model

verilog/selbuf.v gives S0 = A and S0_N = not A, and a `specify` block
with the tt table's delay at 50 ps and 10 fF (lib/char/selbuf.json,
picked by hand), rise and fall of each output. signoff's liberty check
holds each within the range of the tables over all corners. BIAS is an
analog level and S1, S1_N pass through.

## What was run

With the 1500 Ohm loads, 2026-12-20: `make` (synthesis, extraction),
`make characterise CHAR_CELLS=selbuf`, `make select-load`, `make ring`
(selbuf PASS, 4 HBTs), `signoff sim signoff/bexlay.toml strip strip_lib
bus bus_lib` at six corners, and the full signoff run of the change
(docs/strip.md, docs/ci.md).

Earlier, on commit fb92cfd with the 1667 Ohm loads: signoff run (drc,
lvs, pex, lef, abutment, original, logic 24 of 24 selbuf items, liberty,
faults 4 of 4); tests/cli/test_xschem_netlist.sh (selbuf's schematic cards
equal cells/selbuf.sp); netgen LVS of the schematic netlist against
cells/selbuf.sp ("Circuits match uniquely"). signoff's arcs deck re-run
by hand and the AC run of section "Pin capacitance" were made on that
layout.

Not run: mismatch (samples); a selbuf driven by a real selbuf's strip;
supply drop along a strip; the skew at the load limit.
