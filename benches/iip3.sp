iip3  in-band two-tone intermodulation of the whole chain
* ---------------------------------------------------------------------------
* iip3.sp  whole-chain in-band IIP3 testbench
* ---------------------------------------------------------------------------

.include corner_tt.spice
.include chain.spice

* The chain setting of the hr and gain decks, which make converge holds.
.options method=trap reltol=1e-3 trtol=50

.param vdd   = 1.2
.param flo   = 300e6
.param fclk  = {8*flo}
.param tclk  = {1/fclk}
.param tedge = {0.1/fclk}
.param tstop = {30n + 1/6e6}
.csparam tstop = {tstop}

* Two tones at LO + 12 and LO + 18 MHz. Their third-order products land on 6
* and 24 MHz, and a 167 ns window holds every tone whole. The first run takes
* -40 dBm available per tone, the second -25 dBm for the large-signal figure and
* the third -46 dBm for the slope of the products.
.param vsmall = 6.325m
.param vlarge = 35.57m
.param vquiet = 3.170m
.param flow   = {flo+12e6}
.param fhigh  = {flo+18e6}
.csparam vlarge = {vlarge}
.csparam vquiet = {vquiet}
.csparam flow   = {flow}
.csparam fhigh  = {fhigh}
vrf1    rf_source rf_2 dc 0 sin(0 {vsmall} {flow})
vrf2    rf_2      0    dc 0 sin(0 {vsmall} {fhigh})

vclock  clock_source 0 pulse({-0.6} 0.6 0 {tedge} {tedge} {0.5*tclk-tedge} {tclk})
vsettle settle 0 0
vlo_rst lo_rst 0 pulse({vdd} 0 {6.3*tclk} 50p 50p 1 2)

.control
save v(i_p) v(i_n) v(xdut.rf) v(xdut.bb0) v(xdut.bb1) v(xdut.bb3) v(xdut.bb4) v(xdut.bb5) v(xdut.bb7)
tran 10p $&tstop 0 40p
set wr_singlescale
set wr_vecnames

* output, LNA output and the I sum of the capacitor nodes with its 5:7:5 weights
let vi    = v(i_p) - v(i_n)
let lna   = v(xdut.rf)
let nodes = 5*(v(xdut.bb7) + v(xdut.bb1) - v(xdut.bb3) - v(xdut.bb5)) + 7*(v(xdut.bb0) - v(xdut.bb4))
wrdata iip3.txt vi lna nodes

* large-signal run
alter @vrf1[sin] = [ 0 $&vlarge $&flow ]
alter @vrf2[sin] = [ 0 $&vlarge $&fhigh ]
tran 10p $&tstop 0 40p
let vi = v(i_p) - v(i_n)
wrdata iip3_large.txt vi

* run 6 dB under the first
alter @vrf1[sin] = [ 0 $&vquiet $&flow ]
alter @vrf2[sin] = [ 0 $&vquiet $&fhigh ]
tran 10p $&tstop 0 40p
let vi = v(i_p) - v(i_n)
wrdata iip3_quiet.txt vi
.endc
