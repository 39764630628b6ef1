* ---------------------------------------------------------------------------
* slice_bias.spice  slice gate coupling and gate bias
* ---------------------------------------------------------------------------

* Gates 1 and 2 feed group A, 3 to 5 group B, 6 and 7 group C.
.subckt slice_bias rf vbn vbp settle gn1 gn2 gn3 gn4 gn5 gn6 gn7
+ gp1 gp2 gp3 gp4 gp5 gp6 gp7 vdd vss

* 3 pF against about 0.05 pF (NMOS) and 0.12 pF (PMOS) of slice gate loses
* under 0.4 dB at the RF, where the capacitor also shorts the 1 Mohm
* gate-bias resistor (0.3 ohm real part at 0.1 GHz). Below the RF the
* resistor noise is common to every path of its set and leaves I and Q.
* settle shorts the resistors while the bias starts, because the 3 us time
* constant would otherwise outlast the start-up window. The bypasses are
* transmission gates, because an NMOS alone is nearly off at ss_cold with its
* source at vbn.
xwrf    rf       vss    cparasitic c=120f
xsetp   settle_b settle vdd vdd sg13_lv_pmos w=2u l=0.13u
xsetn   settle_b settle vss vss sg13_lv_nmos w=1u l=0.13u

* slice a1
xccna1  rf     gn1    cap_cmim   w=44.7u l=44.7u   $ 3 pF
xccpa1  rf     gp1    cap_cmim   w=44.7u l=44.7u
xrbna1  vbn    gn1    vss rppd   w=0.5u  l=1946u   $ 1 Mohm
xrbpa1  vbp    gp1    vss rppd   w=0.5u  l=1946u
xsbna1  vbn    settle   gn1 vss sg13_lv_nmos w=4u l=0.13u   $ about 10 kohm with its pair
xsbma1  vbn    settle_b gn1 vdd sg13_lv_pmos w=4u l=0.13u
xsbpa1  vbp    settle   gp1 vss sg13_lv_nmos w=4u l=0.13u
xsbqa1  vbp    settle_b gp1 vdd sg13_lv_pmos w=4u l=0.13u

* slice a2
xccna2  rf     gn2    cap_cmim   w=44.7u l=44.7u   $ 3 pF
xccpa2  rf     gp2    cap_cmim   w=44.7u l=44.7u
xrbna2  vbn    gn2    vss rppd   w=0.5u  l=1946u   $ 1 Mohm
xrbpa2  vbp    gp2    vss rppd   w=0.5u  l=1946u
xsbna2  vbn    settle   gn2 vss sg13_lv_nmos w=4u l=0.13u   $ about 10 kohm with its pair
xsbma2  vbn    settle_b gn2 vdd sg13_lv_pmos w=4u l=0.13u
xsbpa2  vbp    settle   gp2 vss sg13_lv_nmos w=4u l=0.13u
xsbqa2  vbp    settle_b gp2 vdd sg13_lv_pmos w=4u l=0.13u

* slice b1
xccnb1  rf     gn3    cap_cmim   w=44.7u l=44.7u   $ 3 pF
xccpb1  rf     gp3    cap_cmim   w=44.7u l=44.7u
xrbnb1  vbn    gn3    vss rppd   w=0.5u  l=1946u   $ 1 Mohm
xrbpb1  vbp    gp3    vss rppd   w=0.5u  l=1946u
xsbnb1  vbn    settle   gn3 vss sg13_lv_nmos w=4u l=0.13u   $ about 10 kohm with its pair
xsbmb1  vbn    settle_b gn3 vdd sg13_lv_pmos w=4u l=0.13u
xsbpb1  vbp    settle   gp3 vss sg13_lv_nmos w=4u l=0.13u
xsbqb1  vbp    settle_b gp3 vdd sg13_lv_pmos w=4u l=0.13u

* slice b2
xccnb2  rf     gn4    cap_cmim   w=44.7u l=44.7u   $ 3 pF
xccpb2  rf     gp4    cap_cmim   w=44.7u l=44.7u
xrbnb2  vbn    gn4    vss rppd   w=0.5u  l=1946u   $ 1 Mohm
xrbpb2  vbp    gp4    vss rppd   w=0.5u  l=1946u
xsbnb2  vbn    settle   gn4 vss sg13_lv_nmos w=4u l=0.13u   $ about 10 kohm with its pair
xsbmb2  vbn    settle_b gn4 vdd sg13_lv_pmos w=4u l=0.13u
xsbpb2  vbp    settle   gp4 vss sg13_lv_nmos w=4u l=0.13u
xsbqb2  vbp    settle_b gp4 vdd sg13_lv_pmos w=4u l=0.13u

* slice b3
xccnb3  rf     gn5    cap_cmim   w=44.7u l=44.7u   $ 3 pF
xccpb3  rf     gp5    cap_cmim   w=44.7u l=44.7u
xrbnb3  vbn    gn5    vss rppd   w=0.5u  l=1946u   $ 1 Mohm
xrbpb3  vbp    gp5    vss rppd   w=0.5u  l=1946u
xsbnb3  vbn    settle   gn5 vss sg13_lv_nmos w=4u l=0.13u   $ about 10 kohm with its pair
xsbmb3  vbn    settle_b gn5 vdd sg13_lv_pmos w=4u l=0.13u
xsbpb3  vbp    settle   gp5 vss sg13_lv_nmos w=4u l=0.13u
xsbqb3  vbp    settle_b gp5 vdd sg13_lv_pmos w=4u l=0.13u

* slice c1
xccnc1  rf     gn6    cap_cmim   w=44.7u l=44.7u   $ 3 pF
xccpc1  rf     gp6    cap_cmim   w=44.7u l=44.7u
xrbnc1  vbn    gn6    vss rppd   w=0.5u  l=1946u   $ 1 Mohm
xrbpc1  vbp    gp6    vss rppd   w=0.5u  l=1946u
xsbnc1  vbn    settle   gn6 vss sg13_lv_nmos w=4u l=0.13u   $ about 10 kohm with its pair
xsbmc1  vbn    settle_b gn6 vdd sg13_lv_pmos w=4u l=0.13u
xsbpc1  vbp    settle   gp6 vss sg13_lv_nmos w=4u l=0.13u
xsbqc1  vbp    settle_b gp6 vdd sg13_lv_pmos w=4u l=0.13u

* slice c2
xccnc2  rf     gn7    cap_cmim   w=44.7u l=44.7u   $ 3 pF
xccpc2  rf     gp7    cap_cmim   w=44.7u l=44.7u
xrbnc2  vbn    gn7    vss rppd   w=0.5u  l=1946u   $ 1 Mohm
xrbpc2  vbp    gp7    vss rppd   w=0.5u  l=1946u
xsbnc2  vbn    settle   gn7 vss sg13_lv_nmos w=4u l=0.13u   $ about 10 kohm with its pair
xsbmc2  vbn    settle_b gn7 vdd sg13_lv_pmos w=4u l=0.13u
xsbpc2  vbp    settle   gp7 vss sg13_lv_nmos w=4u l=0.13u
xsbqc2  vbp    settle_b gp7 vdd sg13_lv_pmos w=4u l=0.13u

.ends slice_bias
