# The frame `tall`

Every strip cell is drawn in one frame, fixed in numbers in
frames/tall.json. This page gives each number and its reason: a rule of the
kit's DRC deck (name and value), a device size, or a measured PCell extent.
y is measured from the cell's bottom edge; all lengths in um.

## Measured PCell extents

`scripts/export_pcells.py` exported the kit's npn13G2 PCell (SG13_dev,
Nx = 1, le = 0.9 um, we = 0.07 um) and the extents below were read from its
GDS with klayout.db (this session, one run):

| layer | outer box (x by y) | ring width |
|---|---|---|
| Activ (1/0) substrate ring | 6.30 by 6.71, from y = -3.13 to +3.58 about the PCell origin | 0.50 |
| pSD (14/0) over the ring | 6.70 by 7.11 | 0.90 (0.20 beyond the Activ on each side) |

The ring's inner opening is 5.30 by 5.71. An rppd PCell (w = 0.5 um,
l = 2 um, b = 0) spans 0.90 across its body (EXTBlock 0.20 beyond w on each
side) and l + 1.22 along it, with 0.46 by 0.30 Metal1 terminals.

## Numbers

| item | value | reason |
|---|---|---|
| site | `bexlay_tall`, CORE, 0.48 by 15.12, symmetry Y | 0.48 is the Metal1 and Metal3 track pitch of the flow's ihp-sg13g2 platform (make_tracks) and the kit's CoreSite width |
| height H | 15.12 (4 x 3.78) | holds, bottom to top: the VEE rail, a MOS row of 3.32, the npn13G2 with its 6.71 ring, a load row of 3.73 and the VCC rail (below) |
| width | a multiple of 0.48 | the site |
| VEE rail | Metal1, y -0.48 to 0.48 (0.96 wide, centred on the bottom edge) | 6 x M1.a (0.16); a strip's whole tail current returns through it; abutted rows flipped about X share it |
| VCC rail | Metal1, y 14.64 to 15.60 (centred on the top edge) | as VEE. An npn13G2 collector or base on VCC is routed to it: the router ends such a net on any Metal1 node of the routing row y 14.88, the one row whose wire lies inside the rail and the cell |
| VEE tie | Activ 0.60 tall, pSD 0.96 tall, both to the cell's sides; Cont 0.16 at x = 0.16 + k x 0.48 | pSD.a 0.31; Cnt.a 0.16; Cnt.c 0.07 (0.22 drawn); contacts 0.16 in from each side, so abutted cells put theirs 0.32 apart (Cnt.b 0.18); implants that cross a cell side run to it (the abutment lesson of architecture section 10) |
| implants at the sides | the tie's pSD runs 0.03 past each cell side; the ring rows' pSD 0.20 past each side | tie: pSD.c1 (pSD enclosure of P+Activ, 0.03): the Activ stops at the side, so the pSD must pass it; a first drawing with pSD stopping at the side failed pSD.c1 in the kit's run_drc.py. Ring rows: once a strip holds an HBT, the rows' Activ joins the npn13G2's substrate ring, and npnG2.c (pSD enclosure of Activ inside the NPN substrate tie, 0.20, written inline in the kit's maximal deck) judges the rows' ends; architecture section 10 found the 0.03 overhang failing it at the cell sides |
| MOS row | y 0.48 to 3.80; N+ Activ at y 3.49 or lower | from the rail's top to the lower ring row's pSD; an NMOS Activ starts at 0.80: tie pSD top 0.48 + pSD.j 0.30 (pSD space to an NFET gate), rounded up to 0.1. npnG2.d.N_Activ (N+ Activ 1.21 from TRANS, inline in the maximal deck): the npn13G2's TRANS starts at y 4.70 (7.13 - 2.43), so N+ Activ ends at 3.49 (`hbt.n_activ_top`, refused by synth above it); gate poly may reach 3.80 (npnG2.d1, GatPoly 0.90 from TRANS) |
| guard-ring rows | Activ 0.50 wide centred at y 4.25 and 10.46; pSD 0.20 beyond; Metal1 0.50; Cont 0.16 at x = 0.16 + k x 0.48 | the npn13G2 PCell placed with its origin at y 7.13 puts its own Activ ring at y 4.00 to 4.50 and 10.21 to 10.71, so the frame's rows lie on it; Metal1 as wide as the ring Activ, so that the ring check judges one width (0.50) for the contacted ring |
| HBT row | y 4.50 to 10.21 (the ring's inner opening), PCell origin y 7.13; the first PCell's ring Activ starts at the cell's left side, each next one shares the ring side of the one before, the last side runs to the right side | pitch = PCell ring width - 0.50: 5.80 for Nx = 1 (ring 6.30 wide), 7.65 for Nx = 2 (8.15); the ring's inset: the outermost sides' Activ reaches the cell sides and its pSD passes them by 0.20, so that abutted HBT cells (or an HBT cell and a ring row) meet without a sliver of pSD or Activ (pSD.b, pSD.l, Act.b; architecture section 10) |
| load row | y 11.22 to 14.64 | from 0.31 above the upper ring row's pSD (pSD.b, pSD space 0.31, and EXTB.c, EXTBlock space to pSD 0.31: an rppd's EXTBlock must not start below 11.22) to the VCC rail; EXTBlock at 11.22 or higher also keeps npnG2.d2 (SalBlock 0.90 from TRANS) and Sal.d; resistors lie along x (0.90 across at w = 0.5 um, 1.40 at w = 1 um), each terminal centred on the routing grid's row at y 12.96 |
| BIAS track | Metal3, 0.30 wide, y 2.88 (6 x 0.48) | over the MOS row, where the tail gates are; Mn.a 0.20 |
| S1, S0, S0_N, S1_N | Metal3, 0.30 wide, y 5.28, 6.24, 7.20, 8.16 (11, 13, 15, 17 x 0.48): S0 at 6.24 and S0_N at 7.20 between S1 below and S1_N above | across the HBT row, where the clamp bases are; a free router track between neighbours (0.48 - 0.15 - 0.10 = 0.23 >= Mn.b 0.21). Each select track of a pair has the other track of its pair on one side and one of the other pair on the other side, so S0 and S0_N carry equal track capacitance (section "Select track order") |
| pins | Metal2, 0.20 wide, x = 0.24 + k x 0.48, inside y 8.88 to 13.92: each pin a run of three grid nodes (1.16 long, 0.232 um2 >= Mn.d 0.144) where the router reaches it | above the highest track, so the router reaches a pin on Metal3 without crossing a track; Mn.a 0.20 |
| reserved | Metal4 and above free, except over a cell that holds a cap_cmim (cmux2_x1): its plates take Metal5 and TopMetal1 over 21.2 um x 13.2 um and its two via stacks take Metal4 at two points (the LEF's OBS; docs/cells/cmux2_x1.md, "Layout"); Metal3 free outside the five tracks, except in-cell wires along x between the lowest and the highest track (rows at y 3.36, 3.84, 4.32, 4.80, 5.76, 6.72, 7.68: each 0.46 or more from a track's centre) | the block router; architecture section 10 puts Metal3 obstructions over the track band (y 2.58 to 8.46) anyway |
| routing grid | x = 0.24 + k x 0.48 (the pin grid), y = k x 0.48 (the tracks lie on it); Metal1 and Metal2 both ways, Metal3 along x in the track band | the in-cell router (src/route/maze.cpp): a wire 0.20 wide on a node keeps Mn.b (0.21) and M1.b (0.18) to a wire on the next node; Via1 and Via2 at nodes keep V1.b and Vn.b (0.22) |

## Changes from the architecture's starting proposal

- The guard-ring rows are fixed at the npn13G2 PCell's own Activ ring
  (0.50 wide), since the synthesiser draws its contacts and Metal1 over that
  ring (architecture section 5, PCells).
- The VEE rail carries a substrate tie along its whole length: the NMOS
  bodies and the ring need a pSD tie within LU.a (20 um) anyway, and the
  abutment lesson of section 10 put the tie's pSD to both sides.
- The frame names the device rows (MOS, HBT, load) so that the synthesiser
  places by row.
- With the first HBT cell (cmux2_x1), the four changes that architecture
  section 10 found with a probe layout: the ring rows' pSD 0.20 past the
  sides (npnG2.c), the load row from 11.22 (was 10.91; pSD.b, EXTB.c), N+
  Activ at or below 3.49 (npnG2.d.N_Activ), the outermost ring sides at
  the cell sides. The ring rows' Metal1 became 0.50 wide (was 0.40). The
  end cap's ring rows now start at its vertical ring side (x 0.24), so
  that no ring Activ reaches a strip's outer side. cmux2_x1 and the strip
  of every pair of built cells pass the kit's DRC (signoff drc and
  abutment).

## Supply

The headroom study (docs/headroom.md) chose 1.6 V nominal, run at 1.44 V
and 1.76 V in the corners (+-10 %): its window is 1.54 V to 1.73 V
nominal, bounded below by the tail current at the ss corners and above by
the base-collector forward bias and VCE at ff_cold. The frame holds no
level, so the study changed no number of it.

The bias cell is sized for this supply and a 300 uA tail per pair by the
hand calculation and the runs in docs/bias.md (R1 = 140 + 260 x 6.35 / 0.512
= 3365 Ohm from the kit's rppd model; Iref = (1.6 - 0.587) / 3365 = 301 uA,
against 301.01 uA in the tail bench at tt). The bias cell is 12.48 um wide:
its 8-finger NMOS (Activ 11.34 um) sets the width.

## Select track order

Until the selbuf issue the select tracks read S0, S0_N, S1, S1_N from y 5.28
up. S0 then had S0_N on one side and BIAS 2.4 um away on the other, while
S0_N had S0 and S1, both 0.96 um away: in signoff's extraction of the cells
as first drawn S0_N carried 1.8 fF more than S0 in each cmux2_x1 (6.28 fF
against 4.45 fF) and 0.4 fF more in each bias cell. In the strip bench
(benches/strip.sp, ringend | bias | selbuf | cmux2_x1 | ringend) S0 crossed
the middle of its swing before S0_N at every corner: by 4.8 ps to 8.8 ps on
those layouts, and by 5.6 ps to 7.9 ps once each tail sat under its
emitters (signoff sim signoff/bexlay.toml strip, 2026-12-20). Architecture section 7 puts
10 ps of skew between S0 and S0_N at nearly three times cmux2_x1's
clock-mode supply peak.

The order is now S1, S0, S0_N, S1_N: each track of the S0 pair has its
partner on one side and a track of the S1 pair on the other. The same run on
the new layouts gave S0 and S0_N within 0.4 fF of each other in every cell
(cmux2_x1 6.16 fF and 6.53 fF, bias 1.71 fF each) and a skew of at most
4.6 ps (ss_cold); docs/cells/selbuf.md, "Skew", gives the figures per
corner. The S1 pair is not symmetric in this order (S1 has BIAS 2.4 um
below, S1_N nothing above); the cell that uses it (cmux4_x1 with selbuf_s1)
is not built yet.
