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
| VCC rail | Metal1, y 14.64 to 15.60 (centred on the top edge) | as VEE |
| VEE tie | Activ 0.60 tall, pSD 0.96 tall, both to the cell's sides; Cont 0.16 at x = 0.16 + k x 0.48 | pSD.a 0.31; Cnt.a 0.16; Cnt.c 0.07 (0.22 drawn); contacts 0.16 in from each side, so abutted cells put theirs 0.32 apart (Cnt.b 0.18); implants that cross a cell side run to it (the abutment lesson of architecture section 10) |
| implants at the sides | the tie's and the ring rows' pSD run 0.03 past each cell side | pSD.c1 (pSD enclosure of P+Activ, 0.03): the Activ stops at the side, so the pSD must pass it; a first drawing with pSD stopping at the side failed pSD.c1 in the kit's run_drc.py (this session) |
| MOS row | y 0.48 to 3.80 | from the rail's top to the lower ring row's pSD; an NMOS Activ starts at 0.80: tie pSD top 0.48 + pSD.j 0.30 (pSD space to an NFET gate), rounded up to 0.1 |
| guard-ring rows | Activ 0.50 wide centred at y 4.25 and 10.46; pSD 0.20 beyond; Metal1 0.40; Cont 0.16 at x = 0.16 + k x 0.48 | the npn13G2 PCell placed with its origin at y 7.13 puts its own Activ ring at y 4.00 to 4.50 and 10.21 to 10.71, so the frame's rows lie on it; Metal1 0.40 = Cont 0.16 + 2 x 0.12 |
| HBT row | y 4.50 to 10.21 (the ring's inner opening), PCell origin y 7.13, pitch 5.80 | 5.80 = 6.30 - 0.50: adjacent HBTs share one ring side |
| load row | y 10.91 to 14.64 | from the upper ring row's pSD to the VCC rail; resistors lie along x, 0.90 across |
| BIAS track | Metal3, 0.30 wide, y 2.88 (6 x 0.48) | over the MOS row, where the tail gates are; Mn.a 0.20 |
| S0, S0_N, S1, S1_N | Metal3, 0.30 wide, y 5.28, 6.24, 7.20, 8.16 (11, 13, 15, 17 x 0.48) | across the HBT row, where the clamp bases are; a free router track between neighbours (0.48 - 0.15 - 0.10 = 0.23 >= Mn.b 0.21) |
| pins | Metal2, 0.20 wide, x = 0.24 + k x 0.48, y 8.88 to 13.92 | above the highest track, so the router reaches a pin on Metal3 without crossing a track; Mn.a 0.20 |
| reserved | Metal4 and above free; Metal3 free outside the five tracks | the block router |

## Changes from the architecture's starting proposal

- The guard-ring rows are fixed at the npn13G2 PCell's own Activ ring
  (0.50 wide), since the synthesiser draws its contacts and Metal1 over that
  ring (architecture section 5, PCells).
- The VEE rail carries a substrate tie along its whole length: the NMOS
  bodies and the ring need a pSD tie within LU.a (20 um) anyway, and the
  abutment lesson of section 10 put the tie's pSD to both sides.
- The frame names the device rows (MOS, HBT, load) so that the synthesiser
  places by row.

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
