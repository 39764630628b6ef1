* ---------------------------------------------------------------------------
* corner_ss.spice  kit models at the slow corner, by hand
* ---------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
