* strip post test: one npn13G2 in each of three parts, set peaks
.lib cornerHBT.lib hbt_typ
.option temp=27
.param vrest=0.8 rest=0.30 lib=0.35 drv=0.25

.subckt hbt1 c b
XQ1 c b 0 0 npn13G2 Nx=1
.ends hbt1

* each collector dips to 0.8 - peak at its own time, bases at 0.8 V
VB b 0 0.8
VC0 c0 0 PWL(0 {vrest} 0.49n {vrest} 0.51n {0.8 - rest} 0.6n {0.8 - rest} 0.62n {vrest} 3n {vrest})
VC1 c1 0 PWL(0 {vrest} 0.99n {vrest} 1.01n {0.8 - lib} 1.1n {0.8 - lib} 1.12n {vrest} 3n {vrest})
VC2 c2 0 PWL(0 {vrest} 1.49n {vrest} 1.51n {0.8 - drv} 1.6n {0.8 - drv} 1.62n {vrest} 3n {vrest})
Xdut c0 b hbt1
Xl_dut c1 b hbt1
Xd_dut c2 b hbt1

.control
set num_threads=1
tran 10p 3n 0 10p
set filetype=binary
write strip_tran.raw
listing e > strip_list.txt
.endc
.end
