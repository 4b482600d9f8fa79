* expect: XQ1: collector on rail VCC is not drawn yet
* line: 9
* An npn13G2 whose collector sits on the VCC rail. HBTs are placed in the
* ring row (cmux2_x1), but a collector is routed to a net of the cell only;
* a collector on a rail (an emitter follower's, as in the paper's selbuf) is
* refused by name until a cell needs it (the headroom study returns selbuf's
* follower collectors below VCC, docs/headroom.md).
.subckt one_npn VCC VEE BIAS S0 S0_N S1 S1_N
XQ1 VCC S0 BIAS VEE npn13G2 Nx=1
.ends one_npn
