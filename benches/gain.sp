gain  conversion gain, supply power, switch drive and noise estimate
* ---------------------------------------------------------------------------
* gain.sp  whole-chain conversion gain and noise testbench
* ---------------------------------------------------------------------------

.include corner_tt.spice
.include chain.spice

* Trapezoidal steps at reltol 1e-3, because the whole chain then runs about
* three times faster than with gear at reltol 1e-4. trtol at 50 and a 40 ps step
* cap take the steps between clock edges from the truncation error alone, which
* halves the run again; make converge holds every HR figure within 1 dB of gear
* at reltol 1e-4 with half the cap.
.options method=trap reltol=1e-3 trtol=50

* A 1 Tohm shunt on every node lets the held operating point converge at
* ss_cold, where gmin and source stepping otherwise fail.
.options rshunt=1e12

.param vdd   = 1.2
.param flo   = 300e6
.param fbb   = {flo/25}
.param frf   = {flo*26/25}
.param fclk  = {8*flo}
.param tclk  = {1/fclk}
.param tedge = {0.1/fclk}
.param vtone = 6.325m
.param tstop = {50n + 25/flo}
.csparam fbb   = {fbb}
.csparam frf   = {frf}
.csparam tstop = {tstop}

* -40 dBm available from 50 ohm
vrf     rf_source 0 dc 0 ac 1 sin(0 {vtone} {frf})

* 0.6 V peak square clock with 10 % edges
vclock  clock_source 0 pulse({-0.6} 0.6 0 {tedge} {tedge} {0.5*tclk-tedge} {tclk})

* Control pins as pocmix_ctrl drives them: settle low, lo_rst released early.
* The operating point is taken at t = 0 with the clock low and lo_rst high,
* so the .noise and .ac runs see phase 0 held with its three switches closed.
vsettle settle 0 0
vlo_rst lo_rst 0 pulse({vdd} 0 {6.3*tclk} 50p 50p 1 2)

* threshold of one switch at the node common mode, 100 nA x W/L
vth_sup vth_sup    0 {vdd}
ivth    vth_sup    vth_drain 55.4u
vth_src vth_source 0 0.4
xvth    vth_drain vth_drain vth_source 0 sg13_lv_nmos w=72u l=0.13u ng=16

* saturation voltage of one slice NMOS at the slices' gate bias and vcm
bhead_g head_gate  0 v=v(xdut.vbn)
bhead_d head_drain 0 v=v(xdut.vcm)
xhead   head_drain head_gate 0 0 sg13_lv_nmos w=64u l=0.2u ng=16

.control

* noise ahead of the switches, on I at the RF
noise v(i_p,i_n) vrf lin 1 $&frf $&frf 1
print all > noise_ahead.txt
destroy all
let slice_vdsat = @n.xhead.nsg13_lv_nmos[vdss]
let slice_vds = @n.xhead.nsg13_lv_nmos[vds]
echo "slice_vdsat_v = $&slice_vdsat"
echo "slice_vds_v = $&slice_vds"

* noise behind the switches, on Q at LO/25
noise v(q_p,q_n) vrf lin 1 $&fbb $&fbb 1
print all > noise_behind.txt
destroy all

* first cut: held figure on I at LO/25 and the static gain from the pin
noise v(i_p,i_n) vrf lin 1 $&fbb $&fbb 1
print all > noise_first_cut.txt
destroy all
ac lin 1 $&fbb $&fbb
let static_gain = mag(v(i_p,i_n) / v(rf_in))
print static_gain > held_gain.txt
destroy all

* conversion
save v(rf_source) v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n) i(vdd_rf) i(vdd_mix) i(vdd_bb) i(vdd_lo) i(vbias)
+ v(xdut.lo0) v(xdut.xcore.sa) v(xdut.xcore.sb) v(xdut.xcore.sc) v(xdut.bb0) v(xdut.bb1) v(xdut.bb7) v(vth_drain)
tran 10p $&tstop 0 40p
set wr_singlescale
set wr_vecnames
let emf = v(rf_source)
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
wrdata gain.txt emf rf vi vq i_rf i_mix i_bb i_lo i_bias lo0 sa sb sc bb0 bb1 bb7 vth
.endc
