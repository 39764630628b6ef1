* ---------------------------------------------------------------------------
* fingers_extracted.spice  hand-written stand-in for an extraction
* ---------------------------------------------------------------------------
.subckt core gn1 lo0 bb1 vdd vss
X0 sa gn1 vss vss sg13_lv_nmos ad=1p pd=6u as=2p ps=8u w=4u l=0.2u pre_layout=0
X1 vss gn1 sa vss sg13_lv_nmos ad=3p pd=10u as=0 ps=0 w=4u l=0.2u pre_layout=0
X2 sa lo0 bb1 vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u
+ w=5u l=0.13u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.45456n ps=2.46938m w=5u l=0.13u pre_layout=0
X4 vdd vdd vdd vdd sg13_lv_pmos ad=1.14p pd=6.38u as=0 ps=0 w=6u l=0.2u pre_layout=0
X5 bb1 vss cap_cmim l=40.8u w=40.8u
Cw0 lo0 vss 1.2e-14
Cw1 sa bb1 3.4e-16
.ends core
