* ---------------------------------------------------------------------------
* lna.spice  resistive-feedback inverter LNA with mirrored current
* ---------------------------------------------------------------------------

.subckt lna rf_in rf_out ib settle vdd vss

* ---------------------------------------------------------------------------
* Gain stage
* ---------------------------------------------------------------------------

* NMOS self-biases through the feedback resistor and sets the output level.
* The PMOS gate is AC-coupled, so the stage current is the PMOS mirror current
* and never depends on vdd - Vtn - |Vtp|.
xmn      rf_out  rf_in   vss  vss  sg13_lv_nmos w=600u l=0.2u ng=120  $ about 120 mS, width held down for input capacitance
xmp      rf_out  gate_p  vdd  vdd  sg13_lv_pmos w=800u l=0.2u ng=160  $ 12 mA, 80 x the bias diode, about 80 mS

xrf      rf_out  rf_in   vss       rppd w=10u l=16u                   $ 420 ohm, match and noise against gain
xbyf     rf_out  settle  rf_in     vss sg13_lv_nmos w=20u l=0.5u ng=4  $ start-up bypass, about 100 ohm while rf_in is low
xrl      rf_out  load_ac vss       rppd w=20u l=3u                    $ 43 ohm load, sets A_v near 5

* The load returns to a node that only a capacitor holds, so R_L carries no DC
* and load_ac sits at the stage's own self-bias level. A MOS capacitor is used
* because 220 pF of cap_cmim would take about 0.15 mm2.
xcac     vdd     load_ac vdd  vdd  sg13_lv_pmos w=9600u l=2u ng=960   $ about 220 pF, 5 ohm at 150 MHz

* ---------------------------------------------------------------------------
* PMOS gate coupling
* ---------------------------------------------------------------------------

xcc      rf_in   gate_p  cap_cmim w=100u l=100u                       $ 15 pF, about 6 x the PMOS input capacitance
xrbp     bias_p  gate_p  vss       rppd w=1u l=160u                   $ 42 kohm, noise far below R_F at the gate
xbyp     bias_p  settle  gate_p    vss sg13_lv_nmos w=10u l=1u ng=2   $ 1 kohm bypass, long L for low Vt at mid-rail

* ---------------------------------------------------------------------------
* Current reference
* ---------------------------------------------------------------------------

xmref    ib      ib      vss  vss  sg13_lv_nmos w=2u l=1u ng=2        $ terminates ib, 20 uA
xmcopy   bias_p  ib      vss  vss  sg13_lv_nmos w=15u l=1u ng=15      $ 150 uA, 7.5 x ib
xpdiode  bias_p  bias_p  vdd  vdd  sg13_lv_pmos w=10u l=0.2u ng=2     $ same finger and L as xmp
xcbias   vdd     bias_p  vdd  vdd  sg13_lv_pmos w=1000u l=2u ng=100   $ about 23 pF, filters reference noise

.ends lna
