* ---------------------------------------------------------------------------
* chain.spice  whole-chain fixture with supplies, source and loads
* ---------------------------------------------------------------------------

.include ../cells/pocmix.spice

xdut    rf_in clk_in lo_rst settle ibias i_p i_n q_p q_n
+       vdd_rf vdd_mix vdd_bb vdd_lo 0 pocmix

* supplies, one source per pin so each block current can be read
vdd_rf  vdd_rf  0 {vdd}
vdd_mix vdd_mix 0 {vdd}
vdd_bb  vdd_bb  0 {vdd}
vdd_lo  vdd_lo  0 {vdd}
vbias   bias_sup 0 {vdd}
ibias   bias_sup ibias 20u

* board: 50 ohm source and its 2.2 nF coupling capacitor
rsource rf_source rf_board 50 temp=16.85   $ held at 290 K, so the noise runs refer to T0
cboard  rf_board  rf_in    2.2n

* clock from a 50 ohm generator
rclock  clock_source clk_in 50

* rated load of each output pin: 2 pF, and 10 kohm to the common mode
cload_ip i_p 0 2p
cload_in i_n 0 2p
cload_qp q_p 0 2p
cload_qn q_n 0 2p
rload_i  i_p i_n 20k
rload_q  q_p q_n 20k
