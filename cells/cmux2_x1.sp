* cmux2_x1: clamp-controlled 2:1 CML mux (Design Techniques for Low-Voltage
* High-Speed Digital Bipolar Circuits, Fig. 3). Y = S0 ? B : A.
* Pair Q1-Q2 (A) on tail T1, pair Q3-Q4 (B) on tail T2, one set of loads
* R1, R2 on the loads' common node NCM, Rsh from VCC to NCM. Clamp Q5 (base
* S0) steals T1 when S0 is high; clamp Q6 (base S0_N) steals T2 when S0_N
* is high. Sizes, from the headroom study (docs/headroom.md, sections 1
* "The result" and 4 "Sizing"):
*   tails XM1, XM2: k = 1 copies of the bias cell's M1 (w = 16u, l = 1u,
*     ng = 8), 300 uA each at tt;
*   R1, R2: 833 Ohm (rppd w = 0.5u, l = 1.365u), swing 0.25 V at 300 uA;
*   Rsh: 333 Ohm (rppd w = 1u, l = 1.025u): the clamp collectors return to
*     NCM, so both tails pass Rsh (architecture section 7, "What the noise
*     figure depends on": the quieter return), and 600 uA x 333 Ohm puts a
*     Type II high at VCC - 0.20 V; w = 1u since 0.5u would give 0.38 um,
*     under the kit's least SalBlock length (Rppd.e 0.50 um);
*   every npn13G2 Nx = 1 (le = 0.9u, we = 0.07u), the device of the
*     headroom study's figures;
*   C1: a cap_cmim of 20 um x 12 um (about 360 fF) from NCM (its top plate)
*     to VEE (its bottom plate, Metal5), drawn over the cell on Metal5 and
*     TopMetal1. It filters the charge that the clamps move when the select
*     switches: without it the quiet bench's clock-mode ratio was 0.72 at tt,
*     with 300 fF of ideal capacitor there 0.060 (docs/quiet.md, "Attempts").
* The HBTs are placed in the ring row in the order written here, left to
* right: Q5 Q1 Q2 Q4 Q3 Q6, so that each tail's three emitters sit together
* and the collectors read NCM Y_N Y Y Y_N NCM, nested arcs that the
* in-cell router joins without crossing.
* Synthesis input; the LVS reference is xschem/cmux2_x1.sch, written apart.
.subckt cmux2_x1 VCC VEE BIAS S0 S0_N S1 S1_N A A_N B B_N Y Y_N
*.PININFO VCC:B VEE:B BIAS:I S0:I S0_N:I S1:I S1_N:I A:I A_N:I B:I B_N:I Y:O Y_N:O
XQ5 NCM S0 T1 VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ1 Y_N A T1 VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 Y A_N T1 VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ4 Y B_N T2 VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ3 Y_N B T2 VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ6 NCM S0_N T2 VEE npn13G2 Nx=1 le=0.9u we=0.07u
XR1 NCM Y_N VEE rppd w=0.5u l=1.365u b=0
XR2 NCM Y VEE rppd w=0.5u l=1.365u b=0
XRSH VCC NCM VEE rppd w=1u l=1.025u b=0
XC1 NCM VEE cap_cmim w=20u l=12u
XM1 T1 BIAS VEE VEE sg13_lv_nmos w=16u l=1u ng=8
XM2 T2 BIAS VEE VEE sg13_lv_nmos w=16u l=1u ng=8
.ends cmux2_x1
