* corner_ff.spice  kit models at the ff corner, for runs by hand
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
