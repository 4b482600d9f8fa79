* bexlay case_corners: CML swing (Itail x RL) at six corners, resistor-fed tail vs ideal 300 uA tail
*
* What it shows. A reviewer argued that the signoff corners (the architecture,
* section 3) miss the largest swing: ff_cold takes bcs (low) resistors, the
* slow corners take wcs (high), and high RL never meets fast MOS and +10 %
* supply. This deck tests that on the real bias cell. The bias cell
* (build/xschem/bias.spice: rppd R1 w=0.5u l=6.35u from VCC to BIAS, diode
* sg13_lv_nmos M1 w=16u l=1u ng=8) drives one k = 1 tail (same NMOS) with its
* drain held at VCC - 1.03 V (as benches/tail.sp). A CCCS copies the tail
* current into a load RL (rppd, w=0.5u, l=2.35u, b=0: 1333.4 Ohm at res_typ,
* 27 C, so 400 mV at 300 uA). A second RL carries an ideal 300 uA
* (a reference independent of the loads, the reviewer's premise). A third
* RL carries a 1 uA probe to read RL itself.
* Six corners, one process: the deck loads mos_tt and res_typ, then per corner
* sets the kit's nmos corner parameters (copied from cornerMOSlv.lib mos_tt,
* mos_ss, mos_ff) and rsh_rppd (cornerRES.lib: 260 typ, 286 wcs, 234 bcs)
* by alterparam, resets, sets temp and runs op. The PMOS, HBT, rhigh and rsil
* parameters are left at tt/typ: this circuit has no such devices.
*   corner       MOS  res  VCC     temp
*   tt           tt   typ  1.60 V   27 C
*   ss_hot       ss   wcs  1.44 V  125 C
*   ss_cold      ss   wcs  1.44 V  -40 C
*   ff_cold      ff   bcs  1.76 V  -40 C
*   ff_wcs_cold  ff   wcs  1.76 V  -40 C   (a signoff corner since case 4)
*   ss_bcs_hot   ss   bcs  1.44 V  125 C   (a signoff corner since case 4)
*
* Run (ngspice 45; .spiceinit is read from the working directory, so copy
* the kit's one there; one process, one thread, about 0.2 s), from the
* repository root:
*   make build/xschem/bias.spice
*   mkdir -p build/case && cd build/case
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
*   PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b ../../benches/case_corners.sp
* `make crosscheck` runs it too, compares its rows with docs/corners_case.md,
* and runs the same circuit with the .lib sections loaded directly
* (benches/crosscheck/x_<corner>.sp).
* bias.spice is included relative to this file (../build/xschem/bias.spice,
* made by scripts/xschem_netlist.sh bias build/xschem).
*
* Output: one line per corner: itail (uA), iref (uA), vbias (V),
* R1 = (VCC - VBIAS) / Iref (Ohm), RL (1 uA probe, Ohm), swing = Itail x RL
* (mV), swing_sim = drop across the load carrying Itail (mV), swing with the
* ideal 300 uA tail (mV), RL / R1.

.param vdd=1.6
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../build/xschem/bias.spice

VCC VCC 0 {vdd}
VS0 S0 0 {vdd-0.4}
VS0N S0_N 0 {vdd-0.4}
VS1 S1 0 {vdd-0.4}
VS1N S1_N 0 {vdd-0.4}
Xbias VCC 0 BIAS S0 S0_N S1 S1_N bias

* Tail, k = 1, drain at VCC - 1.03 V (VD1 reads its current).
VD1 D1 0 {vdd-1.03}
XMT1 D1 BIAS 0 0 sg13_lv_nmos w=16u l=1u ng=8 m=1

* Load carrying the bias-cell tail current: Itail flows VCC -> RL -> OUT -> F1 -> 0.
XRL VCC OUT 0 rppd w=0.5e-6 l=2.35e-6 m=1 b=0
F1 OUT 0 VD1 -1
* Load carrying an ideal 300 uA tail.
XRL2 VCC OUT2 0 rppd w=0.5e-6 l=2.35e-6 m=1 b=0
I2 OUT2 0 300u
* RL probe: 1 uA.
XRL3 VCC RP 0 rppd w=0.5e-6 l=2.35e-6 m=1 b=0
IP RP 0 1u

.control
set num_threads=1
* corner tables: MOS 0 = tt, 1 = ss, 2 = ff
let cvdd = vector(6)
let ctmp = vector(6)
let crsh = vector(6)
let cmos = vector(6)
compose cvdd values 1.6 1.44 1.44 1.76 1.76 1.44
* (compose reads -40 as a subtraction, so set temperatures one by one)
let ctmp[0] = 27
let ctmp[1] = 125
let ctmp[2] = -40
let ctmp[3] = -40
let ctmp[4] = -40
let ctmp[5] = 125
compose crsh values 260 286 286 234 286 234
compose cmos values 0 1 1 2 2 1
set names = ( tt ss_hot ss_cold ff_cold ff_wcs_cold ss_bcs_hot )
echo "corner itail_uA iref_uA vbias_V R1_ohm RL_ohm swing_mV swing_sim_mV swing_ideal300_mV RL/R1"
let i = 0
foreach name $names
  let vv = cvdd[i]
  let tc = ctmp[i]
  let rr = crsh[i]
  let mm = cmos[i]
  alterparam vdd = $&vv
  alterparam rsh_rppd = $&rr
  if mm = 0
    alterparam sg13g2_lv_nmos_ctl = 1.2080
    alterparam sg13g2_lv_nmos_rsw1 = 0.7200
    alterparam sg13g2_lv_nmos_muew = 0.8500
    alterparam sg13g2_lv_nmos_dphibo = 0.9915
    alterparam sg13g2_lv_nmos_dphibl = 0.9693
    alterparam sg13g2_lv_nmos_dphibw = 0.9749
    alterparam sg13g2_lv_nmos_dphiblw = 0.9754
    alterparam sg13g2_lv_nmos_themuo = 0.8757
    alterparam sg13g2_lv_nmos_thesatl = 0.7850
    alterparam sg13g2_lv_nmos_thesatw = 1.5000
    alterparam sg13g2_lv_nmos_thesatlw = 0.6127
    alterparam sg13g2_lv_nmos_toxo = 1.0000
    alterparam sg13g2_lv_nmos_toxovo = 1.0000
    alterparam sg13g2_lv_nmos_cjorbot = 1.0000
    alterparam sg13g2_lv_nmos_cjorsti = 1.0000
    alterparam sg13g2_lv_nmos_cjorgat = 1.0000
  end
  if mm = 1
    alterparam sg13g2_lv_nmos_ctl = 0.4939
    alterparam sg13g2_lv_nmos_rsw1 = 0.6560
    alterparam sg13g2_lv_nmos_muew = 0.9700
    alterparam sg13g2_lv_nmos_dphibo = 1.2070
    alterparam sg13g2_lv_nmos_dphibl = 1.3360
    alterparam sg13g2_lv_nmos_dphibw = 1.3290
    alterparam sg13g2_lv_nmos_dphiblw = 1.0110
    alterparam sg13g2_lv_nmos_themuo = 0.8866
    alterparam sg13g2_lv_nmos_thesatl = 1.0960
    alterparam sg13g2_lv_nmos_thesatw = 1.5930
    alterparam sg13g2_lv_nmos_thesatlw = 0.9875
    alterparam sg13g2_lv_nmos_toxo = 1.0400
    alterparam sg13g2_lv_nmos_toxovo = 1.0400
    alterparam sg13g2_lv_nmos_cjorbot = 1.0800
    alterparam sg13g2_lv_nmos_cjorsti = 1.0800
    alterparam sg13g2_lv_nmos_cjorgat = 1.0800
  end
  if mm = 2
    alterparam sg13g2_lv_nmos_ctl = 1.4310
    alterparam sg13g2_lv_nmos_rsw1 = 0.9000
    alterparam sg13g2_lv_nmos_muew = 0.7780
    alterparam sg13g2_lv_nmos_dphibo = 0.8137
    alterparam sg13g2_lv_nmos_dphibl = 0.6550
    alterparam sg13g2_lv_nmos_dphibw = 0.6105
    alterparam sg13g2_lv_nmos_dphiblw = 0.9300
    alterparam sg13g2_lv_nmos_themuo = 0.8708
    alterparam sg13g2_lv_nmos_thesatl = 0.5510
    alterparam sg13g2_lv_nmos_thesatw = 1.4300
    alterparam sg13g2_lv_nmos_thesatlw = 0.0860
    alterparam sg13g2_lv_nmos_toxo = 0.9600
    alterparam sg13g2_lv_nmos_toxovo = 0.9600
    alterparam sg13g2_lv_nmos_cjorbot = 0.9200
    alterparam sg13g2_lv_nmos_cjorsti = 0.9200
    alterparam sg13g2_lv_nmos_cjorgat = 0.9200
  end
  reset
  option temp = $&tc
  op
  let itail = -i(VD1)*1e6
  let iref = -i(VCC)*1e6 - itail - 300 - 1
  let vb = v(BIAS)
  let r1 = (v(VCC) - v(BIAS)) / (iref*1e-6)
  let rl = (v(VCC) - v(RP)) / 1e-6
  let sw = itail*1e-6*rl*1e3
  let swsim = (v(VCC) - v(OUT))*1e3
  let swid = (v(VCC) - v(OUT2))*1e3
  let ratio = rl/r1
  echo "$name $&itail $&iref $&vb $&r1 $&rl $&sw $&swsim $&swid $&ratio"
  let i = i + 1
end
.endc

.end
