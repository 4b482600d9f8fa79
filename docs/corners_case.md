# Corner case: is the largest CML swing at a signoff corner?

A reviewer's case (from reading only): ff_cold takes bcs (low) resistors, so
high RL never meets fast MOS and +10 % supply, and the largest swing
(Itail x RL) and the smallest are missed. Suggested fix: two more corners,
ff_wcs_cold and ss_bcs_hot. This note tests the case on the bias cell of
docs/bias.md (schematic netlist, 1.6 V, k = 1 tail).

## Setup

Deck benches/case_corners.sp (ngspice 45, op only). bias.spice from
build/xschem; one sg13_lv_nmos tail (w = 16u, l = 1u, ng = 8) on BIAS, drain
held at VCC - 1.03 V as in benches/tail.sp. The tail current is copied by a
CCCS into a load RL = rppd w = 0.5 um, l = 2.35 um, b = 0 (1333.4 Ohm at
res_typ, 27 C: 400 mV at 300 uA). A second RL carries an ideal 300 uA (a
reference independent of the loads, the reviewer's premise); a third carries
a 1 uA probe, which gives the RL column. R1 = (VCC - VBIAS) / Iref.
Corners: kit nmos parameters of mos_tt / mos_ss / mos_ff and rsh_rppd of
res_typ / res_wcs / res_bcs (260 / 286 / 234 Ohm/sq), set by alterparam in one
process. The same six points run with the .lib sections loaded directly
(benches/crosscheck/x_<corner>.sp, six sequential processes, `make
crosscheck`) give the same itail, RL and swing to all printed digits (each
within half a unit of the table's last digit of case_corners.sp's figure).

## Table

| corner | MOS, res, VCC, T | Itail | VBIAS | R1 | RL (1 uA probe) | RL / R1 | swing = Itail x RL | swing, ideal 300 uA |
|---|---|---|---|---|---|---|---|---|
| tt | tt, typ, 1.60 V, 27 C | 299.97 uA | 0.5872 V | 3364.7 Ohm | 1333.4 Ohm | 0.3963 | 400.0 mV | 400.0 mV |
| ss_hot | ss, wcs, 1.44 V, 125 C | 213.16 uA | 0.6049 V | 3746.8 Ohm | 1466.6 Ohm | 0.3914 | 312.6 mV | 440.0 mV |
| ss_cold | ss, wcs, 1.44 V, -40 C | 221.73 uA | 0.5881 V | 3662.0 Ohm | 1449.0 Ohm | 0.3957 | 321.3 mV | 434.7 mV |
| ff_cold | ff, bcs, 1.76 V, -40 C | 408.20 uA | 0.5643 V | 3023.3 Ohm | 1212.6 Ohm | 0.4011 | 495.0 mV | 363.8 mV |
| ff_wcs_cold (a signoff corner since case 4) | ff, wcs, 1.76 V, -40 C | 346.70 uA | 0.5390 V | 3662.1 Ohm | 1449.0 Ohm | 0.3957 | **502.4 mV** | 434.7 mV |
| ss_bcs_hot (a signoff corner since case 4) | ss, bcs, 1.44 V, 125 C | 247.43 uA | 0.6362 V | 3088.7 Ohm | 1223.0 Ohm | 0.3960 | **302.6 mV** | 366.9 mV |

The drop across the load that carries the simulated Itail agrees with
Itail x RL(1 uA) within 0.02 mV at every corner (largest 0.019 mV, at
ff_wcs_cold; benches/crosscheck/x_<corner>.sp): rppd has no voltage
coefficient worth counting at 0.3 V to 0.5 V.

## Answer

The case holds in direction but not in size. With the resistor-fed bias,
the largest swing is at the missing corner ff_wcs_cold, 502.4 mV, 7.4 mV
(1.5 %) above ff_cold's 495.0 mV; the smallest is at the missing corner
ss_bcs_hot, 302.6 mV, 10.0 mV (3.2 %) below ss_hot's 312.6 mV. The
reviewer's arithmetic (1.155 against 0.945, a 22 % gap) assumes a reference
current independent of the loads; here Itail = k x (VCC - VGS) / R1, so
swing = (VCC - VGS) x (RL / R1) x (Itail / Iref), and the resistor corner
cancels to first order: RL / R1 stays within 0.3914 to 0.4011 (-1.2 % to
+1.2 % of tt) at all six points. What is left is second order. A high R1
lowers Iref by 15 %, so VGS falls 25 mV and VCC - VGS rises 2.1 %
(ff_wcs_cold); RL / R1 falls 1.35 % because the fixed 70 Ohm end resistances
are a larger share of RL (10.5 %) than of R1 (4.2 %); the mirror ratio moves
+0.75 %: net +1.5 %. At ss_bcs_hot: VCC - VGS -3.75 %, RL / R1 +1.2 %,
mirror -0.6 %: net -3.2 %. The swing spread that matters (302.6 mV to
502.4 mV, -24 % to +26 % of 400 mV) comes from the supply and VGS; the
signoff corners reach 98.5 % of the largest swing and stay 3.3 % above the
smallest. With the ideal 300 uA tail
(the reviewer's premise) the swing follows RL alone, 363.8 mV to 440.0 mV,
largest at the wcs corners (ss_hot, 440.0 mV) and smallest at ff_cold; that
reading does not apply to this design. For base-collector forward bias the
limiting corner, as far as swing goes (same -40 C, same VBE), is
ff_wcs_cold by 7.4 mV, not ff_cold; adding it
(and ss_bcs_hot for the smallest swing) is cheap and closes the gap, but the
gap is 1.5 % to 3.2 %, not 22 %.

## Commands

Every figure in the table comes from one run of benches/case_corners.sp
(one process, one thread, about 0.2 s). One command re-makes it and the
cross-check, and compares each figure with the table:

    make crosscheck

It makes build/xschem/bias.spice, copies the kit's .spiceinit into the run
folder build/crosscheck, and runs there, one at a time, with PDK=ihp-sg13g2:
benches/case_corners.sp, whose 42 table figures (Itail, VBIAS, R1, RL,
RL / R1, swing, swing with the ideal 300 uA) must equal the table's to half a
unit of the last printed digit; and benches/crosscheck/x_<corner>.sp, the
same circuit (benches/crosscheck/x_body.inc) with `.lib cornerMOSlv.lib
mos_<c>`, `.lib cornerRES.lib res_<r>` and `.option temp`, one process a
corner, whose itail, RL and swing must equal case_corners.sp's to the same
digits. The list of figures and tolerances is
benches/crosscheck/figures.txt; the command exits non-zero on a miss, a
missing or garbled output line or an ngspice error, and also re-makes the
figures of docs/bias.md (about 4 s in all). By hand, from the repository
root:

    make build/xschem/bias.spice
    mkdir -p build/case && cd build/case
    cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
    PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b ../../benches/case_corners.sp

Not run: HBTs, the real CML cell, base-collector voltage itself, the real
tail drain (VCC - 0.2 V - VBE; the bench holds VCC - 1.03 V, so ff corners
sit at VDS 0.73 V instead of about 0.68 V, ss_hot at 0.41 V instead of
0.505 V), mismatch, layout, extraction, signoff's `run`.
