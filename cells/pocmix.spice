* ---------------------------------------------------------------------------
* pocmix.spice  top level of the harmonic-rejection downconverter
* ---------------------------------------------------------------------------

.include lna.spice
.include hr_core.spice
.include rnet.spice
.include tia.spice
.include phase_gen.spice
.include bias.spice

* The four supply pins let a bench read each block's current. vdd_rf feeds the
* LNA, vdd_mix the slices, vdd_bb the TIAs and bias, vdd_lo the phase generator.
.subckt pocmix rf_in clk_in lo_rst settle ibias i_p i_n q_p q_n
+ vdd_rf vdd_mix vdd_bb vdd_lo vss

xlna    rf_in rf ib_lna settle vdd_rf vss lna

xcore   rf vbn vbp settle lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7
+       bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 vdd_mix vss hr_core

xrnet   bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 sum_ip sum_in sum_qp sum_qn vss rnet

xtia_i  sum_ip sum_in i_p i_n vcm ib_i settle vdd_bb vss tia
xtia_q  sum_qp sum_qn q_p q_n vcm ib_q settle vdd_bb vss tia

xpg     clk_in lo_rst lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd_lo vss phase_gen

xbias   ibias settle vcm vbn vbp ib_lna ib_i ib_q vdd_bb vss bias

* wire from the bias block to the two TIAs and the slice gates
xwvcm   vcm vss cparasitic c=40f
xwvbn   vbn vss cparasitic c=40f
xwvbp   vbp vss cparasitic c=40f

.ends pocmix
