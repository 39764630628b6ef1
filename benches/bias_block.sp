bias_block  bias block testbench
* ---------------------------------------------------------------------------
* bias_block.sp  bias start-up, slice common-mode servo and output currents
* ---------------------------------------------------------------------------

.include corner_tt.spice
.include ../cells/bias.spice

.param vdd=1.2
.csparam vdd_level={vdd}
.options method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supply, reference and settle
* ---------------------------------------------------------------------------

vdd      vdd      vss   dc {vdd} pwl(0 0 200n {vdd})
vddbias  vddb     vss   dc {vdd} pwl(0 0 200n {vdd})
vgnd     vss      0     0
iibias   vdd      ibias 20u
vsettle  settle   vss   dc 0 pwl(0 0 200n {vdd} 1.28u {vdd} 1.30u 0)
vsettleb settle_b vss   dc {vdd} pwl(0 0 1.28u 0 1.30u {vdd})

xbias    ibias settle vcm vbn vbp sense sense ib_lna ib_i ib_q vddb vdd vss bias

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

* The LNA output drives every coupling capacitor. The slice outputs share one
* node, which stands for the capacitor nodes with the common-mode resistance
* of rnet and the TIA feedback (about 175 ohm) to a vcm-level source.
vrf      rf_src   vss   dc 0.52 pwl(0 0 200n 0.52)
rrf      rf_src   rf    20
vbb      bb_ref   vss   dc {vdd/3} pwl(0 0 200n {vdd/3})
rbb      bb       bb_ref 175
cbb      bb       vss   80p

* The servo senses the slice outputs through a loop break: 1 GH and 1 F for
* the loop gain, 1 nH and 1e-18 F otherwise.
lbreak   bb       sense 1n
cbreak   sense    inject 1e-18
vinject  inject   vss   dc 0 ac 1

* Each slice gate has its own 1 Mohm, 3 pF and settle bypass, as in slice_bias.
xrgn0    vbn      gn0      vss        rppd w=0.5u l=1946u
xrgp0    vbp      gp0      vss        rppd w=0.5u l=1946u
xcgn0    rf       gn0                 cap_cmim w=44.7u l=44.7u
xcgp0    rf       gp0                 cap_cmim w=44.7u l=44.7u
xbnn0    vbn      settle   gn0   vss  sg13_lv_nmos w=4u l=0.13u
xbnp0    vbn      settle_b gn0   vdd  sg13_lv_pmos w=4u l=0.13u
xbpn0    vbp      settle   gp0   vss  sg13_lv_nmos w=4u l=0.13u
xbpp0    vbp      settle_b gp0   vdd  sg13_lv_pmos w=4u l=0.13u
xsn0     bb       gn0      vss   vss  sg13_lv_nmos w=64u l=0.2u ng=16
xsp0     bb       gp0      vdd   vdd  sg13_lv_pmos w=48u l=0.2u ng=8

xrgn1    vbn      gn1      vss        rppd w=0.5u l=1946u
xrgp1    vbp      gp1      vss        rppd w=0.5u l=1946u
xcgn1    rf       gn1                 cap_cmim w=44.7u l=44.7u
xcgp1    rf       gp1                 cap_cmim w=44.7u l=44.7u
xbnn1    vbn      settle   gn1   vss  sg13_lv_nmos w=4u l=0.13u
xbnp1    vbn      settle_b gn1   vdd  sg13_lv_pmos w=4u l=0.13u
xbpn1    vbp      settle   gp1   vss  sg13_lv_nmos w=4u l=0.13u
xbpp1    vbp      settle_b gp1   vdd  sg13_lv_pmos w=4u l=0.13u
xsn1     bb       gn1      vss   vss  sg13_lv_nmos w=64u l=0.2u ng=16
xsp1     bb       gp1      vdd   vdd  sg13_lv_pmos w=48u l=0.2u ng=8

xrgn2    vbn      gn2      vss        rppd w=0.5u l=1946u
xrgp2    vbp      gp2      vss        rppd w=0.5u l=1946u
xcgn2    rf       gn2                 cap_cmim w=44.7u l=44.7u
xcgp2    rf       gp2                 cap_cmim w=44.7u l=44.7u
xbnn2    vbn      settle   gn2   vss  sg13_lv_nmos w=4u l=0.13u
xbnp2    vbn      settle_b gn2   vdd  sg13_lv_pmos w=4u l=0.13u
xbpn2    vbp      settle   gp2   vss  sg13_lv_nmos w=4u l=0.13u
xbpp2    vbp      settle_b gp2   vdd  sg13_lv_pmos w=4u l=0.13u
xsn2     bb       gn2      vss   vss  sg13_lv_nmos w=64u l=0.2u ng=16
xsp2     bb       gp2      vdd   vdd  sg13_lv_pmos w=48u l=0.2u ng=8

xrgn3    vbn      gn3      vss        rppd w=0.5u l=1946u
xrgp3    vbp      gp3      vss        rppd w=0.5u l=1946u
xcgn3    rf       gn3                 cap_cmim w=44.7u l=44.7u
xcgp3    rf       gp3                 cap_cmim w=44.7u l=44.7u
xbnn3    vbn      settle   gn3   vss  sg13_lv_nmos w=4u l=0.13u
xbnp3    vbn      settle_b gn3   vdd  sg13_lv_pmos w=4u l=0.13u
xbpn3    vbp      settle   gp3   vss  sg13_lv_nmos w=4u l=0.13u
xbpp3    vbp      settle_b gp3   vdd  sg13_lv_pmos w=4u l=0.13u
xsn3     bb       gn3      vss   vss  sg13_lv_nmos w=64u l=0.2u ng=16
xsp3     bb       gp3      vdd   vdd  sg13_lv_pmos w=48u l=0.2u ng=8

xrgn4    vbn      gn4      vss        rppd w=0.5u l=1946u
xrgp4    vbp      gp4      vss        rppd w=0.5u l=1946u
xcgn4    rf       gn4                 cap_cmim w=44.7u l=44.7u
xcgp4    rf       gp4                 cap_cmim w=44.7u l=44.7u
xbnn4    vbn      settle   gn4   vss  sg13_lv_nmos w=4u l=0.13u
xbnp4    vbn      settle_b gn4   vdd  sg13_lv_pmos w=4u l=0.13u
xbpn4    vbp      settle   gp4   vss  sg13_lv_nmos w=4u l=0.13u
xbpp4    vbp      settle_b gp4   vdd  sg13_lv_pmos w=4u l=0.13u
xsn4     bb       gn4      vss   vss  sg13_lv_nmos w=64u l=0.2u ng=16
xsp4     bb       gp4      vdd   vdd  sg13_lv_pmos w=48u l=0.2u ng=8

xrgn5    vbn      gn5      vss        rppd w=0.5u l=1946u
xrgp5    vbp      gp5      vss        rppd w=0.5u l=1946u
xcgn5    rf       gn5                 cap_cmim w=44.7u l=44.7u
xcgp5    rf       gp5                 cap_cmim w=44.7u l=44.7u
xbnn5    vbn      settle   gn5   vss  sg13_lv_nmos w=4u l=0.13u
xbnp5    vbn      settle_b gn5   vdd  sg13_lv_pmos w=4u l=0.13u
xbpn5    vbp      settle   gp5   vss  sg13_lv_nmos w=4u l=0.13u
xbpp5    vbp      settle_b gp5   vdd  sg13_lv_pmos w=4u l=0.13u
xsn5     bb       gn5      vss   vss  sg13_lv_nmos w=64u l=0.2u ng=16
xsp5     bb       gp5      vdd   vdd  sg13_lv_pmos w=48u l=0.2u ng=8

xrgn6    vbn      gn6      vss        rppd w=0.5u l=1946u
xrgp6    vbp      gp6      vss        rppd w=0.5u l=1946u
xcgn6    rf       gn6                 cap_cmim w=44.7u l=44.7u
xcgp6    rf       gp6                 cap_cmim w=44.7u l=44.7u
xbnn6    vbn      settle   gn6   vss  sg13_lv_nmos w=4u l=0.13u
xbnp6    vbn      settle_b gn6   vdd  sg13_lv_pmos w=4u l=0.13u
xbpn6    vbp      settle   gp6   vss  sg13_lv_nmos w=4u l=0.13u
xbpp6    vbp      settle_b gp6   vdd  sg13_lv_pmos w=4u l=0.13u
xsn6     bb       gn6      vss   vss  sg13_lv_nmos w=64u l=0.2u ng=16
xsp6     bb       gp6      vdd   vdd  sg13_lv_pmos w=48u l=0.2u ng=8

.control
set noaskquit

* operating point, settle low
op
let vcm_final     = v(vcm)
let vbn_final     = v(vbn)
let vbp_final     = v(vbp)
let trim_final    = v(xbias.trim)
let ib_lna_ua     = i(vmlna)*1e6
let ib_i_ua       = i(vmi)*1e6
let ib_q_ua       = i(vmq)*1e6
let bias_power_mw = -i(vddbias)*v(vddb)*1e3
let vbp_leg_ua    = @n.xbias.xpvbp.nsg13_lv_pmos[ids]*1e6
let servo_offset_mv = (v(bb) - v(vcm))*1e3
let slice_ua      = @n.xsn0.nsg13_lv_nmos[ids]*1e6
echo "vcm = $&vcm_final"
echo "vbn = $&vbn_final"
echo "vbp = $&vbp_final"
echo "trim = $&trim_final"
echo "ib_lna_ua = $&ib_lna_ua"
echo "ib_i_ua = $&ib_i_ua"
echo "ib_q_ua = $&ib_q_ua"
echo "bias_power_mw = $&bias_power_mw"
echo "vbp_leg_ua = $&vbp_leg_ua"
echo "servo_offset_mv = $&servo_offset_mv"
echo "slice_ua = $&slice_ua"

* ib_q over the pin range
dc vq 0.4 0.8 0.01
let iq = i(vmq)
let ib_spread_pct = (vecmax(iq) - vecmin(iq))/op1.ib_q_ua*1e8
echo "ib_spread_pct = $&ib_spread_pct"

* servo loop gain, settle low and settle high
alter lbreak = 1e9
alter cbreak = 1
ac dec 40 10 10g
let t     = -v(bb)/v(sense)
let t_db  = db(t)
let t_deg = 180/pi*cph(t)
meas ac m_loop_dc find t_db at=10
meas ac m_servo_ugf when t_db=0 cross=last
meas ac m_servo_phase find t_deg when t_db=0 cross=last
let servo_pm_deg     = 180 + m_servo_phase
let servo_ugf_khz    = m_servo_ugf/1e3
let servo_loop_dc_db = m_loop_dc
echo "servo_pm_deg = $&servo_pm_deg"
echo "servo_ugf_khz = $&servo_ugf_khz"
echo "servo_loop_dc_db = $&servo_loop_dc_db"

alter @vsettle[dc] = $&vdd_level
alter @vsettleb[dc] = 0
ac dec 40 10 10g
let t     = -v(bb)/v(sense)
let t_db  = db(t)
let t_deg = 180/pi*cph(t)
meas ac m_fast_ugf when t_db=0 cross=last
meas ac m_fast_phase find t_deg when t_db=0 cross=last
let servo_settle_pm_deg  = 180 + m_fast_phase
let servo_settle_ugf_mhz = m_fast_ugf/1e6
echo "servo_settle_pm_deg = $&servo_settle_pm_deg"
echo "servo_settle_ugf_mhz = $&servo_settle_ugf_mhz"
alter @vsettle[dc] = 0
alter @vsettleb[dc] = $&vdd_level
alter lbreak = 1e-9
alter cbreak = 1e-18

* start-up: ramp ends at 200 ns, settle falls at 1.28 us
tran 2n 8u 0 2n
let band = 0.01
let late = (abs(v(vcm)-op1.vcm_final) gt band*op1.vcm_final) | (abs(v(vbn)-op1.vbn_final) gt band*op1.vbn_final) | (abs(v(vbp)-op1.vbp_final) gt band*op1.vbp_final) | (abs(v(xbias.trim)-op1.trim_final) gt band*op1.trim_final)
let settle_us = (vecmax(time*late) - 200n)*1e6
echo "settle_us = $&settle_us"
.endc

.end
