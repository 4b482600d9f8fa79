* bexlay headroom: base-collector forward bias and VCE of every npn13G2 of the strip cells (operating point)
*
* Levels, in volts below VCC, the level plan of the headroom study
* (docs/headroom.md, section 1 "The result"): Type II high = VCC - 0.20 V,
* low = VCC - 0.45 V (swing 0.25 V). S1/S1_N (the second select level, for
* cmux4_x1 with selbuf_s1) are held at a Type I high (VCC) and low
* (VCC - 0.4 V) until a cell that uses them is built.
.param s1_high_drop = 0
.param s1_low_drop = 0.4
.param t2_high_drop = 0.20
.param t2_low_drop = 0.45
*
* Every built strip cell ([library] cells of signoff/bexlay.toml: bias,
* ringend, selbuf, cmux2_x1, trid_x1; busload, a bus's one set of loads,
* once) stands in each of two strips, one for each select state: strip A with S0 and S1 high, strip B with S0_N and S1_N
* high. Each strip has its own bias cell on its own BIAS track and its own
* selbuf, which makes the strip's S0/S0_N from an ideal Type II pair at the
* plan (strip A: A high; strip B: A low), as a real strip does. A cell built
* later is added to both strips here; scripts/headroom_post.py fails when a
* cell of [library] cells has no instance in this deck. signoff supplies
* the models, temperature and the cells (extracted, or the schematic
* netlists with --schematic); VCC is {vdd}, VEE is 0 V.
*
* trid_x1 stands once in each strip, both on one bus (BY, BYN, BYSH) whose
* loads are one busload in strip A: a bus of two drivers, busload's count,
* with the driver of strip A enabled (S0 high) and that of strip B idle, so
* both states of the driver and the bus's levels are measured. Driver A
* takes A = 1, driver B A = 0.
*
* cmux2_x1 stands twice in each strip, so that its HBTs see the levels they
* see in a strip: the first (XcmuxA1, XcmuxB1) driven by ideal Type II
* sources at the plan, A = 1 and B = 0; the second (XcmuxA2, XcmuxB2) driven
* by the first's outputs, A = Y1 and B = Y1_N, so that its two pairs take a
* cell's real levels at every corner and differ. Strip A selects B (S0
* high), strip B selects A. The post counts the HBTs of every instance.
*
* The run writes, in its own folder ($SIGNOFF_DIR):
*   headroom_op.raw    the operating point, every node (ASCII raw file)
*   headroom_list.txt  ngspice's expanded listing of the circuit (listing e):
*                      every npn13G2 appears there as the kit's inner VBIC
*                      device q.<path>.qnpn13g2 on its c, b, e nodes
* scripts/headroom_post.py reads both and prints vbc_fwd_max and vce_max (V),
* the largest V(b) - V(c) and V(c) - V(e) of any npn13G2, and one line per
* device. It fails when the circuit holds no npn13G2. ngspice cuts listing
* lines at 4096 characters (the kit's PSP .model cards) and says so in
* run.log, "Warning: output of command 'listing' will be truncated", once a
* line; device cards are short and stay whole.

VCC VCC 0 {vdd}
VDA1 DA1 0 {vdd - t2_high_drop}
VDAN1 DAN1 0 {vdd - t2_low_drop}
VDB1 DB1 0 {vdd - t2_low_drop}
VDBN1 DBN1 0 {vdd - t2_high_drop}

* Strip A: S0 and S1 high.
VSELA SELA 0 {vdd - t2_high_drop}
VSELNA SELNA 0 {vdd - t2_low_drop}
VS1A S1A 0 {vdd - s1_high_drop}
VS1NA S1NA 0 {vdd - s1_low_drop}
XbiasA VCC 0 BIASA S0A S0NA S1A S1NA bias
XringendA VCC 0 BIASA S0A S0NA S1A S1NA ringend
XselbufA VCC 0 BIASA S0A S0NA S1A S1NA SELA SELNA selbuf
XcmuxA1 VCC 0 BIASA S0A S0NA S1A S1NA DA1 DAN1 DB1 DBN1 YA1 YNA1 cmux2_x1
XcmuxA2 VCC 0 BIASA S0A S0NA S1A S1NA YA1 YNA1 YNA1 YA1 YA2 YNA2 cmux2_x1
XtridA VCC 0 BIASA S0A S0NA S1A S1NA DA1 DAN1 BY BYN BYSH trid_x1
XbusloadA VCC 0 BIASA S0A S0NA S1A S1NA BY BYN BYSH busload

* Strip B: S0_N and S1_N high.
VSELB SELB 0 {vdd - t2_low_drop}
VSELNB SELNB 0 {vdd - t2_high_drop}
VS1B S1B 0 {vdd - s1_low_drop}
VS1NB S1NB 0 {vdd - s1_high_drop}
XbiasB VCC 0 BIASB S0B S0NB S1B S1NB bias
XringendB VCC 0 BIASB S0B S0NB S1B S1NB ringend
XselbufB VCC 0 BIASB S0B S0NB S1B S1NB SELB SELNB selbuf
XcmuxB1 VCC 0 BIASB S0B S0NB S1B S1NB DA1 DAN1 DB1 DBN1 YB1 YNB1 cmux2_x1
XcmuxB2 VCC 0 BIASB S0B S0NB S1B S1NB YB1 YNB1 YNB1 YB1 YB2 YNB2 cmux2_x1
XtridB VCC 0 BIASB S0B S0NB S1B S1NB DB1 DBN1 BY BYN BYSH trid_x1

.control
op
set filetype=ascii
write headroom_op.raw all
listing e > headroom_list.txt
.endc

.end
