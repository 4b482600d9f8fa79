* bexlay crosscheck x_tt: benches/case_corners.sp's corner tt (tt, typ, 1.6 V, 27 C), .lib loaded directly
*
* docs/corners_case.md, section "Setup": the same circuit as
* benches/case_corners.sp, with the kit's corner sections loaded directly
* (.lib cornerMOSlv.lib mos_tt, .lib cornerRES.lib res_typ) and the temperature
* set by .option temp, one process for this corner. Run by
* benches/crosscheck/crosscheck.py (make crosscheck), from a run folder that
* holds the kit's .spiceinit, with PDK=ihp-sg13g2. The bias cell is included
* relative to this file (../../build/xschem/bias.spice). Circuit and figures:
* see x_body.inc.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.option temp=27
.param vdd=1.6
.include ../../build/xschem/bias.spice
.include x_body.inc
.end
