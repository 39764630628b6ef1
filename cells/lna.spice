* ---------------------------------------------------------------------------
* lna.spice  resistive-feedback inverter LNA with constant-gm bias
* ---------------------------------------------------------------------------

.subckt lna rf_in rf_out ib settle vdd vss

* ---------------------------------------------------------------------------
* Gain stage
* ---------------------------------------------------------------------------

* The NMOS carries most of the transconductance in moderate inversion and the
* narrow PMOS keeps the overdrive, so NMOS plus PMOS stay above 0.3 V at
* ss_cold while the noise follows the sum of both gm.
xmn      rf_out  rf_in   vss  vss  sg13_lv_nmos w=1200u l=0.2u ng=240  $ 320 x xref_a, about 150 mS at tt
xmp      rf_out  gate_p  vdd  vdd  sg13_lv_pmos w=600u l=0.2u ng=160   $ 160 x xpdiode, 11.8 mA and 70 mS at tt

xrf      rf_out  rf_in   vss       rppd w=10u l=15.5u                  $ 410 ohm, noise against S11 at ss_cold
xbyf     rf_out  settle  rf_in     vss sg13_lv_nmos w=20u l=0.5u ng=4  $ start-up bypass, about 100 ohm while rf_in is low
xrl      rf_out  load_ac vss       rppd w=20u l=2.42u                  $ 35 ohm, sets A_v with gm
xcout    rf_out  vss     cap_cmim w=40.8u l=40.8u                      $ 2.5 pF, see below

* R_L carries no DC, so load_ac sits at the stage's own self-bias level. The
* MOS capacitor is 440 pF so that R_L still holds rf_out at the tone spacing
* (60 ohm at 6 MHz).
xcac     vdd     load_ac vdd  vdd  sg13_lv_pmos w=19200u l=2u ng=1920  $ about 440 pF

* The extra output capacitance lowers the output pole, which gives the input
* an inductive part against the Miller capacitance. It gains close to 1 dB of
* S11 at 312 MHz at ss_cold for about 0.3 dB of gain at 0.3 GHz.

* ---------------------------------------------------------------------------
* PMOS gate coupling
* ---------------------------------------------------------------------------

xcc      rf_in   gate_p  cap_cmim w=100u l=100u                        $ 15 pF
xrbp     bias_p  gate_p  vss       rppd w=1u l=160u                    $ 42 kohm, noise far below R_F at the gate
xbyp     bias_p  settle  gate_p    vss sg13_lv_nmos w=10u l=1u ng=2    $ 1 kohm bypass, long L for low Vt at mid-rail

* ---------------------------------------------------------------------------
* Constant-gm reference
* ---------------------------------------------------------------------------

* A beta multiplier sets the transconductance of xref_a to about 1/R_S, so gm
* of the stage follows 1/R of rppd and gm x R_L stays flat. xmn runs at the
* current density of xref_a but at a third of its length, so the tracking is
* close rather than exact.
xref_a   nb      nb      vss  vss  sg13_lv_nmos w=3.75u l=0.6u ng=1    $ 36 uA at tt
xref_b   pb      nb      src  vss  sg13_lv_nmos w=60u l=0.6u ng=16     $ 16 x xref_a, a flatter gm x R over the corners than 4 x
xrs      src     vss     vss       rppd w=1u l=18u                     $ R_S, 4.75 kohm
xrefp_a  pb      pb      vdd  vdd  sg13_lv_pmos w=8u l=1u ng=2
xrefp_b  nb      pb      vdd  vdd  sg13_lv_pmos w=8u l=1u ng=2

xcopy    bias_p  nb      vss  vss  sg13_lv_nmos w=7.5u l=0.6u ng=2     $ 2 x xref_a
xpdiode  bias_p  bias_p  vdd  vdd  sg13_lv_pmos w=3.75u l=0.2u ng=1    $ same finger and L as xmp
xcbias   vdd     bias_p  vdd  vdd  sg13_lv_pmos w=1000u l=2u ng=100    $ about 23 pF, filters reference noise

* Start-up. ib is terminated as before and lifts xstart's gate. While the
* reference is off, nb is low and xstart pulls pb down. Once it runs, nb sits
* above ib less a threshold and xstart is off (below 2 nA).
xmref    ib      ib      vss  vss  sg13_lv_nmos w=2u l=1u ng=2         $ terminates ib, 20 uA
xstart   pb      ib      nb   vss  sg13_lv_nmos w=1u l=1u ng=1

.ends lna
