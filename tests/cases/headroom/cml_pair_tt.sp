* headroom post test: CML pair at tt (hbt_typ, res_typ, 1.6 V, 27 C); circuit and hand figures in cml_pair.inc
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.option temp=27
.param vcc=1.6
.include cml_pair.inc
.end
