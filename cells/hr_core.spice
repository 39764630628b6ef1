* ---------------------------------------------------------------------------
* hr_core.spice  slices, switch sets and baseband capacitors
* ---------------------------------------------------------------------------

* Gates 1 and 2 drive group A, 3 to 5 group B, 6 and 7 group C.
.subckt hr_core gn1 gn2 gn3 gn4 gn5 gn6 gn7 gp1 gp2 gp3 gp4 gp5 gp6 gp7
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 vdd vss

* ---------------------------------------------------------------------------
* Slices, grouped 2:3:2
* ---------------------------------------------------------------------------
* L of 0.2 um for output resistance, because the group's conductance divides
* the current with the 200 ohm node. The NMOS (64u in 16 fingers of 4u)
* runs in moderate inversion for headroom at its drain, which sits at vcm.
xmna1   sa     gn1   vss vss sg13_lv_nmos w=64u l=0.2u ng=16
xmpa1   sa     gp1   vdd vdd sg13_lv_pmos w=48u l=0.2u ng=8
xmna2   sa     gn2   vss vss sg13_lv_nmos w=64u l=0.2u ng=16
xmpa2   sa     gp2   vdd vdd sg13_lv_pmos w=48u l=0.2u ng=8
xmnb1   sb     gn3   vss vss sg13_lv_nmos w=64u l=0.2u ng=16
xmpb1   sb     gp3   vdd vdd sg13_lv_pmos w=48u l=0.2u ng=8
xmnb2   sb     gn4   vss vss sg13_lv_nmos w=64u l=0.2u ng=16
xmpb2   sb     gp4   vdd vdd sg13_lv_pmos w=48u l=0.2u ng=8
xmnb3   sb     gn5   vss vss sg13_lv_nmos w=64u l=0.2u ng=16
xmpb3   sb     gp5   vdd vdd sg13_lv_pmos w=48u l=0.2u ng=8
xmnc1   sc     gn6   vss vss sg13_lv_nmos w=64u l=0.2u ng=16
xmpc1   sc     gp6   vdd vdd sg13_lv_pmos w=48u l=0.2u ng=8
xmnc2   sc     gn7   vss vss sg13_lv_nmos w=64u l=0.2u ng=16
xmpc2   sc     gp7   vdd vdd sg13_lv_pmos w=48u l=0.2u ng=8

* ---------------------------------------------------------------------------
* Switch sets
* ---------------------------------------------------------------------------
* lo[q] closes set A onto node q+1, set B onto node q and set C onto node q-1,
* so node k takes group A in slot k-1, B in slot k and C in slot k+1.
* 72u in 16 fingers of 4.5u: R_on at most 45 ohm at ss_cold with the source
* at vcm and the gate at vdd. 64u gave 44 ohm at a held operating point, and
* the rest is margin for the extracted wiring.
xsa0    sa     lo0   bb1  vss sg13_lv_nmos w=72u l=0.13u ng=16
xsb0    sb     lo0   bb0  vss sg13_lv_nmos w=72u l=0.13u ng=16
xsc0    sc     lo0   bb7  vss sg13_lv_nmos w=72u l=0.13u ng=16
xsa1    sa     lo1   bb2  vss sg13_lv_nmos w=72u l=0.13u ng=16
xsb1    sb     lo1   bb1  vss sg13_lv_nmos w=72u l=0.13u ng=16
xsc1    sc     lo1   bb0  vss sg13_lv_nmos w=72u l=0.13u ng=16
xsa2    sa     lo2   bb3  vss sg13_lv_nmos w=72u l=0.13u ng=16
xsb2    sb     lo2   bb2  vss sg13_lv_nmos w=72u l=0.13u ng=16
xsc2    sc     lo2   bb1  vss sg13_lv_nmos w=72u l=0.13u ng=16
xsa3    sa     lo3   bb4  vss sg13_lv_nmos w=72u l=0.13u ng=16
xsb3    sb     lo3   bb3  vss sg13_lv_nmos w=72u l=0.13u ng=16
xsc3    sc     lo3   bb2  vss sg13_lv_nmos w=72u l=0.13u ng=16
xsa4    sa     lo4   bb5  vss sg13_lv_nmos w=72u l=0.13u ng=16
xsb4    sb     lo4   bb4  vss sg13_lv_nmos w=72u l=0.13u ng=16
xsc4    sc     lo4   bb3  vss sg13_lv_nmos w=72u l=0.13u ng=16
xsa5    sa     lo5   bb6  vss sg13_lv_nmos w=72u l=0.13u ng=16
xsb5    sb     lo5   bb5  vss sg13_lv_nmos w=72u l=0.13u ng=16
xsc5    sc     lo5   bb4  vss sg13_lv_nmos w=72u l=0.13u ng=16
xsa6    sa     lo6   bb7  vss sg13_lv_nmos w=72u l=0.13u ng=16
xsb6    sb     lo6   bb6  vss sg13_lv_nmos w=72u l=0.13u ng=16
xsc6    sc     lo6   bb5  vss sg13_lv_nmos w=72u l=0.13u ng=16
xsa7    sa     lo7   bb0  vss sg13_lv_nmos w=72u l=0.13u ng=16
xsb7    sb     lo7   bb7  vss sg13_lv_nmos w=72u l=0.13u ng=16
xsc7    sc     lo7   bb6  vss sg13_lv_nmos w=72u l=0.13u ng=16

* ---------------------------------------------------------------------------
* Baseband capacitors
* ---------------------------------------------------------------------------
* 10 pF a node in four 2.5 pF units, placed common-centroid in the layout
xcb00    bb0    vss  cap_cmim   w=40.8u l=40.8u
xcb01    bb0    vss  cap_cmim   w=40.8u l=40.8u
xcb02    bb0    vss  cap_cmim   w=40.8u l=40.8u
xcb03    bb0    vss  cap_cmim   w=40.8u l=40.8u
xcb10    bb1    vss  cap_cmim   w=40.8u l=40.8u
xcb11    bb1    vss  cap_cmim   w=40.8u l=40.8u
xcb12    bb1    vss  cap_cmim   w=40.8u l=40.8u
xcb13    bb1    vss  cap_cmim   w=40.8u l=40.8u
xcb20    bb2    vss  cap_cmim   w=40.8u l=40.8u
xcb21    bb2    vss  cap_cmim   w=40.8u l=40.8u
xcb22    bb2    vss  cap_cmim   w=40.8u l=40.8u
xcb23    bb2    vss  cap_cmim   w=40.8u l=40.8u
xcb30    bb3    vss  cap_cmim   w=40.8u l=40.8u
xcb31    bb3    vss  cap_cmim   w=40.8u l=40.8u
xcb32    bb3    vss  cap_cmim   w=40.8u l=40.8u
xcb33    bb3    vss  cap_cmim   w=40.8u l=40.8u
xcb40    bb4    vss  cap_cmim   w=40.8u l=40.8u
xcb41    bb4    vss  cap_cmim   w=40.8u l=40.8u
xcb42    bb4    vss  cap_cmim   w=40.8u l=40.8u
xcb43    bb4    vss  cap_cmim   w=40.8u l=40.8u
xcb50    bb5    vss  cap_cmim   w=40.8u l=40.8u
xcb51    bb5    vss  cap_cmim   w=40.8u l=40.8u
xcb52    bb5    vss  cap_cmim   w=40.8u l=40.8u
xcb53    bb5    vss  cap_cmim   w=40.8u l=40.8u
xcb60    bb6    vss  cap_cmim   w=40.8u l=40.8u
xcb61    bb6    vss  cap_cmim   w=40.8u l=40.8u
xcb62    bb6    vss  cap_cmim   w=40.8u l=40.8u
xcb63    bb6    vss  cap_cmim   w=40.8u l=40.8u
xcb70    bb7    vss  cap_cmim   w=40.8u l=40.8u
xcb71    bb7    vss  cap_cmim   w=40.8u l=40.8u
xcb72    bb7    vss  cap_cmim   w=40.8u l=40.8u
xcb73    bb7    vss  cap_cmim   w=40.8u l=40.8u

.ends hr_core
