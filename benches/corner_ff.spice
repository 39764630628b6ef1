* ---------------------------------------------------------------------------
* corner_ff.spice  kit models at the fast corner, by hand
* ---------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
