bias_block  bias block testbench
* ---------------------------------------------------------------------------
* bias_block.sp  bias start-up, servo loop and output currents
* ---------------------------------------------------------------------------

.include corner_tt.spice
.include ../cells/bias.spice

.param vdd=1.2
.options method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supply, reference and settle
* ---------------------------------------------------------------------------

vdd      vdd      vss   dc {vdd} pwl(0 0 200n {vdd})
vddbias  vddb     vss   dc {vdd} pwl(0 0 200n {vdd})
vgnd     vss      0     0
iibias   vdd      ibias 20u
vsettle  settle   vss   dc 0 pwl(0 0 200n {vdd} 1.28u {vdd} 1.30u 0)
vsettleb settle_b vss   dc {vdd} pwl(0 0 200n {vdd} 1.28u {vdd} 1.30u {vdd})

xbias    ibias settle vcm vbn vbp ib_lna ib_i ib_q vddb vss bias

* ---------------------------------------------------------------------------
* Current loads
* ---------------------------------------------------------------------------

* ib_lna and ib_i end in the diodes of their blocks. ib_q is held by a source
* so that the same deck can sweep it over the pin range.
vmlna    ib_lna   lna_d 0
xdlna    lna_d    lna_d vss  vss  sg13_lv_nmos w=2u l=1u ng=2
vmi      ib_i     i_d   0
xdi      i_d      i_d   vss  vss  sg13_lv_nmos w=2u l=1u ng=2
vmq      ib_q     q_d   0
vq       q_d      vss   dc 0.6 pwl(0 0 200n 0.6)

* ---------------------------------------------------------------------------
* Slice gate loads
* ---------------------------------------------------------------------------

* The LNA output drives every coupling capacitor. The slice outputs sit at a
* vcm-level node, as the capacitor nodes do in the core.
vrf      rf_src   vss   dc 0.52 pwl(0 0 200n 0.52)
rrf      rf_src   rf    20
vbb      bb       vss   dc {vdd/3} pwl(0 0 200n {vdd/3})

* Each slice gate has its own 1 Mohm, 10 pF and settle bypass, as in the core.
xrgn0    vbn      gn0      vss        rppd w=1u l=3846u
xrgp0    vbp      gp0      vss        rppd w=1u l=3846u
xcgn0    rf       gn0                 cap_cmim w=81.6u l=81.6u
xcgp0    rf       gp0                 cap_cmim w=81.6u l=81.6u
xbnn0    vbn      settle   gn0   vss  sg13_lv_nmos w=2u l=0.13u
xbnp0    vbn      settle_b gn0   vdd  sg13_lv_pmos w=2u l=0.13u
xbpn0    vbp      settle   gp0   vss  sg13_lv_nmos w=2u l=0.13u
xbpp0    vbp      settle_b gp0   vdd  sg13_lv_pmos w=2u l=0.13u
xsn0     bb       gn0      vss   vss  sg13_lv_nmos w=16u l=0.2u ng=4
xsp0     bb       gp0      vdd   vdd  sg13_lv_pmos w=48u l=0.2u ng=8

xrgn1    vbn      gn1      vss        rppd w=1u l=3846u
xrgp1    vbp      gp1      vss        rppd w=1u l=3846u
xcgn1    rf       gn1                 cap_cmim w=81.6u l=81.6u
xcgp1    rf       gp1                 cap_cmim w=81.6u l=81.6u
xbnn1    vbn      settle   gn1   vss  sg13_lv_nmos w=2u l=0.13u
xbnp1    vbn      settle_b gn1   vdd  sg13_lv_pmos w=2u l=0.13u
xbpn1    vbp      settle   gp1   vss  sg13_lv_nmos w=2u l=0.13u
xbpp1    vbp      settle_b gp1   vdd  sg13_lv_pmos w=2u l=0.13u
xsn1     bb       gn1      vss   vss  sg13_lv_nmos w=16u l=0.2u ng=4
xsp1     bb       gp1      vdd   vdd  sg13_lv_pmos w=48u l=0.2u ng=8

xrgn2    vbn      gn2      vss        rppd w=1u l=3846u
xrgp2    vbp      gp2      vss        rppd w=1u l=3846u
xcgn2    rf       gn2                 cap_cmim w=81.6u l=81.6u
xcgp2    rf       gp2                 cap_cmim w=81.6u l=81.6u
xbnn2    vbn      settle   gn2   vss  sg13_lv_nmos w=2u l=0.13u
xbnp2    vbn      settle_b gn2   vdd  sg13_lv_pmos w=2u l=0.13u
xbpn2    vbp      settle   gp2   vss  sg13_lv_nmos w=2u l=0.13u
xbpp2    vbp      settle_b gp2   vdd  sg13_lv_pmos w=2u l=0.13u
xsn2     bb       gn2      vss   vss  sg13_lv_nmos w=16u l=0.2u ng=4
xsp2     bb       gp2      vdd   vdd  sg13_lv_pmos w=48u l=0.2u ng=8

xrgn3    vbn      gn3      vss        rppd w=1u l=3846u
xrgp3    vbp      gp3      vss        rppd w=1u l=3846u
xcgn3    rf       gn3                 cap_cmim w=81.6u l=81.6u
xcgp3    rf       gp3                 cap_cmim w=81.6u l=81.6u
xbnn3    vbn      settle   gn3   vss  sg13_lv_nmos w=2u l=0.13u
xbnp3    vbn      settle_b gn3   vdd  sg13_lv_pmos w=2u l=0.13u
xbpn3    vbp      settle   gp3   vss  sg13_lv_nmos w=2u l=0.13u
xbpp3    vbp      settle_b gp3   vdd  sg13_lv_pmos w=2u l=0.13u
xsn3     bb       gn3      vss   vss  sg13_lv_nmos w=16u l=0.2u ng=4
xsp3     bb       gp3      vdd   vdd  sg13_lv_pmos w=48u l=0.2u ng=8

xrgn4    vbn      gn4      vss        rppd w=1u l=3846u
xrgp4    vbp      gp4      vss        rppd w=1u l=3846u
xcgn4    rf       gn4                 cap_cmim w=81.6u l=81.6u
xcgp4    rf       gp4                 cap_cmim w=81.6u l=81.6u
xbnn4    vbn      settle   gn4   vss  sg13_lv_nmos w=2u l=0.13u
xbnp4    vbn      settle_b gn4   vdd  sg13_lv_pmos w=2u l=0.13u
xbpn4    vbp      settle   gp4   vss  sg13_lv_nmos w=2u l=0.13u
xbpp4    vbp      settle_b gp4   vdd  sg13_lv_pmos w=2u l=0.13u
xsn4     bb       gn4      vss   vss  sg13_lv_nmos w=16u l=0.2u ng=4
xsp4     bb       gp4      vdd   vdd  sg13_lv_pmos w=48u l=0.2u ng=8

xrgn5    vbn      gn5      vss        rppd w=1u l=3846u
xrgp5    vbp      gp5      vss        rppd w=1u l=3846u
xcgn5    rf       gn5                 cap_cmim w=81.6u l=81.6u
xcgp5    rf       gp5                 cap_cmim w=81.6u l=81.6u
xbnn5    vbn      settle   gn5   vss  sg13_lv_nmos w=2u l=0.13u
xbnp5    vbn      settle_b gn5   vdd  sg13_lv_pmos w=2u l=0.13u
xbpn5    vbp      settle   gp5   vss  sg13_lv_nmos w=2u l=0.13u
xbpp5    vbp      settle_b gp5   vdd  sg13_lv_pmos w=2u l=0.13u
xsn5     bb       gn5      vss   vss  sg13_lv_nmos w=16u l=0.2u ng=4
xsp5     bb       gp5      vdd   vdd  sg13_lv_pmos w=48u l=0.2u ng=8

xrgn6    vbn      gn6      vss        rppd w=1u l=3846u
xrgp6    vbp      gp6      vss        rppd w=1u l=3846u
xcgn6    rf       gn6                 cap_cmim w=81.6u l=81.6u
xcgp6    rf       gp6                 cap_cmim w=81.6u l=81.6u
xbnn6    vbn      settle   gn6   vss  sg13_lv_nmos w=2u l=0.13u
xbnp6    vbn      settle_b gn6   vdd  sg13_lv_pmos w=2u l=0.13u
xbpn6    vbp      settle   gp6   vss  sg13_lv_nmos w=2u l=0.13u
xbpp6    vbp      settle_b gp6   vdd  sg13_lv_pmos w=2u l=0.13u
xsn6     bb       gn6      vss   vss  sg13_lv_nmos w=16u l=0.2u ng=4
xsp6     bb       gp6      vdd   vdd  sg13_lv_pmos w=48u l=0.2u ng=8

* ---------------------------------------------------------------------------
* Loop-gain probes
* ---------------------------------------------------------------------------

* Blackman at vbp: T = Z_open/Z_closed - 1, Z_open taken with rep_out held by chold = 1 F.
iinj     vss      vbp   dc 0 ac 1
chold    xbias.rep_out vss 1e-18

.control
set noaskquit

* operating point, settle low
op
let vcm_final     = v(vcm)
let vbn_final     = v(vbn)
let vbp_final     = v(vbp)
let ib_lna_ua     = i(vmlna)*1e6
let ib_i_ua       = i(vmi)*1e6
let ib_q_ua       = i(vmq)*1e6
let bias_power_mw = -i(vddbias)*v(vddb)*1e3
let rep_offset_mv = (v(xbias.rep_out) - v(vcm))*1e3
let slice_ua      = @n.xsn0.nsg13_lv_nmos[ids]*1e6
echo "vcm = $&vcm_final"
echo "vbn = $&vbn_final"
echo "vbp = $&vbp_final"
echo "ib_lna_ua = $&ib_lna_ua"
echo "ib_i_ua = $&ib_i_ua"
echo "ib_q_ua = $&ib_q_ua"
echo "bias_power_mw = $&bias_power_mw"
echo "rep_offset_mv = $&rep_offset_mv"
echo "slice_ua = $&slice_ua"

* ib_q over the pin range
dc vq 0.4 0.8 0.01
let iq = i(vmq)
let ib_spread_pct = (vecmax(iq) - vecmin(iq))/op1.ib_q_ua*1e8
echo "ib_spread_pct = $&ib_spread_pct"

* servo loop gain
ac dec 40 1k 10g
let z_closed = v(vbp)
alter chold = 1
ac dec 40 1k 10g
let t     = v(vbp)/ac1.z_closed - 1
let t_db  = db(t)
let t_deg = 180/pi*cph(t)
meas ac m_loop_dc find t_db at=1e3
meas ac m_servo_ugf when t_db=0 cross=last
meas ac m_servo_phase find t_deg when t_db=0 cross=last
let servo_pm_deg     = 180 + m_servo_phase
let servo_ugf_mhz    = m_servo_ugf/1e6
let servo_loop_dc_db = m_loop_dc
echo "servo_pm_deg = $&servo_pm_deg"
echo "servo_ugf_mhz = $&servo_ugf_mhz"
echo "servo_loop_dc_db = $&servo_loop_dc_db"
alter chold = 1e-18

* start-up: ramp ends at 200 ns, settle falls at 1.28 us
tran 2n 5u 0 2n
let band = 0.01
let late = (abs(v(vcm)-op1.vcm_final) gt band*op1.vcm_final) | (abs(v(vbn)-op1.vbn_final) gt band*op1.vbn_final) | (abs(v(vbp)-op1.vbp_final) gt band*op1.vbp_final)
let settle_us = (vecmax(time*late) - 200n)*1e6
echo "settle_us = $&settle_us"
.endc

.end
