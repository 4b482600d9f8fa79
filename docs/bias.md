# bias: sizing of the tail mirror reference

This sizing is for a 1.6 V supply and a 300 uA tail. The headroom study
(docs/headroom.md) chose both, so the sizes below stand as first derived:
the study re-ran the tail bench at all six signoff corners (section
"Figures") and changed the bench, not the cell. The figures below are
schematic figures, not extracted ones.

## Circuit

rppd R1 from VCC to BIAS (body VEE); sg13_lv_nmos M1 diode-connected
(drain = gate = BIAS, source = body = VEE). Each CML cell's tail is an
sg13_lv_nmos with its gate on BIAS, k times M1: same finger width and L,
k times the fingers. S0, S0_N, S1, S1_N pass through unconnected.
Schematic: xschem/bias.sch, netlisted by `scripts/xschem_netlist.sh bias
build/xschem`.

## Chosen sizes

| device | size |
|---|---|
| R1 | rppd, w = 0.5 um, l = 6.35 um, b = 0, m = 1 |
| M1 | sg13_lv_nmos, w = 16 um total (8 fingers of 2.0 um), l = 1 um, ng = 8 |
| tail | k = 1: w = 16 um, l = 1 um, ng = 8, as M1 |

Why k = 1. R1 is one rppd segment, w = 0.5 um, l at most 10 um, so R1 is at
most 140 + 260 x 10 / 0.512 = 5.22 kOhm at res_typ. k = 2 needs Iref of
about 150 uA, so VCC - VGS <= 0.78 V and VGS >= 0.82 V at 1.6 V: only a
small, high-overdrive M1 gets there. Of the k = 2 candidates tried
(ngspice 45 op decks benches/crosscheck/cand_tt.sp, cand_ss_hot.sp and
cand_ff_cold.sp, run by `make crosscheck`; R1 trimmed to a 300 uA tail at
tt, the lengths in benches/crosscheck/cand.inc), two fit in l <= 10 um:

| k = 2, M1 | R1 l | VGS tt | itail ss_hot (VDS 0.41 V) | sat_ratio ss_hot | itail ff_cold |
|---|---|---|---|---|---|
| l = 1 um, ng = 1 | 7.85 um | 0.946 V | 172.8 uA | 0.880 | 438.1 uA |
| l = 2 um, ng = 2 | 8.43 um | 0.909 V | 173.4 uA | 0.879 | 434.2 uA |
| k = 1 (chosen) | 6.35 um | 0.587 V | 213.2 uA | 0.955 | 404.9 uA |

(ff_cold with the drain at 1.76 - 0.2 - 0.876 = 0.684 V. The k = 1 row comes
from benches/crosscheck/final_*.sp, below.) With k = 2, less of
VCC lies across R1, so the tail spreads more over corners, and the tail's
high VGS puts it near its knee at ss_hot. k = 2 would save 150 uA per strip
and most of the tail's gate (4 um or 8 um of width against 16 um); k = 1 is
chosen for margin.
The bias cell draws as much as one tail, 300 uA per strip.

Why l = 1 um, 8 fingers. Candidates, each with R1 trimmed to 300 uA at tt
(ngspice 45 op decks benches/crosscheck/cand_tt.sp and cand_ss_cold.sp, run by
`make crosscheck`; the trimmed R1 lengths are in benches/crosscheck/cand.inc;
the chosen row is trimmed too, to l = 6.349 um against the drawn 6.35 um,
with the same figures to the printed digits; tail drain at
VCC - 0.2 V - VBE, VBE 0.83 / 0.735 / 0.892 V at 27 / 125 / -40 C):

| l, ng (2 um fingers) | VGS tt | sat_ratio tt | sat_ratio ss_cold (VDS 0.348 V) |
|---|---|---|---|
| 0.5 um, 6 | 0.564 V | 0.951 | 0.925 |
| 1 um, 8 (chosen) | 0.587 V | 0.964 | 0.944 |
| 1 um, 12 | 0.523 V | 0.959 | 0.936 |
| 2 um, 12 | 0.615 V | 0.973 | 0.957 |
| 2 um, 16 | 0.562 V | 0.971 | 0.953 |

More fingers do not raise sat_ratio (it even drops slightly); the loss is
output conductance, which a longer L cuts. l = 2 um gains 0.9 % of sat_ratio
for 1.5 times the fingers, each 1 um longer; cmux2_x1 has two tails, so the
cell width pays twice. l = 1 um, ng = 8 is the compromise. At tt its VGS
(0.587 V) sits within 17 mV of the tail's VDS (0.57 V), so the 1:1 mirror
has almost no systematic error (300.0 uA tail against 301.0 uA reference).

## Figures

Bench benches/tail.sp, run as
`signoff sim signoff/bexlay.toml tail --corner C --schematic` on
build/xschem/bias.spice, at each of the six corners of
signoff/bexlay.toml (this session's runs, 2026-12-19). Since the headroom
study, the bench puts its replica tails where the strip's tails sit: the
lowest drain at selbuf's emitter node (an npn13G2 emitter whose base is at
the Type II common mode, VCC - 0.325 V), so VBE is the model's at each
corner; a second replica 0.2 V above it for sat_ratio; the highest drain at
a clamped pair's emitter node (an npn13G2 emitter with its base at VCC),
which gives tail_vds.

| corner | itail_ua | iref_ua | vbias = tail_vgs | tail_vds_min | tail_vds (highest) | sat_ratio |
|---|---|---|---|---|---|---|
| tt (1.60 V, 27 C) | 292.10 | 301.01 | 0.5872 | 0.4517 | 0.7734 | 0.9585 |
| ss_hot (1.44 V, 125 C) | 211.34 | 222.89 | 0.6049 | 0.3839 | 0.7050 | 0.9520 |
| ss_cold (1.44 V, -40 C) | 207.60 | 232.62 | 0.5881 | 0.2361 | 0.5573 | 0.9290 |
| ff_cold (1.76 V, -40 C) | 394.63 | 395.50 | 0.5643 | 0.5540 | 0.8760 | 0.9628 |
| ff_wcs_cold (1.76 V, -40 C) | 334.89 | 333.42 | 0.5390 | 0.5584 | 0.8807 | 0.9610 |
| ss_bcs_hot (1.44 V, 125 C) | 244.48 | 260.23 | 0.6362 | 0.3775 | 0.6984 | 0.9495 |

Every row of the bias cell holds at every corner: tail current 207.6 uA
to 394.6 uA (band 200 to 450 uA), sat_ratio at least 0.929 (at least
0.90), tail VGS at most 0.6362 V and tail VDS at most 0.8807 V (each at
most 1.5 V). The bench holds the base of the lowest replica at the nominal
common mode, 0.325 V below VCC, at every corner; the strip's real common
mode follows the tail current (docs/headroom.md, section "Corners"), so
the bench is pessimistic at the ss corners (ss_cold: 0.236 V here against
0.303 V in the study) and optimistic at the ff corners (ff_cold: 0.554 V
against 0.478 V), where VDS is not short.

### The first bench's figures (drain held at {vdd} - 1.03 V)

Before the headroom study the bench held one replica's drain at
{vdd} - 1.03 V (VCC - 0.2 V - 0.83 V, a fixed VBE). Its figures, which
benches/crosscheck/final_*.sp re-make in plain ngspice:

| figure | tt (1.6 V, 27 C) | ss_hot (1.44 V, 125 C) | tt at 1.44 V | tt at 1.76 V |
|---|---|---|---|---|
| itail_ua | 299.97 uA | 213.16 uA | 250.92 uA | 349.23 uA |
| iref_ua | 301.01 uA | 222.89 uA | 260.45 uA | 341.99 uA |
| vbias = tail_vgs | 0.5872 V | 0.6049 V | 0.5637 V | 0.6093 V |
| tail_vds | 0.57 V | 0.41 V | 0.41 V | 0.73 V |
| sat_ratio (I at VDS / I at VDS + 0.2 V) | 0.9645 | 0.9554 | 0.9541 | 0.9713 |
| I at VDS + 0.2 V (from sat_ratio) | 311.0 uA | 223.1 uA | 263.0 uA | 359.6 uA |

The last two columns came from `--corner tt --at vdd=1.44,1.76`. The
whole table is re-made in plain ngspice, with the kit's .lib sections loaded
directly, by benches/crosscheck/final_tt.sp, final_ss_hot.sp,
final_tt_1v44.sp and final_tt_1v76.sp (`make crosscheck`), to the printed
digits.

The first bench held the tail drain at {vdd} - 1.03 V at every corner. At
125 C, VBE is 0.735 V, so a Type II pair's drain is 1.44 - 0.2 - 0.735 =
0.505 V, not 0.41 V: that bench was pessimistic there, and optimistic at
-40 C. The HBT in today's bench removes that error.

Cross-check with the chosen sizes in plain ngspice (decks
benches/crosscheck/final_<corner>.sp with the kit's .lib sections loaded
directly, run by `make crosscheck`, not signoff; the bench-drain rows repeat
signoff's tt and ss_hot figures exactly). "real" puts the drain at
VCC - 0.2 V - VBE; the last column is the current 0.2 V below that VDS, as a
fraction:

| corner | drain | VDS | itail | sat_ratio | I(VDS - 0.2 V) / I |
|---|---|---|---|---|---|
| tt | real = bench | 0.570 V | 299.97 uA | 0.9645 | 0.952 |
| ss_hot | bench | 0.410 V | 213.16 uA | 0.9554 | 0.828 |
| ss_hot | real | 0.505 V | 218.41 uA | 0.9629 | 0.929 |
| ss_cold (ss, wcs, 1.44 V, -40 C) | real | 0.348 V | 217.34 uA | 0.9436 | 0.851 |
| ff_cold (ff, bcs, 1.76 V, -40 C) | real | 0.684 V | 404.88 uA | 0.9677 | 0.959 |

ss_cold's sat_ratio read 0.9435 here before the re-made run; the run gives
0.943551, which rounds to 0.9436 (a rounding slip in the old table; the
l, ng table's 0.944 for the chosen row agrees). The VBE values (0.83,
0.735, 0.892 V, and 0.876 V for ff_cold) are taken as stated, not re-made:
no HBT is simulated in these decks.
These rows were written before ss_cold and ff_cold were signoff corners;
today's tail bench at those corners is in the table above. At ss_hot with the bench's drain, 0.2 V less VDS (0.21 V)
costs 17 % of the current: the tail is saturated at 0.41 V, but not by much.

lv device rating: the kit's cornerMOSlv.lib gives 1.5 V maximum VDS. In
the tail bench at the six corners VGS is 0.539 V to 0.636 V and tail VDS
0.236 V to 0.881 V, far below it.

## Hand calculation: R1 and Iref

The rppd model (resistors_mod.lib, `.subckt rppd`) at res_typ:
rsh_rppd = 260 Ohm/sq, weff = w + 6 nm, and the r3_cmc model adds
xw = 6 nm more, so the body is 260 x l / (w + 12 nm); each end adds
rz = 35e-6 / w = 70 Ohm.

    R1 = 2 x 70 + 260 x 6.35 / 0.512 = 140 + 3225 = 3365 Ohm
    Iref = (VCC - VGS) / R1 = (1.6 - 0.587) / 3365 = 301.0 uA

Simulated (tail bench, tt): (1.6 - 0.58718) / 301.01 uA = 3364.7 Ohm
(benches/crosscheck/final_tt.sp: 3364.71 Ohm). The hand figure agrees to
0.01 %. Dropping the xw term (the xschem symbol's
R= label uses w + 6 nm) gives 3403 Ohm, 1.1 % high; dropping the end
resistance gives 3302 Ohm, 1.9 % low.

At ss_hot (res_wcs: rsh_rppd = 286 Ohm/sq; tc1 = 170e-6/K, tc2 = 0.4e-6/K2
on the body, tc1rc = -950e-6/K on the ends, 98 K above 27 C):

    body = 286 x 6.35 / 0.512 x (1 + 0.0167 + 0.0038) = 3620 Ohm
    ends = 140 x (1 - 0.093) = 127 Ohm
    R1 = 3747 Ohm; Iref = (1.44 - 0.605) / 3747 = 222.9 uA

Simulated: 222.89 uA (tail bench and benches/crosscheck/final_ss_hot.sp;
R1 there 3746.8 Ohm).

A separate deck (benches/crosscheck/rcheck.sp, rppd alone, 1 V, res_typ,
`make crosscheck`) gives 3186.97 Ohm at l = 6 um against
140 + 260 x 6 / 0.512 = 3186.9 Ohm.

## What the figures say, and what the headroom study did with them

- The tail current follows (VCC - VGS) / R1: -29 % at ss_hot, +16 % for
  +10 % supply at tt, +35 % at ff_cold. A resistor-fed mirror does not hold
  the tail current against supply; what holds is the swing if the load
  resistors are rppd too (swing tracks RL / R1). The headroom study found
  that this spread, not the supply, sets the level plan: with the paper's
  0.4 V swing the base-collector forward bias reaches 0.49 V at ff_cold, so
  the study chose a 0.25 V swing (docs/headroom.md, section "Chosen supply
  and levels").
- In saturation the tail still loses 3 % to 6 % of its current per
  0.2 V less VDS (output conductance); more headroom does not cut that, a
  longer L does (l = 2 um: 2.7 % at tt).
- Re-sizing for another supply or tail current: R1 = (VCC - VGS) / Iref,
  l = (R1 - 140) x 0.512 / 260 um; l at most 10 um. The study kept 1.6 V
  and 300 uA, so R1, M1 and k = 1 stay.

## What was run and what was not

Run: the ngspice 45 op decks in benches/crosscheck (rcheck.sp,
final_<corner>.sp, cand_<corner>.sp) by `make crosscheck`, which makes
build/xschem/bias.spice, runs each deck in build/crosscheck with the kit's
.spiceinit and PDK=ihp-sg13g2, and compares every figure of the sections
"Chosen sizes", "Figures" (tt and ss_hot columns, cross-check table) and
"Hand calculation" with the figure here, to half a unit of its last printed
digit, or with the hand figure within a stated tolerance
(benches/crosscheck/figures.txt); it exits non-zero on a miss, a missing
or garbled output line or an ngspice error, and takes about 4 s for both
documents (18 decks, 154 figures, all within tolerance when this was
written; 24 decks and 190 figures since the tail bench's six corners were
added, about 6 s);
`scripts/xschem_netlist.sh bias build/xschem`; the first tail bench under
`signoff sim ... --schematic` at tt, ss_hot and tt with
`--at vdd=1.44,1.76`; today's tail bench under `signoff sim ...
--schematic` at the six corners of signoff/bexlay.toml, and the same deck
in plain ngspice by benches/crosscheck/tail_<corner>.sp (`make
crosscheck`), which gives the same figures to the printed digits. Not run
here: layout, extraction, mismatch (samples), transient or start-up of the
bias cell; signoff's full `run` runs the tail bench on the extracted cell at
every corner (`make check`).
