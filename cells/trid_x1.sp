* trid_x1: current-mode tri-state driver of a shared CML bus (architecture
* section 2). Y = A, Y_N = A_N when enabled (S0 high), else no current in
* Y or Y_N (z). Pair Q1-Q2 (bases A, A_N) with its collectors on the bus
* lines Y, Y_N; the cell holds no load. The loads are busload's, one set a
* bus (second review case 2), shared by every driver of the bus.
*   Enable: the strip's Type I select pair (architecture section 4). Clamp
*     Q3 (base S0_N) steals the tail when S0_N is high, S0 low: disabled.
*     S0 passes through. A strip's trid_x1 are enabled together, so two
*     drivers of one bus sit in two strips, each with its own selbuf
*     (design review T1).
*   The clamp collector returns to YSH, the bus's Rsh node, a port here
*     and in busload: an idle driver's tail still passes Rsh, so a bus with
*     every driver off idles at a Type II high, VCC - 0.20 V, and never
*     floats to VCC (second review case 1; docs/cells/trid_x1.md).
*   RE: 667 Ohm (rppd w = 0.5u, l = 1.04u) between the pair's emitters E
*     and the tail T, so that a handover between two drivers breaks before
*     it makes. Between the clamp taking all of the tail and the pair
*     taking all of it, the pair's current is about (V(A) - V(S0_N)) / RE.
*     At a handover one driver's S0_N rises while the other's falls; the
*     two cross at the middle of the Type I swing, m, and the two pairs
*     then carry together about 2 (V(A) - m) / RE: 0.2 V / RE at ff_cold,
*     where the Type II high V(A) sits 0.10 V over m. RE = 667 Ohm keeps
*     that to 300 uA, under one tail's 390 uA there. With RE = 0 or 333
*     Ohm the two pairs overlapped on the bus's extraction, and with equal
*     data the pair's base-collector forward bias reached 0.437 V (333
*     Ohm, ff_cold), over the 0.40 V limit (docs/cells/trid_x1.md,
*     "Handover"). The cost is I * RE of tail headroom: 0.20 V at tt.
*   Tail XM1: a k = 1 copy of the bias cell's M1 (w = 16u, l = 1u, ng = 8)
*     on BIAS, 300 uA at tt.
*   Every npn13G2 Nx = 1 (le = 0.9u, we = 0.07u).
* trid_x1 draws no current from its own VCC pin: its tail current enters
* through Y, Y_N and YSH from busload's VCC (design review T2).
* The HBTs are placed in the ring row in the order written here, left to
* right: Q3 Q1 Q2, collectors YSH Y_N Y.
* Synthesis input; the LVS reference is xschem/trid_x1.sch, written apart.
.subckt trid_x1 VCC VEE BIAS S0 S0_N S1 S1_N A A_N Y Y_N YSH
*.PININFO VCC:B VEE:B BIAS:I S0:I S0_N:I S1:I S1_N:I A:I A_N:I Y:O Y_N:O YSH:B
XQ3 YSH S0_N T VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ1 Y_N A E VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 Y A_N E VEE npn13G2 Nx=1 le=0.9u we=0.07u
XRE E T VEE rppd w=0.5u l=1.04u b=0
XM1 T BIAS VEE VEE sg13_lv_nmos w=16u l=1u ng=8
.ends trid_x1
