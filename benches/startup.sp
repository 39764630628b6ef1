startup  whole-chain bias settling after a supply ramp
* ---------------------------------------------------------------------------
* startup.sp  supply ramp and pocmix_ctrl start-up of the whole chain
* ---------------------------------------------------------------------------

.include corner_tt.spice
.include chain.spice

.param tramp   = 1u
.param tedge   = 50p
.param tstep   = 10n
.param tstop   = {tramp + 512/100e6 + 3.3u}
.csparam vdd     = {vdd}
.csparam tramp   = {tramp}
.csparam tedge   = {tedge}
.csparam tstep   = {tstep}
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

* ---------------------------------------------------------------------------
* pocmix_ctrl
* ---------------------------------------------------------------------------

* ctrl = 0 holds settle low and lo_rst high for the operating point. ctrl = 1
* runs pocmix_ctrl in Icarus, which can start only once in an ngspice process,
* so each transient is a process of its own.
.param ctrl = 0

.if (ctrl == 1)

* clk at 100 MHz, rst_n released at the end of the ramp, enable high
aclock  clock_hold clk_d clock_osc
vclock_hold clock_hold 0 dc 0
.model clock_osc d_osc cntl_array=[0 1] freq_array=[100e6 100e6] duty_cycle=0.5
+ init_phase=0 rise_delay=1p fall_delay=1p

vrst_n  rst_n_level  0 pwl(0 0 {tramp} 0 {tramp + tedge} 1)
venable enable_level 0 dc 1
ainputs [rst_n_level enable_level] [rst_n_d enable_d] ctrl_in
.model ctrl_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p

* Outputs leave d_cosim one analog step limit after the clk edge. d_cosim
* cuts back an analog step that passes an output by more than its delay,
* although Icarus has already run to that output, and Icarus reports a time
* reversal.
actrl   [clk_d rst_n_d enable_d] [settle_d lo_rst_d ready_d] null ctrl_sim
.model ctrl_sim d_cosim simulation="ivlng" sim_args=["pocmix_ctrl.vvp"] delay={tstep}

* The bridges give unit levels with 50 ps edges, and the pins take them times
* the ramped supply, as the outputs of pocmix_ctrl would.
aoutputs [settle_d lo_rst_d] [settle_unit lo_rst_unit] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high=1 t_rise={tedge} t_fall={tedge}
bsettle settle 0 v = v(vdd_bb) * v(settle_unit)
blo_rst lo_rst 0 v = v(vdd_bb) * v(lo_rst_unit)

.else

vsettle settle 0 dc 0
vlo_rst lo_rst 0 dc {vdd}

.endif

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
set probes  = ( v(xdut.vcm) v(xdut.vbn) v(xdut.vbp) v(xdut.tie15) v(xdut.tie37) v(xdut.xbias.trim) v(rf_in) v(xdut.rf) v(xdut.xlna.load_ac) v(xdut.xlna.gate_p) v(xdut.xlna.bias_p) v(xdut.xtia_i.pbf) v(xdut.xtia_q.pbf) v(xdut.xtia_i.cmo) v(xdut.xtia_q.cmo) v(i_p) v(i_n) v(q_p) v(q_n) v(xdut.xpg.g1) )
set controls = ( v(settle) v(lo_rst) v(xdut.lo0) v(xdut.lo1) v(xdut.xpg.clk) )

* ---------------------------------------------------------------------------
* Operating point at full supply, settle low
* ---------------------------------------------------------------------------

* Run with -D latch_run for the second transient.
if $?latch_run
else
  save $probes
  op
  wrdata startup_op.txt $probes
end

* ---------------------------------------------------------------------------
* Supply ramp
* ---------------------------------------------------------------------------

alterparam ctrl = 1
reset
save $probes $controls

* The DC values stay for the operating point. The transient starts from the
* ramp's zero.
alter @vdd_rf[pwl]  = [ 0 0 $&tramp $&vdd ]
alter @vdd_mix[pwl] = [ 0 0 $&tramp $&vdd ]
alter @vdd_bb[pwl]  = [ 0 0 $&tramp $&vdd ]
alter @vdd_lo[pwl]  = [ 0 0 $&tramp $&vdd ]
alter @vbias[pwl]   = [ 0 0 $&tramp $&vdd ]
alter @ibias[pwl]   = [ 0 0 $&tramp 20u ]

* ---------------------------------------------------------------------------
* Run from zero or from outputs at vdd
* ---------------------------------------------------------------------------

* The 10 ns step limit keeps every settling curve resolved while clk_in is
* stopped. Events of the 100 MHz clk do not cut the analog step, and the
* bridges' edges set their own breakpoints.
if $?latch_run
  let release = tramp + tedge
  alter @vforce[pwl] = [ 0 $&vdd $&tramp $&vdd $&release 0 ]
  tran 2n $&tstop 0 $&tstep
  wrdata startup_latch.txt $probes $controls
else
  tran 2n $&tstop 0 $&tstep
  wrdata startup_ramp.txt $probes $controls
end

let ramp_end_us = tramp * 1e6
echo "ramp_end_us = $&ramp_end_us"
.endc

.end
