* hr_core_extracted.spice  hand-written stand-in for an extracted hr_core
* Device names and parasitic capacitors as a layout extraction writes them,
* one device of each kind.
.subckt hr_core gn1 gn4 gp4 lo2 bb2 bb3 vdd vss
X0 sa gn1 vss vss sg13_lv_nmos w=16u l=0.2u ng=4
X3 sb gp4 vdd vdd sg13_lv_pmos w=48u l=0.2u ng=8
X4 sa lo2 bb3 vss sg13_lv_nmos
+ w=40u l=0.13u ng=8
X5 vss vss vss vss sg13_lv_nmos w=16u l=0.2u ng=4
X6 bb2 vss cap_cmim w=40.8u l=40.8u
C0 lo2 vss 12.3f
C1 sa bb3 0.4f
.ends
