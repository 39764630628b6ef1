* ---------------------------------------------------------------------------
* corner_tt.spice  kit models at the typical corner, by hand
* ---------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
