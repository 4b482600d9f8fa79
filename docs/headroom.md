# Headroom study: supply, levels, swing, Rsh and tail current

This study fixes what every strip cell rests on: the supply, the CML levels
and swing, Rsh, and the tail current per pair. It follows *Design
Techniques for Low-Voltage High-Speed Digital Bipolar Circuits*, Section II
(one base-emitter junction from rail to rail, about 400 mV of base-collector
forward bias at most) and Section III-A (Type I and Type II levels), with
the kit's own models: the npn13G2 VBIC model (cornerHBT.lib,
sg13g2_hbt_mod.lib), the sg13_lv_nmos PSP model (cornerMOSlv.lib) and the
rppd model (cornerRES.lib, resistors_mod.lib). The paper's 1.5 V, 1.2 mW
and 1 Gb/s are context, never pass marks.

Every figure below names the deck that made it. All decks are plain
ngspice 45 with the kit's corner sections loaded directly, one process,
one thread; `make headroom` re-runs them and compares every figure of this
page with the run, to half a unit of its last printed digit
(benches/headroom_figures.txt, through benches/crosscheck/crosscheck.py),
and runs scripts/run_headroom_decks.sh (the VBE and tail-edge decks, with
the hand calculation of VBE). The runs quoted here are this session's
(2026-12-19).

## 1. The result

| item | value | deck, corner |
|---|---|---|
| nominal supply VCC - VEE | 1.60 V; the corners run at 1.44 V and 1.76 V (+-10 %) | window 1.54 V to 1.73 V nominal: headroom_supply_ss_cold.sp, headroom_supply_ff_cold.sp (section 5) |
| Type II high | VCC - 0.20 V (the Rsh drop); 0.204 V measured | headroom_dc_tt.sp, tt |
| Type II low | VCC - 0.45 V | headroom_dc_tt.sp, tt |
| Type II swing | 0.25 V single-ended (0.249 V at tt, 0.177 V to 0.307 V over the corners) | headroom_dc_<corner>.sp |
| Type I high / low | VCC / VCC - 0.40 V (0.384 V measured at tt; selbuf's loads, Rsh = 0) | headroom_dc_tt.sp, tt |
| tail current per pair | 300 uA nominal at tt (292.0 uA on the lowest tail, 213.8 uA at ss_cold, 387.9 uA at ff_cold), from the bias cell as drawn (docs/bias.md) | headroom_dc_<corner>.sp |
| load RL | 833 Ohm: rppd w = 0.5 um, l = 1.365 um | sized at res_typ (section 4) |
| Rsh, both tails through it (clamp collectors on the loads' common node, cmux2_x1) | 333 Ohm: rppd w = 1.0 um, l = 1.025 um | as above |
| Rsh, one tail through it (a lone pair, or one trid_x1 on its bus loads) | 667 Ohm: rppd w = 1.0 um, l = 2.32 um | as above |
| selbuf loads (Type I, Rsh = 0) | 1333 Ohm: rppd w = 0.5 um, l = 2.35 um | as above |
| largest base-collector forward bias | 0.315 V DC, 0.351 V with the transient's overshoot, at ff_cold (limit 0.40 V) | headroom_dc_ff_cold.sp, headroom_tran_ff_cold.sp |
| largest VCE | 1.282 V DC, 1.345 V transient, at ff_cold, in selbuf's followers (BVCEO 1.4 V minimum) | as above |
| tail VDS | 0.264 V (ss_cold, transient) to 0.892 V (ff_wcs_cold, transient); tail VGS 0.539 V to 0.637 V (lv rating 1.5 V) | headroom_tran_<corner>.sp |

Rsh's width is 1.0 um because 333 Ohm at 0.5 um would be 0.38 um long,
under the kit's least SalBlock length (Rppd.e, 0.50 um).

## 2. The devices

### npn13G2: VBE against collector current and temperature

npn13G2 Nx = 1 (le = 0.9 um, we = 0.07 um) with VCE = 0.6 V; the base is
swept and `meas ... when` finds each current (benches/headroom_vbe_typ.sp,
_wcs.sp, _bcs.sp). The kit's subcircuit has self-heating on (selft = 1):
at 300 uA the device is 2.05 K above ambient, which lowers VBE by 1.8 mV.

| corner | T | VBE at 100 uA | 300 uA | 1 mA | beta at 300 uA |
|---|---|---|---|---|---|
| hbt_typ | -40 C | 0.8538 V | 0.8828 V | 0.9303 V | 1466 |
| hbt_typ | 27 C | 0.7905 V | 0.8260 V | 0.8801 V | 775 |
| hbt_typ | 125 C | 0.6897 V | 0.7354 V | 0.8004 V | 454 |
| hbt_wcs | -40 C | 0.8608 V | 0.8916 V | 0.9452 V | 829 |
| hbt_wcs | 27 C | 0.7992 V | 0.8364 V | 0.8960 V | 437 |
| hbt_wcs | 125 C | 0.7012 V | 0.7484 V | 0.8184 V | 254 |
| hbt_bcs | -40 C | 0.8483 V | 0.8755 V | 0.9170 V | 2722 |
| hbt_bcs | 27 C | 0.7836 V | 0.8175 V | 0.8661 V | 1442 |
| hbt_bcs | 125 C | 0.6808 V | 0.7251 V | 0.7851 V | 847 |

The architecture's starting figures (0.790 / 0.826 / 0.880 V at 27 C;
0.883, 0.892 and 0.876 V at -40 C; 0.735 V at 125 C) agree to their
rounding. The largest VBE that a 300 uA tail meets is 0.892 V (hbt_wcs,
-40 C).

### Hand calculation of VBE at 300 uA, 27 C, hbt_typ

scripts/hand_vbe.py reads the model's parameters by name from the kit's
sg13g2_hbt_mod.lib and the corner factors from cornerHBT.lib, and works
out VBE term by term (a missing parameter or a garbled file fails; tests in
tests/cli/test_hand_vbe.sh):

| term | formula | value |
|---|---|---|
| ideal | NF x VT x ln(IC / IS + 1); IS = 4.81e-17 x 0.25 = 1.2025e-17 A, NF = 1.018, VT = 25.865 mV | 0.812240 V |
| self-heating | the same term at 29.05 C (RTH 11352 K/W, 180.3 uW) | -1.821 mV |
| Early effect | NF x VT x ln(q1), VER = 5.3 V | +4.163 mV |
| high injection | NF x VT x ln(qb / q1), IKF = 2.25 mA | +2.862 mV |
| emitter resistance | IE x RE = 300.39 uA x 28.44 Ohm | +8.543 mV |
| base resistance | IB x (RBX + RBI / qb), IB = 387 nA | +0.035 mV |
| total | | 0.826021 V |

Simulated: 0.826022 V. Over all 27 rows of the VBE table the hand figure
lies within 0.084 mV of the simulated one; doubling or halving IS moves
it by 18.5 mV, so the check's 5 mV band would catch a factor of 2.

### Breakdown and the lv NMOS rating

*SG13G2 Process Specification* (Rev. 1.2, 2023-12-20), section 3.1
"npn13g2", for AE = 0.07 x 0.9 um2: BVCEO 1.4 V minimum (1.6 V target),
BVEBO 1.0 V minimum (1.6 V target), BVCBO 3.8 V minimum. The kit ships it
as a compressed PDF in libs.doc; its text was read, not searched. The VBIC
model's own safe-operating-area flags are looser (vce_max = 1.6,
vbe_max = 1.6, vbc_max = 5.1 in sg13g2_hbt_mod.lib), so the study holds
VCE to 1.4 V (the locked row vce_breakdown) and reverse VBE to 1.0 V. The
kit's lv MOS corner file header gives 1.5 V maximum drain-source voltage
for sg13_lv_nmos, and no separate gate limit, so VGS is held to 1.5 V too.

### The NMOS tail at its saturation edge

sg13_lv_nmos w = 16 um, ng = 8, its gate set so that ID = 300 uA at
VDS = 0.6 V; VDS swept (benches/headroom_tail_tt.sp, _ss.sp, _ff.sp). Two
edges: r90, where ID(VDS) = 0.90 x ID(VDS + 0.2 V), the tail_saturation
row's own test; line95, where ID falls to 0.95 of the saturation line
through ID(0.8 V) and ID(1.0 V).

| corner | l | VGS | vdss (PSP) | r90 edge | line95 edge | ID at 0.3 / 0.4 / 0.5 V |
|---|---|---|---|---|---|---|
| tt, 27 C | 1 um | 0.586 V | 0.289 V | 0.229 V | 0.279 V | 276 / 286 / 294 uA |
| ss, 125 C | 1 um | 0.670 V | 0.380 V | 0.293 V | 0.345 V | 266 / 286 / 294 uA |
| ss, -40 C | 1 um | 0.623 V | 0.240 V | 0.194 V | 0.249 V | 276 / 285 / 293 uA |
| ff, -40 C | 1 um | 0.522 V | 0.235 V | 0.192 V | 0.248 V | 276 / 285 / 293 uA |
| tt, 27 C | 2 um | 0.702 V | 0.384 V | 0.290 V | 0.337 V | 269 / 289 / 295 uA |

The bias cell's l = 1 um tail needs about 0.25 V at -40 C and 0.35 V at
125 C (line95). l = 2 um moves the edge up by 0.06 V to 0.10 V, because its
VGS for 300 uA is higher; it stays out.

## 3. The level plan

With Type II levels VCC - d (high) and VCC - d - S (low), d = I x Rsh and
S = I x RL, and Type I levels VCC and VCC - S1:

- **Base-collector forward bias of a switching pair.** The conducting
  transistor's base is at a Type II high, VCC - d, and its collector at the
  cell's own low, VCC - d - S. So VBC = S: the swing itself, whatever d
  is, when every cell shares the levels. The paper's 0.4 V swing puts the
  pairs at the 0.4 V limit at the typical corner (0.402 V,
  headroom_paper_dc_tt.sp), and the swing grows with the tail current.
- **The clamp.** Its base is at a Type I level; on, its base at VCC lies d
  above the deselected pair's high base (clamp_on_margin); off, its base
  at VCC - S1 lies S1 - d below the active pair's high base
  (clamp_off_margin). With its collector on the loads' common node it sees
  VBC = d; on VCC, none.
- **Junctions in series.** Every path from VCC to VEE crosses one
  base-emitter junction and one tail: the emitter node of a pair sits at
  VCC - d - VBE (active) or VCC - VBE (clamped).
- **selbuf** (Fig. 8's arrangement, architecture section 2). Its followers'
  bases take the Type II input; its common-base transistors' bases sit at
  the input's common mode, VCC - d - S/2. When a common-base transistor
  conducts, its emitter node is at VCC - d - S/2 - VBE: S/2 below any mux
  or trid tail, the strip's lowest tail drain. Its followers' collectors on
  VCC see VCE = d + S/2 + VBE there, the strip's largest VCE.
- **Noise margin.** The paper's Appendix (eq. 11) puts a pair's unity-gain
  points at +-VT x ln(S / VT); the input swing must exceed the span
  2 VT ln(S / VT) between them. For the chosen plan (section 6): at
  ss_bcs_hot, S = 0.177 V, VT = 34.31 mV: span 112.6 mV, margin 64 mV; at
  tt, S = 0.249 V: span 117.1 mV, margin 132 mV.

### The select crossing and the data high

A clamp hands its tail over cleanly only if the select pair crosses at or
above the data's Type II high; under it both pairs of a mux conduct near
the crossing, and with equal data one load carries both tails. The plan's
Type I low is S1 under VCC, so the pair crosses about S1 / 2 under VCC, and
the high lies d under it. With both from the same mirrored tail current I,
S1 / 2 = I x R_sel / 2 and d = 2 x I x Rsh (cmux2_x1's Rsh carries two
tails), so R_sel = 4 x Rsh puts the crossing on the high at every corner.
The built selbuf has R_sel = 1500 Ohm, 4.5 x Rsh, which puts the crossing
just under the high and keeps its low deep enough for the swing at the hot
ss corners. Measured in the library-driven strip bench (benches/
strip_lib.sp, `signoff sim signoff/bexlay.toml strip_lib`, 2026-12-20, on
signoff's extraction; inputs from cmux2_x1 outputs, four cmux2_x1 on the
select lines), depths under VCC at the select edges with equal data:

| corner | crossing | data high | crossing under the high |
|---|---|---|---|
| tt | 0.2338 V | 0.2052 V | 28.6 mV |
| ss_hot | 0.1851 V | 0.1635 V | 21.6 mV |
| ss_cold | 0.1867 V | 0.1633 V | 23.3 mV |
| ff_cold | 0.2820 V | 0.2547 V | 27.3 mV |
| ff_wcs_cold | 0.2863 V | 0.2531 V | 33.1 mV |
| ss_bcs_hot | 0.1783 V | 0.1612 V | 17.2 mV |

An input held at the plan's tt high, VCC - 0.20 V, at every corner does
not track: the crossing then lies 76 mV and 80 mV under it at ff_cold and
ff_wcs_cold, and the strip's forward bias reaches 0.550 V (docs/strip.md).

### What the supply must hold, cell by cell

    cmux2_x1, trid_x1 (Fig. 3):  VCC - VEE >= d + VBE + Vtail
    selbuf (Fig. 8):             VCC - VEE >= d + S/2 + VBE + Vtail   (binding)
    bias:                        VCC - VEE >= VGS + Iref x R1, R1 <= 10 um of rppd
                                 (docs/bias.md), and the tail current band
                                 200 uA to 450 uA at every corner

With the nominal plan, VBE = 0.892 V (the largest, hbt_wcs, -40 C,
300 uA) and Vtail = 0.249 V (line95 at ss, -40 C), selbuf needs
0.20 + 0.125 + 0.892 + 0.249 = 1.466 V, that is 1.63 V nominal. That sum
is pessimistic: at ss_cold the resistor-fed bias gives 214 uA, so d, S and
VBE all shrink (0.164 V, 0.199 V, 0.884 V), and the simulated window in
section 5 starts lower.

## 4. Sizing

At res_typ an rppd of width w and length l is 2 x 35e-6 / w +
260 x l / (w + 12 nm) Ohm (docs/bias.md, section "Hand calculation"), so
l = (R - 70e-6 / w) x (w + 12 nm) / 260:

    RL   = 0.25 V / 300 uA = 833.3 Ohm, w = 0.5 um: l = (833.3 - 140) x 0.512 / 260 = 1.365 um
    Rsh  = 0.20 V / 600 uA = 333.3 Ohm, w = 1.0 um: l = (333.3 - 70) x 1.012 / 260  = 1.025 um
    Rsh  = 0.20 V / 300 uA = 666.7 Ohm, w = 1.0 um: l = (666.7 - 70) x 1.012 / 260  = 2.32 um
    RS0  = 0.40 V / 300 uA = 1333 Ohm,  w = 0.5 um: l = (1333.3 - 140) x 0.512 / 260 = 2.35 um

The loads and R1 are all rppd, so the swing tracks RL / R1 and the
resistor corner cancels to first order (docs/corners_case.md); what moves
the swing is VCC - VGS of the bias cell (section 6). The tail stays the
bias cell's k = 1 copy: w = 16 um, l = 1 um, ng = 8, 300 uA at tt
(docs/bias.md). The study changes no size of the bias cell and no number
of the frame (frames/tall.json holds no level).

## 5. The supply window

The study's cells (section 7) at one state, VCC swept from 1.36 V to
1.96 V (benches/headroom_supply_ss_cold.sp, _ss_hot.sp, _ff_cold.sp):

| VCC | ss_cold: lowest tail VDS | sat_ratio | its current | ss_hot: its current | ff_cold: VBC max | VCE max |
|---|---|---|---|---|---|---|
| 1.36 V | 0.254 V | 0.932 | 192.5 uA | 196.6 uA | 0.212 V | 1.128 V |
| 1.40 V | 0.278 V | 0.936 | 203.2 uA | 206.1 uA | 0.222 V | 1.144 V |
| 1.44 V | 0.303 V | 0.939 | 213.9 uA | 215.6 uA | 0.232 V | 1.160 V |
| 1.52 V | 0.353 V | 0.945 | 235.4 uA | 234.8 uA | 0.253 V | 1.190 V |
| 1.60 V | 0.402 V | 0.950 | 257.1 uA | 254.0 uA | 0.273 V | 1.221 V |
| 1.68 V | 0.452 V | 0.954 | 279.0 uA | 273.4 uA | 0.294 V | 1.252 V |
| 1.76 V | 0.502 V | 0.958 | 301.0 uA | 293.0 uA | 0.315 V | 1.282 V |
| 1.84 V | 0.552 V | 0.961 | 323.2 uA | 312.6 uA | 0.336 V | 1.313 V |
| 1.92 V | 0.601 V | 0.964 | 345.5 uA | 332.4 uA | 0.357 V | 1.343 V |

- **Low end.** The tails stay saturated down to 1.36 V (sat_ratio 0.932,
  0.254 V against the line95 edge of 0.249 V). What binds first is the
  tail current band: 200 uA is reached near 1.39 V at ss_cold and 1.37 V
  at ss_hot, so the nominal supply must be at least 1.39 / 0.9 = 1.54 V.
- **High end.** At ff_cold the DC base-collector forward bias rises about
  26 mV per 0.1 V and the transient adds 36 mV (section 6); 0.40 V is
  reached near 1.95 V, 1.77 V nominal. VCE in selbuf's followers rises
  about 38 mV per 0.1 V and the transient adds 63 mV; 1.4 V is reached
  near 1.90 V, 1.73 V nominal. The lv NMOS rating (1.5 V) is far off: the
  highest tail VDS at 1.76 V is 0.887 V.
- **Chosen: 1.60 V.** It sits 60 mV above the low end and 130 mV below
  the high end; it keeps the bias cell's sizes (R1 = 6.35 um of rppd gives
  300 uA at tt); and the paper's 1.5 V is below the window, because this
  HBT's VBE at -40 C (0.89 V) and the NMOS tail's 0.25 V do not fit
  under it with a Type II level.

## 6. Corners

The study's cells at the chosen plan, at the four corners of architecture
section 3 and the two of the second review's case 4.

DC, the largest or least over four states (A high or low, S0 high or low;
benches/headroom_dc_<corner>.sp). Each state's operating point is taken at
the end of a 30 ns hold of a slow transient, six thermal time constants of
the npn13G2 (4.9 ns), so self-heating has settled; a DC sweep through the
states needed gmin stepping at -40 C. "least tail current" is the least
current of the six tails, "sat_ratio" the least of the six tails' own
ratios:

| corner | VBC max | VCE max | tail VDS min | tail VDS max | tail VGS | sat_ratio | least tail current | Type II high depth | swing | Type I low depth | clamp on margin | clamp off margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.253 V | 1.149 V | 0.451 V | 0.767 V | 0.587 V | 0.958 | 292.0 uA | 0.204 V | 0.249 V | 0.384 V | 0.198 V | 0.180 V |
| ss_hot | 0.191 V | 0.989 V | 0.451 V | 0.682 V | 0.605 V | 0.959 | 215.6 uA | 0.167 V | 0.184 V | 0.292 V | 0.142 V | 0.125 V |
| ss_cold | 0.204 V | 1.137 V | 0.303 V | 0.553 V | 0.588 V | 0.938 | 213.8 uA | 0.164 V | 0.199 V | 0.306 V | 0.159 V | 0.142 V |
| ff_cold | 0.315 V | 1.282 V | 0.478 V | 0.874 V | 0.564 V | 0.959 | 387.9 uA | 0.253 V | 0.307 V | 0.470 V | 0.252 V | 0.217 V |
| ff_wcs_cold | 0.310 V | 1.282 V | 0.478 V | 0.879 V | 0.539 V | 0.957 | 328.6 uA | 0.251 V | 0.307 V | 0.476 V | 0.251 V | 0.224 V |
| ss_bcs_hot | 0.188 V | 0.988 V | 0.452 V | 0.674 V | 0.636 V | 0.959 | 250.5 uA | 0.166 V | 0.177 V | 0.281 V | 0.140 V | 0.114 V |

Transient, the largest over every time point of 6 ns: A at 1 Gb/s, the
select toggling every 2 ns at mid-bit, 20 ps source edges shaped by the
drivers, 10 fF on each output (benches/headroom_tran_<corner>.sp):

| corner | VBC max | pair | clamp | trid | selbuf | VCE max | selbuf followers | clamp | tail VDS min | tail VDS max |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.285 V | 0.282 V | 0.210 V | 0.285 V | 0.185 V | 1.197 V | 1.197 V | 0.901 V | 0.403 V | 0.778 V |
| ss_hot | 0.221 V | 0.214 V | 0.141 V | 0.221 V | 0.124 V | 1.018 V | 1.018 V | 0.782 V | 0.422 V | 0.693 V |
| ss_cold | 0.246 V | 0.240 V | 0.172 V | 0.246 V | 0.178 V | 1.176 V | 1.176 V | 0.931 V | 0.264 V | 0.566 V |
| ff_cold | 0.351 V | 0.351 V | 0.272 V | 0.349 V | 0.224 V | 1.345 V | 1.345 V | 0.980 V | 0.415 V | 0.886 V |
| ff_wcs_cold | 0.349 V | 0.346 V | 0.273 V | 0.349 V | 0.237 V | 1.341 V | 1.341 V | 0.979 V | 0.419 V | 0.892 V |
| ss_bcs_hot | 0.214 V | 0.212 V | 0.137 V | 0.214 V | 0.121 V | 1.021 V | 1.021 V | 0.781 V | 0.419 V | 0.685 V |

In every run every base-emitter junction stays forward biased: the least
VBE of any HBT is +0.269 V (ff_cold, transient; vbe_rev_max = -0.269 V),
so BVEBO is not approached.

### The paper's levels, for comparison

The same cells with the paper's Type II swing of 0.4 V (Type II high
VCC - 0.2 V, Type I swing 0.4 V; benches/headroom_paper_dc_tt.sp,
_dc_ff_cold.sp, _tran_tt.sp, _tran_ff_cold.sp):

| plan | corner | VBC max, DC | VBC max, transient | VCE max, DC | VCE max, transient |
|---|---|---|---|---|---|
| paper, S = 0.40 V | tt | 0.402 V | 0.463 V | 1.224 V | 1.283 V |
| paper, S = 0.40 V | ff_cold | 0.494 V | 0.550 V | 1.371 V | 1.455 V |
| chosen, S = 0.25 V | tt | 0.253 V | 0.285 V | 1.149 V | 1.197 V |
| chosen, S = 0.25 V | ff_cold | 0.315 V | 0.351 V | 1.282 V | 1.345 V |

With the paper's levels the locked rows vbc_forward (0.40 V) and
vce_breakdown (1.4 V) fail at ff_cold, and vbc_forward fails at tt in the
transient: design review findings N2 and L5. The resistor-fed bias moves
the swing from -29 % (ss_bcs_hot) to +23 % (ff_cold) about tt, so a level
plan must leave room for +23 % and the overshoot. 0.25 V does: 49 mV below
the limit at the worst point.

### Hand checks of the study's figures

- VBC = S (section 3): at tt the DC VBC of the pair, 0.253 V, against the
  swing 0.249 V; the 4 mV is Q4's base current in the driver's load.
- selbuf's follower VCE = d + S/2 + VBE: at tt, 0.204 + 0.1245 + 0.825
  (VBE at the tail's 292 uA, 27 C, from the VBE table: 0.8260 V less
  1.018 x 25.9 mV x ln(300 / 292) = 0.7 mV) = 1.154 V, against 1.149 V
  simulated: 0.4 % high. The common-base transistor that sets the
  emitter node runs at VCE 0.77 V, not the table's 0.6 V, which the
  hand figure leaves out.
- The tail current: 292.0 uA on selbuf's tail at tt against 300 uA at the
  tail bench's first drain rule; the drop follows the output conductance
  of section 2 (ID at 0.4 V and 0.5 V: 286 uA and 294 uA; this tail sits
  at 0.451 V).

## 7. The study's circuit

benches/headroom_cells.inc holds the cells as schematics:

- **cmux2** (Fig. 3): pairs Q1-Q2 (A) and Q3-Q4 (B), clamps Q5 (S0) and Q6
  (S0_N) with their collectors on the loads' common node (the quieter
  return of architecture section 7), loads R1, R2, Rsh for two tails, two
  tails. The choice of return is cmux2_x1's (next issue): with collectors
  on VCC the clamp's VBC drops from d to 0 and Rsh doubles; nothing else
  here changes.
- **trid**: one clamp-gated pair (clamp on S0_N) onto bus loads with Rsh
  for one driver.
- **selbuf** (Fig. 8's arrangement): followers into common-base
  transistors whose base is the input's common mode (an ideal recovery,
  EVB, where Fig. 8 uses R3, R4 and Q5), loads of 1333 Ohm to VCC, Rsh = 0.
  Its S0 and S0_N drive the mux's and the trid's clamps.
- **bias**: the bias cell as drawn (build/xschem/bias.spice); every tail is
  its k = 1 copy.
- **Drivers**: Type II buffers fed by ideal sources at the nominal plan
  give A, B, C and D their real levels at each corner; their own HBTs are
  not counted (their ideal inputs do not follow the corner). A receiving
  pair loads Y and YN; 10 fF sits on each output.

benches/headroom_stress.inc and headroom_levels.inc compute the figures
over the analysis's points (device by device, then the largest or least).

## 8. What the cells must keep

- **cmux2_x1, trid_x1**: the level plan above; RL 833 Ohm, Rsh 333 Ohm
  (clamp collectors on the loads' common node) or 667 Ohm; base-collector
  forward bias is the swing plus overshoot, 0.351 V at ff_cold here, with
  49 mV left for the layout's parasitics. The headroom bench
  (benches/headroom.sp, the locked rows vbc_forward and vce_breakdown)
  runs each built cell on signoff's extraction at every corner.
- **selbuf**: the strip's binding cell. Its lowest tail drain (0.264 V at
  ss_cold) sets the supply's low end, and its followers' VCE (1.345 V at
  ff_cold, 55 mV under BVCEO's 1.4 V minimum) the high end: return the
  followers' collectors through a resistor or to a node below VCC, which
  the study did not try. The common-base bias must track the input's
  common mode (the study's EVB is ideal).
  As built (docs/cells/selbuf.md): the followers' collectors return 333 Ohm
  below VCC, the bias is recovered from the inputs by two 10 kOhm
  resistors, and the Type I loads are 1500 Ohm (a low 0.45 V below VCC at
  300 uA, where the study used 0.40 V), 4.5 x Rsh for the crossing above:
  its largest VCE on the extraction is 1.127 V (ss_cold, the headroom bench
  in the full signoff run of 2026-12-20 on the 1500 Ohm layout).
- **bias**: unchanged, 1.6 V and 300 uA; its tail bench now puts the
  replica drains at npn13G2 emitters (docs/bias.md).

## 9. What was run and what was not

Run, this session: the 25 decks named above in plain ngspice 45 (6 DC and
6 transient at the chosen plan, 4 at the paper's levels, 3 supply sweeps,
3 VBE, 3 tail-edge), one at a time in a run folder under build/ that
holds the kit's .spiceinit, with PDK=ihp-sg13g2; scripts/hand_vbe.py against the 27 VBE rows; the tail
bench under `signoff sim --schematic` at six corners (docs/bias.md).
`make headroom` re-runs every deck and compares every figure of sections 1
to 6 (366 figures; the comparison's decks took 99.3 s in `make check` on 8
cores and 98.9 s in .ci/run on 2 cores, one deck at a time).

Not run: any layout or extraction (no built cell has an HBT yet; the
headroom bench fails until one has, and its rows stand in signoff/pending);
mismatch (samples); selbuf's real common-mode recovery (R3, R4, Q5 of
Fig. 8); a clamp return on VCC; start-up of the bias cell; supply ripple or
IR drop along a strip; temperatures between the corners' -40 C, 27 C and
125 C.
