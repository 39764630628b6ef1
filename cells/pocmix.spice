* ---------------------------------------------------------------------------
* pocmix.spice  top level of the harmonic-rejection downconverter
* ---------------------------------------------------------------------------

.include lna.spice
.include slice_bias.spice
.include hr_core.spice
.include rnet.spice
.include tia.spice
.include phase_gen.spice
.include bias.spice

* The four supply pins let a bench read each block's current. vdd_rf feeds the
* LNA, vdd_mix the slices and the vbp diode of the bias block, vdd_bb the TIAs
* and the rest of bias, vdd_lo the phase generator.
.subckt pocmix rf_in clk_in lo_rst settle ibias i_p i_n q_p q_n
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

xbias   ibias settle_soft vcm vbn vbp tie15 tie37 ib_lna ib_i ib_q vdd_bb vdd_mix vss bias

* wire from the bias block to the two TIAs and the slice gates
xwvcm   vcm vss cparasitic c=40f
xwvbn   vbn vss cparasitic c=40f
xwvbp   vbp vss cparasitic c=40f

.ends pocmix
