* busload: the one set of loads of a tri-state CML bus, for two trid_x1
* drivers (second review cases 1 and 2). Every bus of trid_x1 outputs has
* exactly one busload; the drivers hold no loads.
*   R1, R2: 833 Ohm (rppd w = 0.5u, l = 1.365u) from YSH to Y_N and Y, as
*     cmux2_x1's: the enabled driver's 300 uA makes the 0.25 V swing.
*   RSH: 333 Ohm (rppd w = 1u, l = 1.025u) from VCC to YSH. Each trid_x1's
*     tail passes RSH whether its driver is on (through R1 or R2) or off
*     (through its clamp, whose collector is on YSH), so RSH carries 2 x
*     300 uA = 600 uA and YSH sits 0.20 V below VCC: the Type II high of
*     the bus, also when every driver is off. RSH is sized for two drivers
*     (0.20 V / (N x 300 uA) for N drivers); a bus of more drivers needs
*     another busload.
* The bus's whole supply current enters at busload's VCC pin (design review
* T2; docs/cells/busload.md). BIAS and the select tracks pass through.
* Synthesis input; the LVS reference is xschem/busload.sch, written apart.
.subckt busload VCC VEE BIAS S0 S0_N S1 S1_N Y Y_N YSH
*.PININFO VCC:B VEE:B BIAS:I S0:I S0_N:I S1:I S1_N:I Y:B Y_N:B YSH:B
XR1 YSH Y_N VEE rppd w=0.5u l=1.365u b=0
XR2 YSH Y VEE rppd w=0.5u l=1.365u b=0
XRSH VCC YSH VEE rppd w=1u l=1.025u b=0
.ends busload
