supply  slice output common mode with the slice supply off vdd_bb
* ---------------------------------------------------------------------------
* supply.sp  held operating point with vdd_mix above and below vdd_bb
* ---------------------------------------------------------------------------

.include corner_tt.spice
.include chain.spice

.param vdd    = 1.2
.param offset = 60m
.csparam vdd    = {vdd}
.csparam offset = {offset}

* A 1 Tohm shunt on every node lets the held operating point converge at
* ss_cold, as in the gain and match benches.
.options rshunt=1e12

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------

* clock stopped and lo_rst high, so phase 0 holds its three switches closed
vrf     rf_source    0 dc 0
vclock  clock_source 0 dc -0.6
vsettle settle       0 dc 0
vlo_rst lo_rst       0 dc {vdd}

* threshold of one switch at the node common mode, 100 nA x W/L, as in gain
vth_sup vth_sup    0 {vdd}
ivth    vth_sup    vth_drain 55.4u
vth_src vth_source 0 0.4
xvth    vth_drain vth_drain vth_source 0 sg13_lv_nmos w=72u l=0.13u ng=16

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set probes = ( v(xdut.vcm) v(xdut.vbp) v(xdut.vbn) v(xdut.xcore.sa) v(xdut.xcore.sb) v(xdut.xcore.sc) v(xdut.bb0) v(xdut.bb1) v(xdut.bb7) v(xdut.tie15) v(xdut.tie37) v(xdut.xbias.trim) v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.lo4) v(xdut.lo5) v(xdut.lo6) v(xdut.lo7) v(vdd_mix) v(vdd_bb) v(vdd_lo) v(vth_drain) i(vdd_mix) )

* ---------------------------------------------------------------------------
* vdd_mix above and below vdd_bb
* ---------------------------------------------------------------------------

let vmix_high = vdd + offset
let vmix_low = vdd - offset
alter vdd_mix = $&vmix_high
save $probes
op
wrdata supply_high.txt $probes
destroy all

alter vdd_mix = $&vmix_low
save $probes
op
wrdata supply_low.txt $probes
.endc

.end
