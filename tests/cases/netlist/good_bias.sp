* CML bias reference: an rppd from VCC into a diode-connected 4-finger nmos.
* BIAS drives the gates of the tail nmos in the CML cells.
.subckt cml_bias VCC VEE BIAS
*.PININFO VCC:B VEE:B BIAS:O
XR1 VCC BIAS VEE rppd w=0.5u l=4u b=1 m=1
XM1 BIAS BIAS VEE VEE sg13_lv_nmos w=2u l=0.5u ng=4 m=1
.ends cml_bias
.end
