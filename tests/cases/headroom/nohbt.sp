* headroom post test: a cell with no npn13G2 (an rppd load and an lv NMOS)
*
* As the bias cell today: the post must fail, never print 0. Run as
* hbt2.sp is (tests/cli/test_headroom_post.sh).

.lib cornerRES.lib res_typ
.lib cornerMOSlv.lib mos_tt
.option temp=27

.subckt noq VCC VEE OUT
XR1 VCC OUT VEE rppd w=0.5u l=2u b=0
XM1 OUT OUT VEE VEE sg13_lv_nmos w=2u l=1u ng=1
.ends noq

VCC VCC 0 1.6
Xdut VCC 0 OUT noq

.control
set num_threads=1
op
set filetype=ascii
write headroom_op.raw all
listing e > headroom_list.txt
.endc
.end
