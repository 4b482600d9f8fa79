* headroom post test: CML pair at ss_hot (hbt_wcs, res_wcs, 1.44 V, 125 C); circuit and hand figures in cml_pair.inc
.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.option temp=125
.param vcc=1.44
.include cml_pair.inc
.end
