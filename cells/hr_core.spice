* ---------------------------------------------------------------------------
* hr_core.spice  slices, switch sets and baseband capacitors
* ---------------------------------------------------------------------------

.subckt hr_core rf vbn vbp settle lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 vdd vss

* ---------------------------------------------------------------------------
* Slice gate coupling and bias
* ---------------------------------------------------------------------------
* 10 pF behind 1 Mohm keeps the bias resistor noise under 25 ohm at the gate
* at 4 MHz. settle shorts the resistors while the bias starts, because the
* 10 us time constant would otherwise outlast the start-up window. The
* bypasses are transmission gates, because an NMOS alone is nearly off at
* ss_cold with its source at vbn.
xwrf    rf     vss  cparasitic c=120f
xsetp   settle_b settle vdd vdd sg13_lv_pmos w=2u l=0.13u
xsetn   settle_b settle vss vss sg13_lv_nmos w=1u l=0.13u

* slice a1
xccna1  rf     gna1  cap_cmim   w=81.6u l=81.6u
xccpa1  rf     gpa1  cap_cmim   w=81.6u l=81.6u
xrbna1  vbn    gna1  vss rppd   w=0.5u  l=1946u
xrbpa1  vbp    gpa1  vss rppd   w=0.5u  l=1946u
xsbna1  vbn    settle   gna1 vss sg13_lv_nmos w=4u l=0.13u   $ about 10 kohm with its pair
xsbma1  vbn    settle_b gna1 vdd sg13_lv_pmos w=4u l=0.13u
xsbpa1  vbp    settle   gpa1 vss sg13_lv_nmos w=4u l=0.13u
xsbqa1  vbp    settle_b gpa1 vdd sg13_lv_pmos w=4u l=0.13u

* slice a2
xccna2  rf     gna2  cap_cmim   w=81.6u l=81.6u
xccpa2  rf     gpa2  cap_cmim   w=81.6u l=81.6u
xrbna2  vbn    gna2  vss rppd   w=0.5u  l=1946u
xrbpa2  vbp    gpa2  vss rppd   w=0.5u  l=1946u
xsbna2  vbn    settle   gna2 vss sg13_lv_nmos w=4u l=0.13u   $ about 10 kohm with its pair
xsbma2  vbn    settle_b gna2 vdd sg13_lv_pmos w=4u l=0.13u
xsbpa2  vbp    settle   gpa2 vss sg13_lv_nmos w=4u l=0.13u
xsbqa2  vbp    settle_b gpa2 vdd sg13_lv_pmos w=4u l=0.13u

* slice b1
xccnb1  rf     gnb1  cap_cmim   w=81.6u l=81.6u
xccpb1  rf     gpb1  cap_cmim   w=81.6u l=81.6u
xrbnb1  vbn    gnb1  vss rppd   w=0.5u  l=1946u
xrbpb1  vbp    gpb1  vss rppd   w=0.5u  l=1946u
xsbnb1  vbn    settle   gnb1 vss sg13_lv_nmos w=4u l=0.13u   $ about 10 kohm with its pair
xsbmb1  vbn    settle_b gnb1 vdd sg13_lv_pmos w=4u l=0.13u
xsbpb1  vbp    settle   gpb1 vss sg13_lv_nmos w=4u l=0.13u
xsbqb1  vbp    settle_b gpb1 vdd sg13_lv_pmos w=4u l=0.13u

* slice b2
xccnb2  rf     gnb2  cap_cmim   w=81.6u l=81.6u
xccpb2  rf     gpb2  cap_cmim   w=81.6u l=81.6u
xrbnb2  vbn    gnb2  vss rppd   w=0.5u  l=1946u
xrbpb2  vbp    gpb2  vss rppd   w=0.5u  l=1946u
xsbnb2  vbn    settle   gnb2 vss sg13_lv_nmos w=4u l=0.13u   $ about 10 kohm with its pair
xsbmb2  vbn    settle_b gnb2 vdd sg13_lv_pmos w=4u l=0.13u
xsbpb2  vbp    settle   gpb2 vss sg13_lv_nmos w=4u l=0.13u
xsbqb2  vbp    settle_b gpb2 vdd sg13_lv_pmos w=4u l=0.13u

* slice b3
xccnb3  rf     gnb3  cap_cmim   w=81.6u l=81.6u
xccpb3  rf     gpb3  cap_cmim   w=81.6u l=81.6u
xrbnb3  vbn    gnb3  vss rppd   w=0.5u  l=1946u
xrbpb3  vbp    gpb3  vss rppd   w=0.5u  l=1946u
xsbnb3  vbn    settle   gnb3 vss sg13_lv_nmos w=4u l=0.13u   $ about 10 kohm with its pair
xsbmb3  vbn    settle_b gnb3 vdd sg13_lv_pmos w=4u l=0.13u
xsbpb3  vbp    settle   gpb3 vss sg13_lv_nmos w=4u l=0.13u
xsbqb3  vbp    settle_b gpb3 vdd sg13_lv_pmos w=4u l=0.13u

* slice c1
xccnc1  rf     gnc1  cap_cmim   w=81.6u l=81.6u
xccpc1  rf     gpc1  cap_cmim   w=81.6u l=81.6u
xrbnc1  vbn    gnc1  vss rppd   w=0.5u  l=1946u
xrbpc1  vbp    gpc1  vss rppd   w=0.5u  l=1946u
xsbnc1  vbn    settle   gnc1 vss sg13_lv_nmos w=4u l=0.13u   $ about 10 kohm with its pair
xsbmc1  vbn    settle_b gnc1 vdd sg13_lv_pmos w=4u l=0.13u
xsbpc1  vbp    settle   gpc1 vss sg13_lv_nmos w=4u l=0.13u
xsbqc1  vbp    settle_b gpc1 vdd sg13_lv_pmos w=4u l=0.13u

* slice c2
xccnc2  rf     gnc2  cap_cmim   w=81.6u l=81.6u
xccpc2  rf     gpc2  cap_cmim   w=81.6u l=81.6u
xrbnc2  vbn    gnc2  vss rppd   w=0.5u  l=1946u
xrbpc2  vbp    gpc2  vss rppd   w=0.5u  l=1946u
xsbnc2  vbn    settle   gnc2 vss sg13_lv_nmos w=4u l=0.13u   $ about 10 kohm with its pair
xsbmc2  vbn    settle_b gnc2 vdd sg13_lv_pmos w=4u l=0.13u
xsbpc2  vbp    settle   gpc2 vss sg13_lv_nmos w=4u l=0.13u
xsbqc2  vbp    settle_b gpc2 vdd sg13_lv_pmos w=4u l=0.13u

* ---------------------------------------------------------------------------
* Slices, grouped 2:3:2
* ---------------------------------------------------------------------------
* Unit: 0.5 mA, gm about 8 mS. L of 0.2 um for output resistance, because
* the group's conductance divides the current with the 200 ohm node.
xmna1   sa     gna1  vss vss sg13_lv_nmos w=16u l=0.2u ng=4
xmpa1   sa     gpa1  vdd vdd sg13_lv_pmos w=48u l=0.2u ng=8
xmna2   sa     gna2  vss vss sg13_lv_nmos w=16u l=0.2u ng=4
xmpa2   sa     gpa2  vdd vdd sg13_lv_pmos w=48u l=0.2u ng=8
xmnb1   sb     gnb1  vss vss sg13_lv_nmos w=16u l=0.2u ng=4
xmpb1   sb     gpb1  vdd vdd sg13_lv_pmos w=48u l=0.2u ng=8
xmnb2   sb     gnb2  vss vss sg13_lv_nmos w=16u l=0.2u ng=4
xmpb2   sb     gpb2  vdd vdd sg13_lv_pmos w=48u l=0.2u ng=8
xmnb3   sb     gnb3  vss vss sg13_lv_nmos w=16u l=0.2u ng=4
xmpb3   sb     gpb3  vdd vdd sg13_lv_pmos w=48u l=0.2u ng=8
xmnc1   sc     gnc1  vss vss sg13_lv_nmos w=16u l=0.2u ng=4
xmpc1   sc     gpc1  vdd vdd sg13_lv_pmos w=48u l=0.2u ng=8
xmnc2   sc     gnc2  vss vss sg13_lv_nmos w=16u l=0.2u ng=4
xmpc2   sc     gpc2  vdd vdd sg13_lv_pmos w=48u l=0.2u ng=8
xwsa    sa     vss  cparasitic c=80f
xwsb    sb     vss  cparasitic c=80f
xwsc    sc     vss  cparasitic c=80f

* ---------------------------------------------------------------------------
* Switch sets
* ---------------------------------------------------------------------------
* lo[q] closes set A onto node q+1, set B onto node q and set C onto node q-1,
* so node k takes group A in slot k-1, B in slot k and C in slot k+1.
xsa0    sa     lo0   bb1  vss sg13_lv_nmos w=40u l=0.13u ng=8
xsb0    sb     lo0   bb0  vss sg13_lv_nmos w=40u l=0.13u ng=8
xsc0    sc     lo0   bb7  vss sg13_lv_nmos w=40u l=0.13u ng=8
xwlo0   lo0   vss  cparasitic c=60f
xsa1    sa     lo1   bb2  vss sg13_lv_nmos w=40u l=0.13u ng=8
xsb1    sb     lo1   bb1  vss sg13_lv_nmos w=40u l=0.13u ng=8
xsc1    sc     lo1   bb0  vss sg13_lv_nmos w=40u l=0.13u ng=8
xwlo1   lo1   vss  cparasitic c=60f
xsa2    sa     lo2   bb3  vss sg13_lv_nmos w=40u l=0.13u ng=8
xsb2    sb     lo2   bb2  vss sg13_lv_nmos w=40u l=0.13u ng=8
xsc2    sc     lo2   bb1  vss sg13_lv_nmos w=40u l=0.13u ng=8
xwlo2   lo2   vss  cparasitic c=60f
xsa3    sa     lo3   bb4  vss sg13_lv_nmos w=40u l=0.13u ng=8
xsb3    sb     lo3   bb3  vss sg13_lv_nmos w=40u l=0.13u ng=8
xsc3    sc     lo3   bb2  vss sg13_lv_nmos w=40u l=0.13u ng=8
xwlo3   lo3   vss  cparasitic c=60f
xsa4    sa     lo4   bb5  vss sg13_lv_nmos w=40u l=0.13u ng=8
xsb4    sb     lo4   bb4  vss sg13_lv_nmos w=40u l=0.13u ng=8
xsc4    sc     lo4   bb3  vss sg13_lv_nmos w=40u l=0.13u ng=8
xwlo4   lo4   vss  cparasitic c=60f
xsa5    sa     lo5   bb6  vss sg13_lv_nmos w=40u l=0.13u ng=8
xsb5    sb     lo5   bb5  vss sg13_lv_nmos w=40u l=0.13u ng=8
xsc5    sc     lo5   bb4  vss sg13_lv_nmos w=40u l=0.13u ng=8
xwlo5   lo5   vss  cparasitic c=60f
xsa6    sa     lo6   bb7  vss sg13_lv_nmos w=40u l=0.13u ng=8
xsb6    sb     lo6   bb6  vss sg13_lv_nmos w=40u l=0.13u ng=8
xsc6    sc     lo6   bb5  vss sg13_lv_nmos w=40u l=0.13u ng=8
xwlo6   lo6   vss  cparasitic c=60f
xsa7    sa     lo7   bb0  vss sg13_lv_nmos w=40u l=0.13u ng=8
xsb7    sb     lo7   bb7  vss sg13_lv_nmos w=40u l=0.13u ng=8
xsc7    sc     lo7   bb6  vss sg13_lv_nmos w=40u l=0.13u ng=8
xwlo7   lo7   vss  cparasitic c=60f

* ---------------------------------------------------------------------------
* Baseband capacitors
* ---------------------------------------------------------------------------
* 10 pF a node in four 2.5 pF units, placed common-centroid in the layout
xcb00    bb0    vss  cap_cmim   w=40.8u l=40.8u
xcb01    bb0    vss  cap_cmim   w=40.8u l=40.8u
xcb02    bb0    vss  cap_cmim   w=40.8u l=40.8u
xcb03    bb0    vss  cap_cmim   w=40.8u l=40.8u
xwbb0   bb0    vss  cparasitic c=50f
xcb10    bb1    vss  cap_cmim   w=40.8u l=40.8u
xcb11    bb1    vss  cap_cmim   w=40.8u l=40.8u
xcb12    bb1    vss  cap_cmim   w=40.8u l=40.8u
xcb13    bb1    vss  cap_cmim   w=40.8u l=40.8u
xwbb1   bb1    vss  cparasitic c=50f
xcb20    bb2    vss  cap_cmim   w=40.8u l=40.8u
xcb21    bb2    vss  cap_cmim   w=40.8u l=40.8u
xcb22    bb2    vss  cap_cmim   w=40.8u l=40.8u
xcb23    bb2    vss  cap_cmim   w=40.8u l=40.8u
xwbb2   bb2    vss  cparasitic c=50f
xcb30    bb3    vss  cap_cmim   w=40.8u l=40.8u
xcb31    bb3    vss  cap_cmim   w=40.8u l=40.8u
xcb32    bb3    vss  cap_cmim   w=40.8u l=40.8u
xcb33    bb3    vss  cap_cmim   w=40.8u l=40.8u
xwbb3   bb3    vss  cparasitic c=50f
xcb40    bb4    vss  cap_cmim   w=40.8u l=40.8u
xcb41    bb4    vss  cap_cmim   w=40.8u l=40.8u
xcb42    bb4    vss  cap_cmim   w=40.8u l=40.8u
xcb43    bb4    vss  cap_cmim   w=40.8u l=40.8u
xwbb4   bb4    vss  cparasitic c=50f
xcb50    bb5    vss  cap_cmim   w=40.8u l=40.8u
xcb51    bb5    vss  cap_cmim   w=40.8u l=40.8u
xcb52    bb5    vss  cap_cmim   w=40.8u l=40.8u
xcb53    bb5    vss  cap_cmim   w=40.8u l=40.8u
xwbb5   bb5    vss  cparasitic c=50f
xcb60    bb6    vss  cap_cmim   w=40.8u l=40.8u
xcb61    bb6    vss  cap_cmim   w=40.8u l=40.8u
xcb62    bb6    vss  cap_cmim   w=40.8u l=40.8u
xcb63    bb6    vss  cap_cmim   w=40.8u l=40.8u
xwbb6   bb6    vss  cparasitic c=50f
xcb70    bb7    vss  cap_cmim   w=40.8u l=40.8u
xcb71    bb7    vss  cap_cmim   w=40.8u l=40.8u
xcb72    bb7    vss  cap_cmim   w=40.8u l=40.8u
xcb73    bb7    vss  cap_cmim   w=40.8u l=40.8u
xwbb7   bb7    vss  cparasitic c=50f

.ends hr_core
