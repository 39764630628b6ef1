gain  conversion gain, supply power and switch drive
* ---------------------------------------------------------------------------
* gain.sp  whole-chain conversion gain testbench
* ---------------------------------------------------------------------------

.include corner_tt.spice
.include chain.spice

* Trapezoidal steps at the default tolerance, because the whole chain then runs
* about three times faster than with gear at reltol 1e-4.
.options method=trap reltol=1e-3

.param vdd   = 1.2
.param flo   = 300e6
.param fclk  = {8*flo}
.param tclk  = {1/fclk}
.param tedge = {0.1/fclk}
.param frf   = {flo*26/25}
.param vtone = 6.325m
.param tstop = {50n + 25/flo}
.csparam tstop = {tstop}

* -40 dBm available from 50 ohm
vrf     rf_source 0 dc 0 sin(0 {vtone} {frf})

* 0.6 V peak square clock with 10 % edges
vclock  clock_source 0 pulse({-0.6} 0.6 0 {tedge} {tedge} {0.5*tclk-tedge} {tclk})

* control pins as pocmix_ctrl drives them: settle low, lo_rst released early
vsettle settle 0 0
vlo_rst lo_rst 0 pulse({vdd} 0 {6.3*tclk} 50p 50p 1 2)

* threshold of one switch at the node common mode, 100 nA x W/L
vth_sup vth_sup    0 {vdd}
ivth    vth_sup    vth_drain 30.8u
vth_src vth_source 0 0.4
xvth    vth_drain vth_drain vth_source 0 sg13_lv_nmos w=40u l=0.13u ng=8

.control
save v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n) i(vdd_rf) i(vdd_mix) i(vdd_bb) i(vdd_lo) i(vbias)
+ v(xdut.lo0) v(xdut.xcore.sa) v(xdut.xcore.sb) v(xdut.xcore.sc) v(xdut.bb0) v(xdut.bb1) v(xdut.bb7) v(vth_drain)
tran 10p $&tstop
set wr_singlescale
set wr_vecnames
let rf = v(rf_in)
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
let i_rf = -i(vdd_rf)
let i_mix = -i(vdd_mix)
let i_bb = -i(vdd_bb)
let i_lo = -i(vdd_lo)
let i_bias = -i(vbias)
let lo0 = v(xdut.lo0)
let sa = v(xdut.xcore.sa)
let sb = v(xdut.xcore.sb)
let sc = v(xdut.xcore.sc)
let bb0 = v(xdut.bb0)
let bb1 = v(xdut.bb1)
let bb7 = v(xdut.bb7)
let vth = v(vth_drain) - 0.4
wrdata gain.txt rf vi vq i_rf i_mix i_bb i_lo i_bias lo0 sa sb sc bb0 bb1 bb7 vth
.endc
