hr  harmonic rejection of the third and fifth LO harmonics
* ---------------------------------------------------------------------------
* hr.sp  whole-chain harmonic rejection testbench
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
.param vtone = 6.325m
.param tstop = {30n + 1/3e6}
.csparam tstop = {tstop}

* Reference at LO + 12 MHz, third harmonic at 3 LO + 9 MHz, fifth at 5 LO + 6 MHz.
* No product of the three up to fifth order reaches the 9 or 6 MHz bin through
* LO harmonics 1, 7 or 9. Each tone is -40 dBm available.
vrf1    rf_source rf_3  dc 0 sin(0 {vtone} {flo+12e6})
vrf3    rf_3      rf_5  dc 0 sin(0 {vtone} {3*flo+9e6})
vrf5    rf_5      0     dc 0 sin(0 {vtone} {5*flo+6e6})

vclock  clock_source 0 pulse({-0.6} 0.6 0 {tedge} {tedge} {0.5*tclk-tedge} {tclk})
vsettle settle 0 0
vlo_rst lo_rst 0 pulse({vdd} 0 {6.3*tclk} 50p 50p 1 2)

.control
save v(i_p) v(i_n) v(q_p) v(q_n)
tran 10p $&tstop
set wr_singlescale
set wr_vecnames
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
wrdata hr.txt vi vq
.endc
