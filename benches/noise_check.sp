noise_check  seeded white noise through the clocked chain
* ---------------------------------------------------------------------------
* noise_check.sp  one injected noise source through the clocked chain
* ---------------------------------------------------------------------------

.include corner_tt.spice
.include ../cells/pocmix.spice

* flo, record, tsample, vtone, the five sigmas and the seed of one case,
* written into the run folder by pocmix.noise_check
.include case.spice

* Same integration as the gain bench, whose conversion gain the estimate uses
.options method=trap reltol=1e-3
.options rshunt=1e12

.param vdd   = 1.2
.param fbb   = {flo/25}
.param frf   = {flo*26/25}
.param fclk  = {8*flo}
.param tclk  = {1/fclk}
.param tedge = {0.1/fclk}
.param tstop = {50n + record}

* Noise samples last a whole number of half clock edges (tclk/10), and they
* start a quarter of one late, so every sample step falls midway between the
* breakpoints of the clock. A sample step near a clock edge stops the
* transient with 'timestep too small'.
.param tdelay = {tclk/20}
.csparam fbb   = {fbb}
.csparam frf   = {frf}
.csparam tstop = {tstop}

* ---------------------------------------------------------------------------
* Top level with vcm split
* ---------------------------------------------------------------------------
* As pocmix, with a source between the bias block's vcm and the TIAs' vcm
* inputs. A test compares the two netlists.
.subckt pocmix_vcm rf_in clk_in lo_rst settle ibias i_p i_n q_p q_n
+ vdd_rf vdd_mix vdd_bb vdd_lo vss

* settle release
* The blocks take settle through a slow-release buffer. Its rise follows the
* pin, but its fall takes about 2 us, because a 50 ps release of the bypass
* switches kicks the LNA bias, the slice gates and through them the TIA
* common mode by up to 5 %.
xsoft_p1  settle_n    settle   vdd_bb vdd_bb sg13_lv_pmos w=1u    l=0.13u   $ input inverter
xsoft_n1  settle_n    settle   vss    vss    sg13_lv_nmos w=0.5u  l=0.13u
xsoft_p2  settle_soft settle_n vdd_bb vdd_bb sg13_lv_pmos w=4u    l=0.13u   $ fast rise, the bypasses close with the ramp
xsoft_n2  settle_soft settle_n soft_r vss    sg13_lv_nmos w=2u    l=0.13u   $ fall through xsoft_r alone
xsoft_r   soft_r      vss      vss           rppd         w=0.5u  l=1946u   $ 1 Mohm
xsoft_c   settle_soft vss      cap_cmim                   w=25.8u l=25.8u   $ 1 pF, with the switch gates tau near 2 us
xwsettle  settle_soft vss      cparasitic c=100f                            $ wire to the four blocks

xlna    rf_in rf ib_lna settle_soft vdd_rf vss lna

xsbias  rf vbn vbp settle_soft gn1 gn2 gn3 gn4 gn5 gn6 gn7 gp1 gp2 gp3 gp4 gp5 gp6 gp7
+       vdd_mix vss slice_bias

xcore   gn1 gn2 gn3 gn4 gn5 gn6 gn7 gp1 gp2 gp3 gp4 gp5 gp6 gp7
+       lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 vdd_mix vss hr_core

xrnet   bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 sum_ip sum_in sum_qp sum_qn tie15 tie37 vss rnet

xtia_i  sum_ip sum_in i_p i_n vcm ib_i settle_soft vdd_bb vss tia
xtia_q  sum_qp sum_qn q_p q_n vcm ib_q settle_soft vdd_bb vss tia

xpg     clk_in lo_rst lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd_lo vss phase_gen

xbias   ibias settle_soft vcm_bias vbn vbp tie15 tie37 ib_lna ib_i ib_q vdd_bb vdd_mix vss bias
vinject vcm_bias vcm dc 0 ac 0 trrandom(2 {tsample} {tdelay} {sigma_vcm} 0)

* wire from the bias block to the two TIAs and the slice gates
xwvcm   vcm vss cparasitic c=40f
xwvbn   vbn vss cparasitic c=40f
xwvbp   vbp vss cparasitic c=40f

.ends pocmix_vcm

* ---------------------------------------------------------------------------
* Fixture, as in the whole-chain benches
* ---------------------------------------------------------------------------
xdut    rf_in clk_in lo_rst settle ibias i_p i_n q_p q_n
+       vdd_rf vdd_mix vdd_bb vdd_lo 0 pocmix_vcm

vdd_rf  vdd_rf  0 {vdd}
vdd_mix vdd_mix 0 {vdd}
vdd_bb  vdd_bb  0 {vdd}
vdd_lo  vdd_lo  0 {vdd}
vbias   bias_sup 0 {vdd}
ibias   bias_sup ibias 20u

rsource rf_source rf_board 50 temp=16.85
cboard  rf_board  rf_in    2.2n
rclock  clock_source clk_in 50

cload_ip i_p 0 2p
cload_in i_n 0 2p
cload_qp q_p 0 2p
cload_qn q_n 0 2p
rload_i  i_p i_n 20k
rload_q  q_p q_n 20k

* ---------------------------------------------------------------------------
* Stimulus and injected sources
* ---------------------------------------------------------------------------
vrf     rf_emf 0 dc 0 ac 1 sin(0 {vtone} {frf})
vsource rf_source rf_emf dc 0 ac 0 trrandom(2 {tsample} {tdelay} {sigma_source} 0)

* Slice group outputs, each a current into its node. A trrandom current
* source stops the transient at its third sample with 'timestep too small',
* so a 1 S transconductance turns a trrandom voltage into the current.
vslice_a noise_a 0 dc 0 ac 0 trrandom(2 {tsample} {tdelay} {sigma_a} 0)
vslice_b noise_b 0 dc 0 ac 0 trrandom(2 {tsample} {tdelay} {sigma_b} 0)
vslice_c noise_c 0 dc 0 ac 0 trrandom(2 {tsample} {tdelay} {sigma_c} 0)
gslice_a 0 xdut.xcore.sa noise_a 0 1
gslice_b 0 xdut.xcore.sb noise_b 0 1
gslice_c 0 xdut.xcore.sc noise_c 0 1

vclock  clock_source 0 pulse({-0.6} 0.6 0 {tedge} {tedge} {0.5*tclk-tedge} {tclk})
vsettle settle 0 0
vlo_rst lo_rst 0 pulse({vdd} 0 {6.3*tclk} 50p 50p 1 2)

.control
set numdgt=10

* held transfers of every source, phase 0 closed
ac lin 1 $&frf $&frf
let rf_i_rf = mag(v(i_p,i_n))
print rf_i_rf > held.txt
alter @vrf[acmag]=0

alter @vsource[acmag]=1
ac lin 1 $&frf $&frf
let source_i_rf = mag(v(i_p,i_n))
print source_i_rf >> held.txt
alter @vsource[acmag]=0

alter @vslice_a[acmag]=1
ac lin 1 $&frf $&frf
let slice_a_i_rf = mag(v(i_p,i_n))
print slice_a_i_rf >> held.txt
alter @vslice_a[acmag]=0

alter @vslice_b[acmag]=1
ac lin 1 $&frf $&frf
let slice_b_i_rf = mag(v(i_p,i_n))
print slice_b_i_rf >> held.txt
alter @vslice_b[acmag]=0

alter @vslice_c[acmag]=1
ac lin 1 $&frf $&frf
let slice_c_i_rf = mag(v(i_p,i_n))
print slice_c_i_rf >> held.txt
alter @vslice_c[acmag]=0

alter @v.xdut.vinject[acmag]=1
ac lin 1 $&fbb $&fbb
let vcm_i_bb = mag(v(i_p,i_n))
let vcm_q_bb = mag(v(q_p,q_n))
print vcm_i_bb vcm_q_bb >> held.txt
alter @v.xdut.vinject[acmag]=0
destroy all

* clocked record
save v(rf_source) v(i_p) v(i_n) v(q_p) v(q_n)
tran 10p $&tstop
set wr_singlescale
set wr_vecnames
let emf = v(rf_source)
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
wrdata record.txt emf vi vq
.endc
