# selbuf: the strip's select buffer

selbuf makes a strip's Type I select pair S0, S0_N on the strip's Metal3
tracks from a Type II input pair A, A_N on Metal2 pins: S0 = A,
S0_N = not A. Every strip reads `ringend | bias | selbuf | cells ... |
ringend` (architecture section 4), and the clamps of the strip's cmux2_x1
read S0 and S0_N.

| item | value | from |
|---|---|---|
| size | 55.20 um x 15.12 um, 834.6 um2 (115 sites) | signoff's lvs figure selbuf.area_um2 |
| devices | 4 npn13G2 (Nx = 1), 5 rppd, 2 sg13_lv_nmos (w = 16u, l = 1u, ng = 8) | cells/selbuf.sp |
| supply current | two tails of 300 uA at tt (292 uA at its tail VDS) | the tail bench, benches/tail.sp |
| inputs | Type II: high VCC - 0.20 V, low VCC - 0.45 V; 20 kOhm between A and A_N | the level plan (docs/headroom.md) |
| outputs | Type I: high VCC less 2 to 16 mV, low VCC - 0.36 V (ss_bcs_hot) to VCC - 0.60 V (ff_wcs_cold) | the strip bench, table below |
| delay A to S0, S0_N | 42 ps to 50 ps at tt, 50 ps slew, 10 fF | lib/char/selbuf.json (make characterise) |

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

- **Loads RS0, RS0N: 1667 Ohm** (rppd w = 0.5 um, l = 3.005 um). The plan's
  Type I low is at least 0.40 V below VCC; 0.50 V at 300 uA keeps the off
  clamp of a cmux2_x1 further below its pair's high base. With 1333 Ohm
  (0.40 V) the strip's swing at ss_bcs_hot was 0.169 V, under the strip's
  0.17 V row; with 1667 Ohm it is 0.187 V (signoff sim of the strip bench,
  2026-12-20, first on the 1333 Ohm layout, then on this one). A throwaway
  deck (not kept) put cmux2_x1's schematic in the strip with the loads at
  1333, 1500, 1667 and 1800 Ohm: 0.169, 0.182, 0.187 and 0.189 V at
  ss_bcs_hot. The common-base transistor that conducts sees VBC = low
  depth - (VCC - VB): 0.267 V at ff_cold in the headroom bench.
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

## Input loading

R3 + R4 put 20 kOhm between A and A_N. A cmux2_x1 driving selbuf
(2 x 833 Ohm of loads between its outputs) loses 1666 / 21666 = 7.7 % of
its swing to it; a driver's common mode is untouched. The inputs' pin
capacitance is 6.0 fF (A) and 6.9 fF (A_N) at tt (below).

## Levels

From the strip bench (benches/strip.sp; signoff sim signoff/bexlay.toml
strip, 2026-12-20, at commit fb92cfd), selbuf driven from ideal Type II
sources at the plan, on signoff's extraction; depths in volts below VCC:

| corner | S0 high | S0 low | S0_N high | S0_N low | tail VDS (C, D) | BIAS |
|---|---|---|---|---|---|---|
| tt | 0.0074 | 0.4792 | 0.0063 | 0.4778 | 0.4488 | 0.5872 |
| ss_hot | 0.0155 | 0.3712 | 0.0143 | 0.3698 | 0.3804 | 0.6049 |
| ss_cold | 0.0019 | 0.3739 | 0.0017 | 0.3733 | 0.2341 | 0.5881 |
| ff_cold | 0.0028 | 0.5929 | 0.0021 | 0.5918 | 0.5511 | 0.5643 |
| ff_wcs_cold | 0.0026 | 0.6041 | 0.0021 | 0.6032 | 0.5558 | 0.5390 |
| ss_bcs_hot | 0.0156 | 0.3563 | 0.0143 | 0.3546 | 0.3743 | 0.6362 |

signoff's logic judges S0 and S0_N against [highest 0, lowest 1] =
[VCC - 0.25 V, VCC - 0.05 V] (signoff/bexlay.toml): the lowest low depth
(0.355 V, ss_bcs_hot) lies 105 mV inside, the highest high depth (0.016 V)
34 mV. The high falls short of VCC by the off common-base transistor's
share of its tail (the pair Q1-Q4 sees only S/2 = 0.125 V between A and VB):
about 4 % at 125 C (0.016 V of 0.37 V).

Hand check at tt: the low depth is the tail current times RS0, less the
off side's share: 292 uA (the tail bench at this VDS) x 1666 Ohm
(140 + 260 x 3.005 / 0.512 Ohm at res_typ, docs/bias.md "Hand
calculation") = 0.486 V, against 0.479 V simulated (1.4 % lower: the base
current and the share that Q2 keeps).

Tail VDS, second reading: the tail bench (benches/tail.sp, signoff sim,
2026-12-20) models selbuf's lower tail drain (an npn13G2 emitter whose
base is at VCC - 0.325 V) and prints tail_vds_min 0.4517 V (tt), 0.3839 V
(ss_hot), 0.2361 V (ss_cold), 0.5540 V (ff_cold); the strip bench's probe
of selbuf's own C and D gives 0.4488, 0.3804, 0.2341 and 0.5511 V, within
3.5 mV. At ss_cold the tail sits at 0.234 V, where the tail bench's
sat_ratio is 0.929 (row tail_saturation, at least 0.90): selbuf is the
strip's least-headroom cell, as the headroom study found.

## Delay and skew in the strip

In the strip bench S0 and S0_N carry their own tracks through ringend,
bias, selbuf and cmux2_x1. The delay from SEL crossing SEL_N to S0 crossing
S0_N, and the skew (S0's crossing of the middle of its two levels less
S0_N's, at the select edge of 4 ns and of 8 ns), same run:

| corner | delay | skew, S0 rising | skew, S0 falling |
|---|---|---|---|
| tt | 46.5 ps | -0.6 ps | -3.9 ps |
| ss_hot | 54.5 ps | -3.0 ps | -3.0 ps |
| ss_cold | 51.4 ps | -0.3 ps | -4.6 ps |
| ff_cold | 40.8 ps | -1.0 ps | -2.8 ps |
| ff_wcs_cold | 48.8 ps | -1.2 ps | -3.3 ps |
| ss_bcs_hot | 45.9 ps | -2.9 ps | -2.4 ps |

Architecture section 7 puts 10 ps of skew between S0 and S0_N at nearly
three times cmux2_x1's clock-mode supply peak. Before the select tracks
were reordered (S1, S0, S0_N, S1_N; docs/frame.md, "Select track order")
S0_N carried more track capacitance than S0 in every cell and the skew was
5.6 ps to 7.9 ps. What is left, at most 4.6 ps, is mostly the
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
that current reverses with the input. Measured: A 5.41 fF to 6.64 fF,
A_N 6.38 fF to 7.37 fF over the six corners (lib/char/selbuf.json).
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

## What was run

On commit fb92cfd and the tree before it, this session (2026-12-20):
signoff run (drc, lvs, pex, lef, abutment, original, logic 24 of 24
selbuf items, liberty, faults 4 of 4); signoff sim of the strip, tail and
headroom benches at six corners; `make characterise CHAR_CELLS=selbuf`;
`make ring` (selbuf PASS, 4 HBTs); tests/cli/test_xschem_netlist.sh
(selbuf's schematic cards equal cells/selbuf.sp); netgen LVS of the
schematic netlist against cells/selbuf.sp ("Circuits match uniquely").

Not run: mismatch (samples); selbuf driven by a real cell's outputs (the
strip bench drives it from ideal sources); the strip with more than one
cmux2_x1 (the skew grows with the tracks' length if the two tracks'
loads differ); supply drop along a strip.
