lna_block  LNA block testbench
* ---------------------------------------------------------------------------
* lna_block.sp  LNA gain, match, noise and loop with its bias
* ---------------------------------------------------------------------------

.include corner_tt.spice
.include ../cells/lna.spice
.include ../cells/bias.spice

.param vdd=1.2
.options method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

* The ramp and the settle pulse act in the transient only, so every small-signal
* run sees settle low.
vddlna   vdd_lna  0        dc {vdd} pwl(0 0 200n {vdd})
vddbias  vdd_bias 0        dc {vdd} pwl(0 0 200n {vdd})
iibias   vdd_bias ibias    20u
vsettle  settle   0        dc 0 pwl(0 0 200n {vdd} 1.28u {vdd} 1.30u 0)

* vbp drives nothing here, so the slice common-mode servo senses vcm itself.
xbias    ibias settle vcm vbn vbp vcm vcm ib_lna ib_i ib_q vdd_bias vdd_bias 0 bias
xdi      ib_i     ib_i     0    0  sg13_lv_nmos w=2u l=1u ng=2
xdq      ib_q     ib_q     0    0  sg13_lv_nmos w=2u l=1u ng=2

* ---------------------------------------------------------------------------
* RF source, board capacitor and input probe
* ---------------------------------------------------------------------------

vs       src      tone_a   dc 0 ac 1
rsource  src      board    50
xcboard  board    probe    cap_cmim w=1211u l=1211u
vprobe   probe    rf_in    0

* Two-tone sources, silent until the two-tone runs set their amplitudes
vtone_lo tone_a   tone_b   dc 0 sin(0 0 312e6)
vtone_hi tone_b   0        dc 0 sin(0 0 318e6)

* ---------------------------------------------------------------------------
* LNA and slice load
* ---------------------------------------------------------------------------

xlna     rf_in rf_out ib_lna settle vdd_lna 0 lna
* 1.8 pF stands for the fourteen slice gates behind their 3 pF couplings.
xcload   rf_out   0        cap_cmim w=34.64u l=34.64u
xwload   rf_out   0        cparasitic c=100f

* Return ratio of the stage transconductances: 1 A into rf_out, T = 1/(1 - gm_n v(rf_in) - gm_p v(gate_p)) - 1.
itest    0        rf_out   dc 0 ac 0

.control
set noaskquit

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------

op
let lna_current_ma = -i(vddlna)*1e3
let lna_power_mw   = -i(vddlna)*v(vdd_lna)*1e3
let rf_dc          = v(rf_out)
let rf_in_dc       = v(rf_in)
let gate_p_dc      = v(xlna.gate_p)
let load_ac_dc     = v(xlna.load_ac)
let bias_p_dc      = v(xlna.bias_p)
let nb_dc          = v(xlna.nb)
let pb_dc          = v(xlna.pb)
let src_dc         = v(xlna.src)
let gm_n           = @n.xlna.xmn.nsg13_lv_nmos[gm]
let gm_p           = @n.xlna.xmp.nsg13_lv_pmos[gm]
let lna_gm_ms      = (gm_n + gm_p)*1e3
let lna_vgt_n      = @n.xlna.xmn.nsg13_lv_nmos[vgt]
let lna_vgt_p      = @n.xlna.xmp.nsg13_lv_pmos[vgt]
let lna_overdrive  = lna_vgt_n + lna_vgt_p
echo "lna_current_ma = $&lna_current_ma"
echo "lna_power_mw = $&lna_power_mw"
echo "rf_dc = $&rf_dc"
echo "lna_gm_ms = $&lna_gm_ms"
echo "lna_vgt_n = $&lna_vgt_n"
echo "lna_vgt_p = $&lna_vgt_p"
echo "lna_overdrive = $&lna_overdrive"

* ---------------------------------------------------------------------------
* Gain, match and bandwidth
* ---------------------------------------------------------------------------

ac dec 40 10meg 30g
let zin    = v(rf_in)/i(vprobe)
let s11    = db((zin - 50)/(zin + 50))
let gain   = db(v(rf_out)/v(rf_in))
let source = db(v(rf_out)/v(src))
meas ac m_gain_100 find gain at=100e6
meas ac m_gain_300 find gain at=300e6
meas ac m_source_300 find source at=300e6
meas ac m_s11_worst max s11 from=50e6 to=1.5e9
meas ac m_s11_band max s11 from=50e6 to=312e6
meas ac m_s11_312 find s11 at=312e6
let gain_drop   = gain - m_gain_300
let source_drop = source - m_source_300
meas ac m_bw when gain_drop=-3 cross=last
meas ac m_bw_source when source_drop=-3 cross=last
let lna_gain_100_db   = m_gain_100
let lna_gain_300_db   = m_gain_300
let lna_gain_db       = min(m_gain_100, m_gain_300)
let s11_worst_db      = m_s11_worst
let s11_band_db       = max(m_s11_band, m_s11_312)
let lna_bw_ghz        = m_bw/1e9
let lna_bw_source_ghz = m_bw_source/1e9
echo "lna_gain_db = $&lna_gain_db"
echo "lna_gain_100_db = $&lna_gain_100_db"
echo "lna_gain_300_db = $&lna_gain_300_db"
echo "s11_worst_db = $&s11_worst_db"
echo "s11_band_db = $&s11_band_db"
echo "lna_bw_ghz = $&lna_bw_ghz"
echo "lna_bw_source_ghz = $&lna_bw_source_ghz"

* ---------------------------------------------------------------------------
* Noise figure, ratio of total to source output noise in a 200 kHz band
* ---------------------------------------------------------------------------

noise v(rf_out) vs lin 2 99.9meg 100.1meg 1
let lna_nf_100_db = 20*log10(onoise_total/onoise_total_rsource)
noise v(rf_out) vs lin 2 299.9meg 300.1meg 1
let lna_nf_300_db = 20*log10(onoise_total/onoise_total_rsource)
let lna_nf_db = max(noise2.lna_nf_100_db, lna_nf_300_db)
echo "lna_nf_db = $&lna_nf_db"
echo "lna_nf_100_db = $&noise2.lna_nf_100_db"
echo "lna_nf_300_db = $&lna_nf_300_db"

* ---------------------------------------------------------------------------
* Feedback loop
* ---------------------------------------------------------------------------

alter @vs[acmag] = 0
alter @itest[acmag] = 1
ac dec 40 100k 30g
let t     = 1/(1 - op1.gm_n*v(rf_in) - op1.gm_p*v(xlna.gate_p)) - 1
let t_db  = db(t)
let t_deg = 180/pi*cph(t)
meas ac m_lna_ugf when t_db=0 cross=last
meas ac m_lna_phase find t_deg when t_db=0 cross=last
let lna_pm_deg = 180 + m_lna_phase
echo "lna_pm_deg = $&lna_pm_deg"

* Output impedance at the tone spacing, with the source and board capacitor
let zout_mag = mag(v(rf_out))
meas ac m_zout_6m find zout_mag at=6e6
let lna_zout_6m_ohm = m_zout_6m
echo "lna_zout_6m_ohm = $&lna_zout_6m_ohm"

* ---------------------------------------------------------------------------
* Start-up: ramp ends at 200 ns, settle falls at 1.28 us
* ---------------------------------------------------------------------------

alter @itest[acmag] = 0
tran 2n 4u 0 2n
let late = (abs(v(rf_out)-op1.rf_dc) gt 0.01*op1.rf_dc) | (abs(v(rf_in)-op1.rf_in_dc) gt 0.01*op1.rf_in_dc)
let late = late | (abs(v(xlna.gate_p)-op1.gate_p_dc) gt 0.01*op1.gate_p_dc)
let late = late | (abs(v(xlna.load_ac)-op1.load_ac_dc) gt 0.01*op1.load_ac_dc)
let late = late | (abs(v(xlna.bias_p)-op1.bias_p_dc) gt 0.01*op1.bias_p_dc)
let late = late | (abs(v(xlna.nb)-op1.nb_dc) gt 0.01*op1.nb_dc)
let late = late | (abs(v(xlna.pb)-op1.pb_dc) gt 0.01*op1.pb_dc)
let late = late | (abs(v(xlna.src)-op1.src_dc) gt 0.01*op1.src_dc)
let late = late | (abs(-i(vddlna)*1e3-op1.lna_current_ma) gt 0.01*op1.lna_current_ma)
let lna_settle_us = (vecmax(time*late) - 200n)*1e6
echo "lna_settle_us = $&lna_settle_us"

* ---------------------------------------------------------------------------
* Two tones at 312 and 318 MHz, steady supply and settle low
* ---------------------------------------------------------------------------

* Each run starts from the operating point and steps at exactly 1/4000 of the
* 6 MHz period, so a window of 4000 points holds every tone and product on its
* own bin. The window opens 1.5 us in, and again 1 ns later. Earlier windows
* are not settled: the tones' DC shift still moves the PMOS gate bias (0.6 us),
* and a gain change of 1e-4 across the window leaks as much into the product
* bins next to the tones as the products themselves.
let vdd_dc = op1.vdd_lna
alter @vddlna[pwl]  = [ 0 $&vdd_dc 1 $&vdd_dc ]
alter @vddbias[pwl] = [ 0 $&vdd_dc 1 $&vdd_dc ]
alter @vsettle[pwl] = [ 0 0 1 0 ]
option reltol=1e-6 vntol=1e-10 abstol=1e-15 trtol=1000
let step  = 1/6e6/4000
let first = 36000
let stop  = (first + 4040)*step
set first = "$&first"
set stop  = "$&stop"

foreach level 40 46
    let vtone = 6.325e-3*10^((40 - $level)/20)
    alter @vtone_lo[sin] = [ 0 $&vtone 312e6 ]
    alter @vtone_hi[sin] = [ 0 $&vtone 318e6 ]
    tran 41.6666666666667p $stop 0 41.6666666666667p
    let step = 1/6e6/4000
    let dt   = time[1,length(time)-1] - time[0,length(time)-2]
    foreach shift 0 24
        let inside = (time gt ($first + $shift - 0.5)*step) & (time lt ($first + $shift + 3999.5)*step)
        let count  = mean(inside)
        let spread = vecmax(abs(inside[1,length(time)-1]*(dt/step - 1))) + abs(count*length(time) - 4000)
        set spread_{$level}_{$shift} = "$&spread"
        let vmean = mean(inside*v(rf_out))/count
        let rest  = inside*(v(rf_out) - vmean)
        foreach freq 6e6 306e6 312e6 318e6 324e6
            let re  = 2*mean(rest*cos(2*pi*$freq*time))/count
            let im  = 2*mean(rest*sin(2*pi*$freq*time))/count
            let amp = sqrt(re^2 + im^2)
            set amp_{$level}_{$shift}_{$freq} = "$&amp"
        end
    end
end

* Intercepts against the nearer tone, at -40 dBm, then 1 ns later and at -46 dBm
let iip3_lo       = -40 + 10*log10($amp_40_0_312e6/$amp_40_0_306e6)
let iip3_hi       = -40 + 10*log10($amp_40_0_318e6/$amp_40_0_324e6)
let iip3_lo_shift = -40 + 10*log10($amp_40_24_312e6/$amp_40_24_306e6)
let iip3_hi_shift = -40 + 10*log10($amp_40_24_318e6/$amp_40_24_324e6)
let lna_iip3_lo_dbm   = iip3_lo
let lna_iip3_hi_dbm   = iip3_hi
let lna_iip3_dbm      = min(iip3_lo, iip3_hi)
let lna_iip3_shift_db = max(abs(iip3_lo_shift - iip3_lo), abs(iip3_hi_shift - iip3_hi))
let lna_im3_slope_lo  = 20*log10($amp_40_0_306e6/$amp_46_0_306e6)/6
let lna_im3_slope_hi  = 20*log10($amp_40_0_324e6/$amp_46_0_324e6)/6
let lna_tone_out_mv   = 1e3*$amp_40_0_312e6
let lna_im2_6m_mv     = 1e3*$amp_40_0_6e6
let lna_tone_step_error = max(max($spread_40_0, $spread_40_24), max($spread_46_0, $spread_46_24))
echo "lna_iip3_dbm = $&lna_iip3_dbm"
echo "lna_iip3_lo_dbm = $&lna_iip3_lo_dbm"
echo "lna_iip3_hi_dbm = $&lna_iip3_hi_dbm"
echo "lna_iip3_shift_db = $&lna_iip3_shift_db"
echo "lna_im3_slope_lo = $&lna_im3_slope_lo"
echo "lna_im3_slope_hi = $&lna_im3_slope_hi"
echo "lna_tone_out_mv = $&lna_tone_out_mv"
echo "lna_im2_6m_mv = $&lna_im2_6m_mv"
echo "lna_tone_step_error = $&lna_tone_step_error"
.endc

.end
