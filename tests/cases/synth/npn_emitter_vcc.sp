* expect: XQ1: emitter on rail VCC is not drawn: synth routes an npn13G2 emitter (the PCell's Metal2) to a net of the cell only
* line: 7
* An npn13G2 whose emitter sits on VCC: a collector or base on VCC is
* routed to the rail, an emitter is not.
.subckt npn_e VCC VEE BIAS S0 S0_N S1 S1_N C
XM1 C BIAS VEE VEE sg13_lv_nmos w=2u l=1u
XQ1 C S0 VCC VEE npn13G2 Nx=1
.ends npn_e
