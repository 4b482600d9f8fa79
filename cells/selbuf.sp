* selbuf: the strip's select buffer. It makes the Type I select pair S0,
* S0_N on the strip's Metal3 tracks from a Type II input pair A, A_N on
* Metal2 pins: S0 = A, S0_N = not A.
* The arrangement of Fig. 8 of Design Techniques for Low-Voltage High-Speed
* Digital Bipolar Circuits (buffer/level shifter): emitter followers Q1 (A)
* and Q2 (A_N) drive the emitters of common-base transistors Q4 and Q3, that
* is, two differential pairs Q1-Q4 (node C, tail XMC) and Q2-Q3 (node D,
* tail XMD). No emitter follower drives a base (design review O1).
*   Type I out: the collectors of Q4 and Q3 are the outputs, with loads
*     RS0, RS0N straight from VCC (Rsh = 0): high = VCC, low = VCC - 0.50 V
*     at 300 uA (1667 Ohm, rppd w = 0.5u, l = 3.005u). The level plan's
*     Type I low is VCC - 0.40 V at least (docs/headroom.md); 0.50 V
*     keeps the off clamp of a cmux2_x1 further below its pair's high
*     base, which the swing needs at the hot ss corners (the strip's swing
*     at ss_bcs_hot: 0.169 V with 1333 Ohm, 0.187 V with 1667 Ohm;
*     docs/cells/selbuf.md, "Type I low").
*   Common-base bias VB: the input's common mode, recovered by the equal
*     resistors R3 (from A) and R4 (from A_N), 10 kOhm each (rppd w = 0.5u,
*     l = 19.415u). Fig. 8 takes its common mode at the followers' emitters
*     and shifts it up by Q5; here it is taken at the inputs, where no VBE
*     is lost: at the emitters the nodes carry the higher of the input and
*     VB, less VBE, and R3 + R4 between them carry current from one tail to
*     the other (docs/cells/selbuf.md, "The common-base bias").
*   The followers' collectors return to NC, 333 Ohm below VCC (rppd w = 1u,
*     l = 1.025u): about 300 uA flows there in either state, so NC sits
*     0.1 V below VCC and the followers' VCE drops by as much (the headroom
*     study put it at 1.345 V with the collectors on VCC, docs/headroom.md
*     section 8).
*   Tails XMC, XMD: k = 1 copies of the bias cell's M1 (w = 16u, l = 1u,
*     ng = 8) on BIAS, 300 uA each at tt.
*   Every npn13G2 Nx = 1 (le = 0.9u, we = 0.07u).
* The HBTs are placed in the ring row in the order written here, left to
* right: Q1 Q4 Q3 Q2, so that each tail's two emitters sit together, the
* common-base transistors' bases (VB) meet in the middle and the collectors
* read NC S0 S0_N NC; each tail sits under its two emitters.
* Synthesis input; the LVS reference is xschem/selbuf.sch, written apart.
.subckt selbuf VCC VEE BIAS S0 S0_N S1 S1_N A A_N
*.PININFO VCC:B VEE:B BIAS:I S0:O S0_N:O S1:I S1_N:I A:I A_N:I
XQ1 NC A C VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ4 S0 VB C VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ3 S0_N VB D VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 NC A_N D VEE npn13G2 Nx=1 le=0.9u we=0.07u
XR3 A VB VEE rppd w=0.5u l=19.415u b=0
XR4 A_N VB VEE rppd w=0.5u l=19.415u b=0
XRS0 VCC S0 VEE rppd w=0.5u l=3.005u b=0
XRS0N VCC S0_N VEE rppd w=0.5u l=3.005u b=0
XRC VCC NC VEE rppd w=1u l=1.025u b=0
XMC C BIAS VEE VEE sg13_lv_nmos w=16u l=1u ng=8
XMD D BIAS VEE VEE sg13_lv_nmos w=16u l=1u ng=8
.ends selbuf
