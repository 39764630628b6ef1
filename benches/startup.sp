startup  whole-chain bias settling after a supply ramp
* ---------------------------------------------------------------------------
* startup.sp  supply ramp and settle pulse of the whole chain
* ---------------------------------------------------------------------------

.include corner_tt.spice
.include chain.spice

.param vdd     = 1.2
.param tramp   = 1u
.param tsettle = {tramp + 512/100e6}
.param tedge   = 50p
.param tstop   = {tsettle + 3.2u}
.csparam vdd     = {vdd}
.csparam tramp   = {tramp}
.csparam tsettle = {tsettle}
.csparam tedge   = {tedge}
.csparam tstop   = {tstop}

.options method=gear reltol=1e-4

* A 1 Tohm shunt on every node lets the one-phase operating point converge at
* ss_cold, as in the match bench.
.options rshunt=1e12

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------

* quiet RF, clock stopped at its low level
vrf     rf_source    0 dc 0
vclock  clock_source 0 dc -0.6

* Control pins follow the supply during the ramp, as the outputs of
* pocmix_ctrl would. settle is released after 512 cycles of a 100 MHz clk, the
* shortest pulse that pocmix_ctrl makes.
vsettle settle 0 dc 0      pwl(0 0 {tramp} {vdd} {tsettle} {vdd} {tsettle + tedge} 0)
vlo_rst lo_rst 0 dc {vdd}  pwl(0 0 {tramp} {vdd})

* Latch run only: the four output pins are tied to vdd_bb through the ramp and
* let go at its end. The switches are part of the testbench, not of the IP.
vforce     force 0 dc 0
sforce_ip  vdd_bb i_p force 0 force_switch
sforce_in  vdd_bb i_n force 0 force_switch
sforce_qp  vdd_bb q_p force 0 force_switch
sforce_qn  vdd_bb q_n force 0 force_switch
.model force_switch sw vt={vdd/2} vh=0.1 ron=1 roff=1e12

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(xdut.vcm) v(xdut.vbn) v(xdut.vbp) v(rf_in) v(xdut.rf)
+ v(xdut.xlna.load_ac) v(xdut.xlna.gate_p) v(xdut.xlna.bias_p)
+ v(xdut.xtia_i.pbf) v(xdut.xtia_q.pbf) v(xdut.xtia_i.cmo) v(xdut.xtia_q.cmo)
+ v(i_p) v(i_n) v(q_p) v(q_n) v(xdut.xpg.g1)

* ---------------------------------------------------------------------------
* Operating point at full supply, settle low
* ---------------------------------------------------------------------------

op
wrdata startup_op.txt v(xdut.vcm) v(xdut.vbn) v(xdut.vbp) v(rf_in) v(xdut.rf)
+ v(xdut.xlna.load_ac) v(xdut.xlna.gate_p) v(xdut.xlna.bias_p)
+ v(xdut.xtia_i.pbf) v(xdut.xtia_q.pbf) v(xdut.xtia_i.cmo) v(xdut.xtia_q.cmo)
+ v(i_p) v(i_n) v(q_p) v(q_n) v(xdut.xpg.g1)

* ---------------------------------------------------------------------------
* Supply ramp
* ---------------------------------------------------------------------------

* The DC values above stay for the operating point. The transient starts
* from the ramp's zero.
alter @vdd_rf[pwl]  = [ 0 0 $&tramp $&vdd ]
alter @vdd_mix[pwl] = [ 0 0 $&tramp $&vdd ]
alter @vdd_bb[pwl]  = [ 0 0 $&tramp $&vdd ]
alter @vdd_lo[pwl]  = [ 0 0 $&tramp $&vdd ]
alter @vbias[pwl]   = [ 0 0 $&tramp $&vdd ]
alter @ibias[pwl]   = [ 0 0 $&tramp 20u ]

* ---------------------------------------------------------------------------
* Runs from zero and from outputs at vdd
* ---------------------------------------------------------------------------

* The 10 ns step limit keeps every settling curve resolved while the clock is
* stopped. The settle edge sets its own breakpoints.
tran 2n $&tstop 0 10n
wrdata startup_ramp.txt v(xdut.vcm) v(xdut.vbn) v(xdut.vbp) v(rf_in) v(xdut.rf)
+ v(xdut.xlna.load_ac) v(xdut.xlna.gate_p) v(xdut.xlna.bias_p)
+ v(xdut.xtia_i.pbf) v(xdut.xtia_q.pbf) v(xdut.xtia_i.cmo) v(xdut.xtia_q.cmo)
+ v(i_p) v(i_n) v(q_p) v(q_n) v(xdut.xpg.g1)

let release = tramp + tedge
alter @vforce[pwl] = [ 0 $&vdd $&tramp $&vdd $&release 0 ]
tran 2n $&tstop 0 10n
wrdata startup_latch.txt v(xdut.vcm) v(xdut.vbn) v(xdut.vbp) v(rf_in) v(xdut.rf)
+ v(xdut.xlna.load_ac) v(xdut.xlna.gate_p) v(xdut.xlna.bias_p)
+ v(xdut.xtia_i.pbf) v(xdut.xtia_q.pbf) v(xdut.xtia_i.cmo) v(xdut.xtia_q.cmo)
+ v(i_p) v(i_n) v(q_p) v(q_n) v(xdut.xpg.g1)

* ---------------------------------------------------------------------------
* Timing for the post script
* ---------------------------------------------------------------------------

let ramp_end_us   = tramp * 1e6
let settle_end_us = tsettle * 1e6
echo "ramp_end_us = $&ramp_end_us"
echo "settle_end_us = $&settle_end_us"
.endc

.end
