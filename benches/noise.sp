noise  static noise figure scaled to conversion
* ---------------------------------------------------------------------------
* noise.sp  whole-chain noise-figure estimate testbench
* ---------------------------------------------------------------------------

.include corner_tt.spice
.include chain.spice

* Trapezoidal steps at the default tolerance, because the whole chain then runs
* about three times faster than with gear at reltol 1e-4.
.options method=trap reltol=1e-3

.param vdd   = 1.2
.param flo   = 300e6
.param fbb   = {flo/25}
.param fclk  = {8*flo}
.param tclk  = {1/fclk}
.param tedge = {0.1/fclk}
.param vtone = 6.325m
.param thold = {50n}
.param tstop = {thold + 50n + 25/flo}
.csparam fbb   = {fbb}
.csparam tstop = {tstop}

* The .noise and .ac runs see the operating point at t = 0: clock held low and
* lo_rst asserted, so phase 0 holds its three switches closed. The transient
* then releases lo_rst and measures the conversion gain of the same chain.
vrf     rf_source 0 dc 0 ac 1 sin(0 {vtone} {flo*26/25})
vclock  clock_source 0 pulse({-0.6} 0.6 {thold} {tedge} {tedge} {0.5*tclk-tedge} {tclk})
vsettle settle 0 0
vlo_rst lo_rst 0 pulse({vdd} 0 {thold+6.3*tclk} 50p 50p 1 2)

* A 1 Tohm shunt on every node lets the one-phase operating point converge at
* ss_cold, where gmin and source stepping otherwise fail.
.options rshunt=1e12

.control
noise v(i_p,i_n) vrf lin 1 $&fbb $&fbb 1
setplot noise1
print inoise_spectrum onoise_spectrum
print all > noise_parts.txt
ac lin 1 $&fbb $&fbb
let static_gain = mag(v(i_p,i_n) / v(rf_in))
print static_gain
save v(rf_in) v(i_p) v(i_n)
tran 10p $&tstop
set wr_singlescale
set wr_vecnames
let rf = v(rf_in)
let vi = v(i_p) - v(i_n)
wrdata noise_tran.txt rf vi
.endc
