hr  harmonic rejection of the third and fifth LO harmonics
* ---------------------------------------------------------------------------
* hr.sp  whole-chain harmonic rejection testbench
* ---------------------------------------------------------------------------

.include corner_tt.spice
.include chain.spice

* Trapezoidal steps at reltol 1e-3, because the whole chain then runs about
* three times faster than with gear at reltol 1e-4. trtol at 50 and a 40 ps step
* cap take the steps between clock edges from the truncation error alone, which
* halves the run again; make converge holds every HR figure within 1 dB of gear
* at reltol 1e-4 with half the cap.
.options method=trap reltol=1e-3 trtol=50

* No shunt on the nodes. With the slice common-mode servo, a 1 Tohm shunt on
* every node made gmin stepping fail on one of the five mismatch draws at tt,
* while every draw and corner converges without it.

.param vdd   = 1.2
.param flo   = 300e6
.param fclk  = {8*flo}
.param tclk  = {1/fclk}
.param tedge = {0.1/fclk}
.param vtone = 6.325m
.param tstop = {30n + 1/6e6}
.param converge = 0
.param fref  = {flo+18e6}
.param fhr3  = {3*flo+24e6}
.param fhr5  = {5*flo+30e6}
.csparam tstop = {tstop}
.csparam fref  = {fref}
.csparam fhr3  = {fhr3}
.csparam fhr5  = {fhr5}
.csparam converge = {converge}

* Reference at LO + 18 MHz, third harmonic at 3 LO + 24 MHz, fifth at 5 LO + 30 MHz,
* on a 6 MHz grid. No product of the three up to fifth order reaches the 24 or
* 30 MHz bin through LO harmonics 1, 7 or 9, and none up to third order through
* any other harmonic but the bin's own. Each tone is -40 dBm available.
vrf1    rf_source rf_3  dc 0 ac 1 sin(0 {vtone} {fref})
vrf3    rf_3      rf_5  dc 0 sin(0 {vtone} {fhr3})
vrf5    rf_5      0     dc 0 sin(0 {vtone} {fhr5})

vclock  clock_source 0 pulse({-0.6} 0.6 0 {tedge} {tedge} {0.5*tclk-tedge} {tclk})
vsettle settle 0 0
vlo_rst lo_rst 0 pulse({vdd} 0 {6.3*tclk} 50p 50p 1 2)

* Baseband probe for the held .ac only, zero in the transient. Node 2 has no
* switch closed in phase 0, so the slices do not load it.
ibb     0 xdut.bb2 dc 0 ac 0

.control
* front end at the three tones, and the baseband response at the three bins,
* with lo_rst holding phase 0
ac lin 1 $&fref $&fref
let front_ref = mag(v(xdut.gn3)/v(rf_source))
ac lin 1 $&fhr3 $&fhr3
let front_hr3 = mag(v(xdut.gn3)/v(rf_source))
let front_hr3_db = 20*log10(front_hr3/ac1.front_ref)
ac lin 1 $&fhr5 $&fhr5
let front_hr5 = mag(v(xdut.gn3)/v(rf_source))
let front_hr5_db = 20*log10(front_hr5/ac1.front_ref)
alter @vrf1[acmag] = 0
alter @ibb[acmag] = 1
ac lin 3 18e6 30e6
let response = mag(v(q_p) - v(q_n))
let baseband_24_db = 20*log10(response[1]/response[0])
let baseband_30_db = 20*log10(response[2]/response[0])
echo "front_hr3_db = $&ac2.front_hr3_db"
echo "front_hr5_db = $&ac3.front_hr5_db"
echo "baseband_24_db = $&baseband_24_db"
echo "baseband_30_db = $&baseband_30_db"

* converge = 1 repeats the transient with gear at reltol 1e-4, the default
* trtol and half the step cap, to show that the loose setting holds the
* rejection (make converge)
save v(i_p) v(i_n) v(q_p) v(q_n)
if converge > 0
  option method=gear reltol=1e-4 trtol=7
  tran 5p $&tstop 0 20p
else
  tran 10p $&tstop 0 40p
end
set wr_singlescale
set wr_vecnames
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
wrdata hr.txt vi vq
.endc
