* Lengths just on the 5 nm grid: an rppd 1.025 um long (tests/cases/synth/
* rppd_off_grid.sp is 1.024 um, refused) and an NMOS 1.005 um wide and
* 0.135 um long (tests/cases/synth/mos_off_grid.sp is 0.132 um, refused).
* Each must synthesise with its own checks clean.
.subckt on_grid VCC VEE BIAS S0 S0_N S1 S1_N
*.PININFO VCC:B VEE:B BIAS:O S0:I S0_N:I S1:I S1_N:I
XR1 VCC BIAS VEE rppd w=0.5u l=1.025u b=0
XM1 BIAS BIAS VEE VEE sg13_lv_nmos w=1.005u l=0.135u
.ends on_grid
