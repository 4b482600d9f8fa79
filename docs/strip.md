# Strips and buses simulated whole

A strip reads `ringend | bias | selbuf | cells ... | ringend`, and its cells
share the rails and the five tracks by abutment. Four of signoff's benches
simulate such strips whole on signoff's extraction, at every corner:

| bench | deck | what it holds | inputs |
|---|---|---|---|
| strip | benches/strip.sp | ringend, bias, selbuf, one cmux2_x1, ringend | ideal sources at the tt levels |
| strip_lib | benches/strip_lib.sp | ringend, bias, selbuf, four cmux2_x1 (selbuf's load limit), ringend | a driver strip of cmux2_x1 |
| bus | benches/bus.sp | two trid_x1 on one busload, each in a strip of its own, read by a cmux2_x1 in a third | ideal sources at the tt levels |
| bus_lib | benches/bus_lib.sp | the same three strips | a driver strip of cmux2_x1 |

The library-driven benches are the ones a user's block meets: every input
of a cell comes from another cell of the library, so it sits at the levels
that the library makes at that corner. The library's Type II high lies
0.157 V to 0.163 V under VCC at the ss corners, 0.204 V at tt and 0.253 V
to 0.255 V at the ff corners (high_depth below), because it is a tail
current through Rsh and the tail current follows the corner. The
fixed-level benches hold the inputs at the tt levels, VCC - 0.20 V and
VCC - 0.45 V, at every corner. They measure the cells' tolerance to an
input that the library does not make: at ff_cold their high lies 54 mV
over any high the library makes there.

Each library-driven bench is a deck of its own beside its fixed-level
one, so that signoff's fault trid_clamp_vcc, which runs the row
bus_idle_high again at every corner, runs the cheaper fixed-level bus
alone.

## The driver strip

A driver strip is a strip of its own (ringend, bias, selbuf, cmux2_x1 ...,
ringend) whose selbuf input is held, so that each of its cmux2_x1 passes
its A input. Each A comes from an ideal source with the pattern of the
fixed-level bench; each B is held at a Type II high. A driver's output
then carries the fixed-level bench's pattern at the library's levels, with
the mux's delay. The driver's HBTs see ideal inputs and no select edge;
the post prints their figures apart (drv_vbc_fwd_max, drv_vce_max) and no
row judges them. They reach 0.396 V of base-collector forward bias at
ff_cold in strip_lib, where each driver carries four mux inputs.

| bench | drivers | they drive |
|---|---|---|
| strip_lib | three | selbuf's A (SEL), the muxes' A (DA) and B (DB), each mux input of the four muxes |
| bus_lib | five | the two enables (each strip's selbuf), the mux strip's select, driver 1's data (D), driver 2's data and the mux's B (one driver, DB) |

## Patterns and windows

Both strip benches (Y = S0 ? B : A; S0 follows SEL through selbuf):

| time | SEL | DA | DB | sampled at | expected |
|---|---|---|---|---|---|
| 0 to 2 ns | 0 | 1 | 0 | 1.9 ns | Y high (A) |
| 2 to 4 ns | 0 | 0 | 1 | 3.9 ns | Y low (A) |
| 4 to 6 ns | 1 | 0 | 1 | 5.9 ns | Y high (B) |
| 6 to 8 ns | 1 | 1 | 0 | 7.9 ns | Y low (B) |
| 8 to 10 ns | 0 | 1 | 0 then 1 at 9 ns | 9.9 ns | Y high (A) |
| 10 to 12 ns | 1 | 1 | 1 | 11.9 ns | Y high (B) |
| 12 to 13 ns | 0 | 1 | 1 | | |

DB is the complement of DA until 9 ns, so that a select stuck either way
shows; from 9 ns both are 1, so the select edges of 10 ns and 12 ns hand
the output from one pair to the other with equal data, where both pairs
pull Y_N if they overlap. Every edge is 20 ps long. Each mux output carries
10 fF to VEE.

Both bus benches: driver 1 is enabled until 4 ns, driver 2 from 4 to 8 ns,
neither after (the idle bus); at 4 ns one turns off and the other on at the
same instant, with both holding 0 (the handover). The mux reads the bus on
A until 10 ns and B after; B is 1 until 12 ns. busload's VCC pin has a
source of its own, so the bus's whole supply current is read there.

A disabled driver's pair leaks a little of its tail into the bus line
that its data selects, so each window also sets the disabled driver's
data. In bus the two drivers' data are apart (D1, D2):

| window | enabled | its data | the other driver's data |
|---|---|---|---|
| 1.9 ns | driver 1 | 1 | 0, opposite |
| 3.9 ns | driver 1 | 0 | 0, equal |
| 5.9 ns | driver 2 | 0 | 0, equal |
| 7.9 ns | driver 2 | 1 | 0, opposite |
| 9.9 ns | neither (idle) | | D1 0, D2 1 |

In bus_lib driver 2's data comes from the driver that also makes the
mux's B (DB), so that the disabled driver holds the opposite data at every
window of the bus lines, and both hold 0 at the handover:

| window | enabled | its data | the other driver's data |
|---|---|---|---|
| 1.9 ns | driver 1 | 1 | 0, opposite |
| 2.9 ns | driver 1 | 0 | 1, opposite (DB 1 from 2 ns to 3 ns) |
| 3.9 ns | driver 1 | 0 | 0, equal (the mux's figure only) |
| 5.9 ns | driver 2 | 1 (DB from 5 ns) | 0, opposite |
| 7.9 ns | driver 2 | 0 (DB from 7 ns) | 1, opposite |
| 9.9 ns | neither (idle) | | D 1, DB 1 (from 9 ns), equal |

Both: 11.9 and 13.9 ns, B passes 1, then 0. bus_lib's handover window
ends at 4.9 ns, before driver 2's data edge of 5 ns.

## Figures

| figure | bench | meaning |
|---|---|---|
| pass_a, pass_b | strip, strip_lib | the smaller of V(Y) - V(Y_N) with the input 1 and V(Y_N) - V(Y) with it 0, A selected (1.9, 3.9 ns) and B (5.9, 7.9 ns) |
| swing_min | strip, strip_lib | the smaller single-ended swing of Y and Y_N over 1.9 to 9.9 ns |
| vbc_fwd_max, vce_max | all | the largest V(b) - V(c) and V(c) - V(e) of any npn13G2 at any time point, by the post from the raw file |
| equal_vbc_max | strip, strip_lib | V(DA) - V(Y_N) at its largest from 9.5 ns: Q1's base-collector forward bias over the two select edges with equal data |
| cross_depth | strip, strip_lib | VCC less the level at which S0 crosses S0_N, the deeper of the edges of 10 and 12 ns |
| high_depth | strip, strip_lib, bus_lib | VCC less the data's high (DA at 9.9 ns; the bus's driver data at 1.9 ns) |
| cross_under | strip, strip_lib | cross_depth less high_depth: positive when the select pair crosses under the data high |
| s0_high_depth, s0_low_depth | strip, strip_lib | VCC less S0 at 5.9 and 3.9 ns |
| sel_delay_ps | strip, strip_lib | from selbuf's input crossing to S0 crossing S0_N, at 4 ns |
| s0_rise_ps | strip, strip_lib | S0's rise from 20 % to 80 % at 4 ns |
| sb_tail_vds_min | strip, strip_lib | the least of selbuf's tail drains (its nodes C and D) over 1 to 10 ns |
| drv1_pass, drv2_pass | bus, bus_lib | the mux passes each driver's data |
| line1_pass, line2_pass | bus, bus_lib | the bus lines themselves with one driver on: the smaller of V(BY) - V(BY_N) with its data 1 and V(BY_N) - V(BY) with it 0 (bus: 1.9 and 3.9 ns, 7.9 and 5.9 ns; bus_lib: 1.9 and 2.9 ns, 5.9 and 7.9 ns) |
| idle_depth_min, idle_depth_max | bus, bus_lib | VCC less the higher and the lower idle bus line at 9.9 ns |
| pass_b, swing_b | bus, bus_lib | the mux passes B over the idle bus |
| hand_vbc_max, settle_ps | bus, bus_lib | the largest base-collector forward bias from 4 ns to 5.9 ns (bus_lib: 4.9 ns), and the time after 4 ns that the bus takes to stay within 2 % of its differential at the window's end |
| en1_cross_depth, en2_cross_depth, sm_cross_depth | bus_lib | VCC less the level at which each strip's S0 crosses S0_N (the two enables at 4 ns, the mux's select at 10 ns) |

The posts (scripts/strip_post.py, scripts/bus_post.py) read every node of
the raw file, since ngspice cannot name the extraction's nodes before the
run. A deck's `meas` or `let` must not take a node's name: ngspice then
writes the node's vector as one value, and the raw reader refuses it.

## Results

The full signoff run of 2026-12-21 (`signoff run signoff/bexlay.toml
-j 6`), on signoff's extraction of the layouts with selbuf's 1500 Ohm
loads and trid_x1's pair at Nx = 2 with RE = 420 Ohm. Each row's limit and
its worst corner:

| row | figure | limit | worst | corner |
|---|---|---|---|---|
| strip_lib_pass_a | strip_lib.pass_a | at least 0.17 V | 0.1771 V | ss_bcs_hot |
| strip_lib_pass_b | strip_lib.pass_b | at least 0.17 V | 0.1762 V | ss_bcs_hot |
| strip_lib_swing | strip_lib.swing_min | at least 0.17 V | 0.1766 V | ss_bcs_hot |
| strip_lib_vbc_forward | strip_lib.vbc_fwd_max | at most 0.40 V | 0.3484 V | ff_wcs_cold |
| strip_lib_vce | strip_lib.vce_max | at most 1.4 V | 1.2901 V | ff_cold |
| bus_lib_drv1 | bus_lib.drv1_pass | at least 0.17 V | 0.1748 V | ss_bcs_hot |
| bus_lib_drv2 | bus_lib.drv2_pass | at least 0.17 V | 0.1883 V | ss_bcs_hot |
| bus_lib_line1 | bus_lib.line1_pass | at least 0.17 V | 0.1571 V, missed | ss_bcs_hot |
| bus_lib_line2 | bus_lib.line2_pass | at least 0.17 V | 0.1549 V, missed | ss_bcs_hot |
| bus_lib_idle_high | bus_lib.idle_depth_min | at least 0.10 V | 0.1600 V | ss_bcs_hot |
| bus_lib_idle_low | bus_lib.idle_depth_max | at most 0.30 V | 0.2583 V | ff_cold |
| bus_lib_pass_b | bus_lib.pass_b | at least 0.17 V | 0.1861 V | ss_bcs_hot |
| bus_lib_swing_b | bus_lib.swing_b | at least 0.17 V | 0.1881 V | ss_bcs_hot |
| bus_lib_vbc_forward | bus_lib.vbc_fwd_max | at most 0.40 V | 0.3451 V | ff_wcs_cold |
| bus_lib_handover_vbc | bus_lib.hand_vbc_max | at most 0.40 V | 0.3451 V | ff_wcs_cold |
| bus_lib_vce | bus_lib.vce_max | at most 1.4 V | 1.2813 V | ff_cold |
| strip_pass_a | strip.pass_a | at least 0.17 V | 0.1826 V | ss_bcs_hot |
| strip_pass_b | strip.pass_b | at least 0.17 V | 0.1818 V | ss_bcs_hot |
| strip_swing | strip.swing_min | at least 0.17 V | 0.1818 V | ss_bcs_hot |
| strip_vbc_forward | strip.vbc_fwd_max | at most 0.40 V | 0.5502 V, missed | ff_wcs_cold |
| strip_vce | strip.vce_max | at most 1.4 V | 1.1985 V | ss_cold |
| bus_drv1 | bus.drv1_pass | at least 0.17 V | 0.1849 V | ss_bcs_hot |
| bus_drv2 | bus.drv2_pass | at least 0.17 V | 0.1848 V | ss_bcs_hot |
| bus_line1 | bus.line1_pass | at least 0.17 V | 0.1581 V, missed | ss_bcs_hot |
| bus_line2 | bus.line2_pass | at least 0.17 V | 0.1566 V, missed | ss_bcs_hot |
| bus_idle_high | bus.idle_depth_min | at least 0.10 V | 0.1630 V | ss_bcs_hot |
| bus_idle_low | bus.idle_depth_max | at most 0.30 V | 0.2583 V | ff_cold |
| bus_pass_b | bus.pass_b | at least 0.17 V | 0.1833 V | ss_bcs_hot |
| bus_swing_b | bus.swing_b | at least 0.17 V | 0.1833 V | ss_bcs_hot |
| bus_vbc_forward | bus.vbc_fwd_max | at most 0.40 V | 0.3784 V | ff_wcs_cold |
| bus_handover_vbc | bus.hand_vbc_max | at most 0.40 V | 0.3784 V | ff_wcs_cold |
| bus_vce | bus.vce_max | at most 1.4 V | 1.1985 V | ss_cold |

Every row holds but strip_vbc_forward, the fixed-level strip at the ff
corners (0.5426 V at ff_cold, 0.5502 V at ff_wcs_cold), and the four rows
of the bus lines themselves, which miss at ss_hot and ss_bcs_hot on both
benches (docs/cells/trid_x1.md, "The bus lines' swing"). They stay in
signoff/pending with the records of three attempts each (below).

## The select crossing against the data high

A clamp pair hands its tail over cleanly only if S0 and S0_N cross where
the data's high sits or above it. Under it, both clamps are off near the
crossing, both pairs conduct, and with equal data Y_N carries both tails.
Both levels come from the same mirrored tail current I: the crossing lies
I x R_sel / 2 under VCC (selbuf's loads R_sel, Type I high at VCC), the
data high 2 x I x Rsh (cmux2_x1's Rsh, 333 Ohm, carries two tails). So
R_sel = 4 x Rsh = 1333 Ohm puts the crossing on the high at every corner,
and the 1500 Ohm of selbuf puts it I x 83 Ohm under, about 25 mV at
300 uA. The strip_lib run above, at the edges of 10 and 12 ns, with four
cmux2_x1 on the select lines (depths in volts under VCC):

| corner | crossing | data high | crossing under the high | equal-data forward bias |
|---|---|---|---|---|
| tt | 0.2338 | 0.2052 | 0.0286 | 0.2789 |
| ss_hot | 0.1851 | 0.1635 | 0.0216 | 0.2248 |
| ss_cold | 0.1867 | 0.1633 | 0.0233 | 0.2232 |
| ff_cold | 0.2820 | 0.2547 | 0.0273 | 0.3221 |
| ff_wcs_cold | 0.2863 | 0.2531 | 0.0331 | 0.3346 |
| ss_bcs_hot | 0.1783 | 0.1612 | 0.0172 | 0.2145 |

The crossing follows the high to within 17 mV to 33 mV at every corner.
With fixed-level inputs the high stays at 0.20 V while the crossing moves
with the tail current (strip run above): 0.0255 V under it at tt, 0.0762 V
and 0.0801 V under it at ff_cold and ff_wcs_cold, and 0.025 V to 0.031 V
over it at the ss corners, so the ff corners overlap and miss.

In bus_lib at tt (the full run above), the enable of driver 1 (turning
off) crosses 0.0248 V under the drivers' data high and that of driver 2
(turning on) 0.0001 V under it; the mux strip's select crosses 0.0094 V
under the idle bus's higher line. Driver 2's enable crosses 3.4 ps to
4.3 ps before driver 1's at every corner, and trid_x1's RE keeps that
handover under the limit (bus_lib_handover_vbc above).

## Attempts at the fixed-level rows

The fixed-level row strip_vbc_forward is out of reach of the designs tried:

| attempt | run | result |
|---|---|---|
| selbuf loads 1250 to 1667 Ohm, fixed-level inputs | planning run of the fourth design review, signoff's extraction with selbuf's load length edited | no load met both the forward bias (0.40 V) and the swing (0.17 V); 1667 Ohm gave 0.588 V at ff_wcs_cold |
| an emitter resistor in cmux2_x1's pairs | planning run of the fourth design review (up to 333 Ohm, with each load of the sweep); `signoff sim ... strip bus` on the extraction with RE1, RE2 = 667 Ohm and selbuf at 1667 Ohm, 2026-12-20 | up to 333 Ohm none met both; 667 Ohm held the forward bias to 0.344 V and cut the swing at ss_bcs_hot to 0.137 V |
| the chosen layout, selbuf at 1500 Ohm | the strip run above | 0.5502 V at ff_wcs_cold; every other fixed-level row met |

A select buffer whose swing does not follow the tail current is one way
still to try: a crossing at or over VCC - 0.20 V at the ff corners with a
low deep enough at the ss corners.

## Attempts at the bus-line rows

The rows bus_line1, bus_line2, bus_lib_line1 and bus_lib_line2 (the bus
lines themselves with one driver on, at least 0.17 V) are out of reach of
the designs tried together with bus_handover_vbc. Each attempt's record is
a file that the rows' out_of_reach names:

| attempt | record | result |
|---|---|---|
| trid_x1's RE alone, 0 to 667 Ohm, pair at Nx = 1 | signoff/attempts/bus_lines_re.md | the bus lines reach 0.17 V with every kind of input only with RE shorted, where bus_handover_vbc reaches 0.566 V |
| a capacitor of 50 fF to 100 fF on the tail node, RE 0 to 333 Ohm | signoff/attempts/bus_lines_tail_cap.md | the bus lines do not move; bus_handover_vbc stays at 0.415 V to 0.460 V |
| the pair at Nx = 2, 3 and 4, RE 250 to 583 Ohm, and the chosen layout (Nx = 2, 420 Ohm) | signoff/attempts/bus_lines_pair_area.md | with an opposing disabled driver the bus lines reach 0.159 V at most among the designs whose handover holds; the chosen layout gives 0.1549 V to 0.1581 V at ss_bcs_hot |

Both limits come from selbuf's Type I levels against the data high: at
the hot ss corners S0_N's low lies 0.15 V under the library's data high
and its high only 0.12 V over it, so an enabled clamp keeps, and a
disabled pair leaks, a share of its tail that grows with VT. RE, which
holds the handover, adds I x RE to the first.

## Cost

`signoff sim` on 8 cores, six corners at once, 2026-12-20:

| bench | wall | ngspice and post, all corners |
|---|---|---|
| strip | 19 s | 80 s |
| strip_lib | 83 s | 425 s |
| bus | 51 s | 243 s |
| bus_lib | 116 s | 612 s |

strip_lib and bus_lib write raw files of 53 MB and 73 MB a corner (strip 17 MB, bus 38 MB) into
their run folders under build/.
