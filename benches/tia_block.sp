tia block bench
* ---------------------------------------------------------------------------
* tia_block.sp  tia with its source network and rated load
* ---------------------------------------------------------------------------
.include corner_tt.spice
.include ../cells/tia.spice
.include ../cells/rnet.spice

.param vdd=1.2

* ---------------------------------------------------------------------------
* supply, bias and references
* ---------------------------------------------------------------------------
vdd         vdd    0      {vdd}
ibias       vdd    ib     dc 20u
xr_vcm_1    vdd    vcm_1  0      rppd w=1u l=76u
xr_vcm_2    vcm_1  vcm    0      rppd w=1u l=76u
xr_vcm_3    vcm    0      0      rppd w=1u l=76u
* Slice output level behind the 700 ohm source resistance.
vlevel      level  0      {vdd/3}
vsettle     settle 0      0

* ---------------------------------------------------------------------------
* source network, one per input
* ---------------------------------------------------------------------------
xrs_p       sum_p  node_p 0      rppd w=4u l=2.81u
xcs_p       node_p 0      cap_cmim w=141.4u l=141.4u
xrl_p       sum_p  level  0      rppd w=2u l=5.15u
xws_p       sum_p  0      cparasitic c=0.5p
xrs_n       sum_n  node_n 0      rppd w=4u l=2.81u
xcs_n       node_n 0      cap_cmim w=141.4u l=141.4u
xrl_n       sum_n  level  0      rppd w=2u l=5.15u
xws_n       sum_n  0      cparasitic c=0.5p

* ---------------------------------------------------------------------------
* rated load
* ---------------------------------------------------------------------------
cload_p     out_p  0      2p
cload_n     out_n  0      2p
rload_p     out_p  level  10k
rload_n     out_n  level  10k

* ---------------------------------------------------------------------------
* device under test
* ---------------------------------------------------------------------------
xtia        sum_p  sum_n  out_p  out_n  vcm  ib  settle  vdd  vss_tia  tia
vmeter      vss_tia 0     0

* ---------------------------------------------------------------------------
* loop-gain injection
* ---------------------------------------------------------------------------
* Loop gain without a break: inject current at the loop's two ends (x, y) in turn, T = z12 (z12 - z21) / (z11 z22 - z12^2).
idm_x_p     0      sum_p  dc 0 ac 0
idm_x_n     sum_n  0      dc 0 ac 0
idm_y_p     0      out_p  dc 0 ac 0
idm_y_n     out_n  0      dc 0 ac 0
icm_x       0      xtia.cm_sense dc 0 ac 0
icm_y_p     0      out_p  dc 0 ac 0
icm_y_n     0      out_n  dc 0 ac 0

* ---------------------------------------------------------------------------
* two-tone fixture
* ---------------------------------------------------------------------------
* Both TIAs behind the summing network, as in the chain with every switch
* open. Each node carries its 10 pF and nothing else of the core, so the
* junctions of the open switches are left out. The tones enter node 0 and
* leave node 4. The pair has its own vcm divider, because gates added on vcm
* move the common-mode margin read above.
xcb0        bb0    0      cap_cmim w=81.6u l=81.6u
xcb1        bb1    0      cap_cmim w=81.6u l=81.6u
xcb2        bb2    0      cap_cmim w=81.6u l=81.6u
xcb3        bb3    0      cap_cmim w=81.6u l=81.6u
xcb4        bb4    0      cap_cmim w=81.6u l=81.6u
xcb5        bb5    0      cap_cmim w=81.6u l=81.6u
xcb6        bb6    0      cap_cmim w=81.6u l=81.6u
xcb7        bb7    0      cap_cmim w=81.6u l=81.6u
xrnet       bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 sum_ip sum_in sum_qp sum_qn tie15 tie37 0 rnet
xr_pair_1   vdd    vcmp_1 0      rppd w=1u l=76u
xr_pair_2   vcmp_1 vcm_pair 0    rppd w=1u l=76u
xr_pair_3   vcm_pair 0    0      rppd w=1u l=76u
ibias_i     vdd    ib_i   dc 20u
ibias_q     vdd    ib_q   dc 20u
xtia_i      sum_ip sum_in i_p    i_n    vcm_pair ib_i  settle  vdd  0  tia
xtia_q      sum_qp sum_qn q_p    q_n    vcm_pair ib_q  settle  vdd  0  tia
cload_ip    i_p    0      2p
cload_in    i_n    0      2p
cload_qp    q_p    0      2p
cload_qn    q_n    0      2p
rload_i     i_p    i_n    20k
rload_q     q_p    q_n    20k
itone_0a    0      bb0    dc 0 ac 0 sin(0 0 12e6)
itone_0b    0      bb0    dc 0 ac 0 sin(0 0 18e6)
itone_4a    bb4    0      dc 0 ac 0 sin(0 0 12e6)
itone_4b    bb4    0      dc 0 ac 0 sin(0 0 18e6)

* Latch case, both outputs start at the supply.
.ic v(out_p)={vdd} v(out_n)={vdd}

.options method=gear reltol=1e-4

.control
set noaskquit

* ---------------------------------------------------------------------------
* operating point
* ---------------------------------------------------------------------------
op
let out_cm = (v(out_p) + v(out_n)) / 2
set out_cm = "$&out_cm"
let output_stage_ma = @n.xtia.xmn_out_p.nsg13_lv_nmos[ids] * 1e3
set output_stage_ma = "$&output_stage_ma"

* ---------------------------------------------------------------------------
* injections, loaded then unloaded
* ---------------------------------------------------------------------------
alter @idm_x_p[acmag] = 1
alter @idm_x_n[acmag] = 1
ac dec 40 1k 10g
let zx_dm_x = v(sum_p) - v(sum_n)
let zy_dm_x = v(out_p) - v(out_n)
alter @idm_x_p[acmag] = 0
alter @idm_x_n[acmag] = 0

alter @idm_y_p[acmag] = 1
alter @idm_y_n[acmag] = 1
ac dec 40 1k 10g
let zx_dm_y = v(sum_p) - v(sum_n)
let zy_dm_y = v(out_p) - v(out_n)
alter @idm_y_p[acmag] = 0
alter @idm_y_n[acmag] = 0

alter @icm_x[acmag] = 1
ac dec 40 1k 10g
let zx_cm_x = v(xtia.cm_sense)
let zy_cm_x = (v(out_p) + v(out_n)) / 2
alter @icm_x[acmag] = 0

alter @icm_y_p[acmag] = 0.5
alter @icm_y_n[acmag] = 0.5
ac dec 40 1k 10g
let zx_cm_y = v(xtia.cm_sense)
let zy_cm_y = (v(out_p) + v(out_n)) / 2
alter @icm_y_p[acmag] = 0
alter @icm_y_n[acmag] = 0

alter cload_p capacitance = 0
alter cload_n capacitance = 0
alter rload_p resistance = 1e15
alter rload_n resistance = 1e15

alter @idm_x_p[acmag] = 1
alter @idm_x_n[acmag] = 1
ac dec 40 1k 10g
let zx_dm_x = v(sum_p) - v(sum_n)
let zy_dm_x = v(out_p) - v(out_n)
alter @idm_x_p[acmag] = 0
alter @idm_x_n[acmag] = 0

alter @idm_y_p[acmag] = 1
alter @idm_y_n[acmag] = 1
ac dec 40 1k 10g
let zx_dm_y = v(sum_p) - v(sum_n)
let zy_dm_y = v(out_p) - v(out_n)
alter @idm_y_p[acmag] = 0
alter @idm_y_n[acmag] = 0

alter @icm_x[acmag] = 1
ac dec 40 1k 10g
let zx_cm_x = v(xtia.cm_sense)
let zy_cm_x = (v(out_p) + v(out_n)) / 2
alter @icm_x[acmag] = 0

alter @icm_y_p[acmag] = 0.5
alter @icm_y_n[acmag] = 0.5
ac dec 40 1k 10g
let zx_cm_y = v(xtia.cm_sense)
let zy_cm_y = (v(out_p) + v(out_n)) / 2
alter @icm_y_p[acmag] = 0
alter @icm_y_n[acmag] = 0

alter cload_p capacitance = 2p
alter cload_n capacitance = 2p
alter rload_p resistance = 10k
alter rload_n resistance = 10k

* ---------------------------------------------------------------------------
* loop gains
* ---------------------------------------------------------------------------
* Plots ac1 to ac4 are loaded, ac5 to ac8 unloaded.
setplot ac1
let z11 = ac1.zx_dm_x
let z21 = ac1.zy_dm_x
let z12 = ac2.zx_dm_y
let z22 = ac2.zy_dm_y
let loop_dm = z12 * (z12 - z21) / (z11 * z22 - z12 * z12)
let ota_gain = z22 * (z12 - z21) / (z11 * z22 - z12 * z12)
let zt = z21 / 2
let loop_dm_db = vdb(loop_dm)
let loop_dm_ph = cph(loop_dm) * 180 / pi
let zt_mag = mag(zt)
let c11 = ac3.zx_cm_x
let c21 = ac3.zy_cm_x
let c12 = ac4.zx_cm_y
let c22 = ac4.zy_cm_y
let loop_cm = c12 * (c12 - c21) / (c11 * c22 - c12 * c12)
let loop_cm_db = vdb(loop_cm)
let loop_cm_ph = cph(loop_cm) * 180 / pi
let u11 = ac5.zx_dm_x
let u21 = ac5.zy_dm_x
let u12 = ac6.zx_dm_y
let u22 = ac6.zy_dm_y
let loop_dmu = u12 * (u12 - u21) / (u11 * u22 - u12 * u12)
let loop_dmu_db = vdb(loop_dmu)
let loop_dmu_ph = cph(loop_dmu) * 180 / pi
let k11 = ac7.zx_cm_x
let k21 = ac7.zy_cm_x
let k12 = ac8.zx_cm_y
let k22 = ac8.zy_cm_y
let loop_cmu = k12 * (k12 - k21) / (k11 * k22 - k12 * k12)
let loop_cmu_db = vdb(loop_cmu)
let loop_cmu_ph = cph(loop_cmu) * 180 / pi

let ota_gain_db = vdb(ota_gain)
meas ac gain_lf    find ota_gain_db   at=1k
meas ac dm_dc_ph   find loop_dm_ph    at=1k
meas ac dm_fc      when loop_dm_db=0  fall=1
meas ac dm_ph      find loop_dm_ph    when loop_dm_db=0  fall=1
meas ac dmu_ph     find loop_dmu_ph   when loop_dmu_db=0 fall=1
meas ac cm_dc_ph   find loop_cm_ph    at=1k
meas ac cm_fc      when loop_cm_db=0  fall=1
meas ac cm_ph      find loop_cm_ph    when loop_cm_db=0  fall=1
meas ac cmu_ph     find loop_cmu_ph   when loop_cmu_db=0 fall=1
meas ac zt_lf      find zt_mag        at=100k
meas ac zt_4m      find zt_mag        at=4meg
meas ac zt_6m      find zt_mag        at=6meg
meas ac zt_12m     find zt_mag        at=12meg
let zt_3db = zt_lf / sqrt(2)
meas ac bw         when zt_mag=zt_3db fall=1

* A negative loop gain at 1 kHz means positive feedback, so the margins are void.
if abs(dm_dc_ph) < 10
  let pm_dm_loaded = 180 + dm_ph
  let pm_dm_unloaded = 180 + dmu_ph
end
if abs(cm_dc_ph) < 10
  let pm_cm_loaded = 180 + cm_ph
  let pm_cm_unloaded = 180 + cmu_ph
end
let pm_cm = pm_cm_loaded
if pm_cm_unloaded < pm_cm_loaded
  let pm_cm = pm_cm_unloaded
end
let pm_worst = pm_dm_loaded
if pm_dm_unloaded < pm_worst
  let pm_worst = pm_dm_unloaded
end
if pm_cm < pm_worst
  let pm_worst = pm_cm
end
let bw_mhz = bw / 1e6
let dm_fc_mhz = dm_fc / 1e6
let cm_fc_mhz = cm_fc / 1e6
let flat_db = 20 * log10(zt_12m / zt_6m)
set tia_gain_db = "$&gain_lf"
set tia_zt_ohm = "$&zt_4m"
set tia_bw_mhz = "$&bw_mhz"
set tia_flat_db = "$&flat_db"
set pm_dm_loaded_deg = "$&pm_dm_loaded"
set pm_dm_unloaded_deg = "$&pm_dm_unloaded"
set dm_crossover_mhz = "$&dm_fc_mhz"
set pm_cm_deg = "$&pm_cm"
set cm_crossover_mhz = "$&cm_fc_mhz"
set pm_worst_deg = "$&pm_worst"

* ---------------------------------------------------------------------------
* output noise and its share from the TIA
* ---------------------------------------------------------------------------
* The TIA's own noise is what remains after the bench resistors' parts, and it
* is referred to the input pair's gates through A / (1 + T) of the loaded loop.
let gn = ota_gain / (1 + loop_dm)
let gn_mag = mag(gn)
meas ac gn_1m  find gn_mag at=1meg
meas ac gn_3m  find gn_mag at=3.1623meg
meas ac gn_10m find gn_mag at=10meg

noise v(out_p, out_n) idm_x_p dec 2 1meg 10meg 1
setplot previous
let bench_sq = onoise_n.xrs_p.nr1^2 + onoise_n.xrs_n.nr1^2 + onoise_n.xrl_p.nr1^2 + onoise_n.xrl_n.nr1^2
let bench_sq = bench_sq + onoise_r.xcs_p.r1^2 + onoise_r.xcs_n.r1^2 + onoise_rload_p^2 + onoise_rload_n^2
let bench_sq = bench_sq + onoise_n.xr_vcm_1.nr1^2 + onoise_n.xr_vcm_2.nr1^2 + onoise_n.xr_vcm_3.nr1^2
let own_nv = sqrt(onoise_spectrum^2 - bench_sq) * 1e9
let pair_nv = sqrt(onoise_n.xtia.xmp_in_p.nsg13_lv_pmos^2 + onoise_n.xtia.xmp_in_n.nsg13_lv_pmos^2) * 1e9
let en_1m  = own_nv[0] / ac1.gn_1m
let en_3m  = own_nv[1] / ac1.gn_3m
let en_10m = own_nv[2] / ac1.gn_10m
let en_pair_1m = pair_nv[0] / ac1.gn_1m
let out_noise_1m = onoise_spectrum[0] * 1e9
set tia_en_1m_nv = "$&en_1m"
set tia_en_3m_nv = "$&en_3m"
set tia_en_10m_nv = "$&en_10m"
set tia_en_pair_1m_nv = "$&en_pair_1m"
set tia_out_noise_1m_nv = "$&out_noise_1m"

* ---------------------------------------------------------------------------
* two tones behind the summing network
* ---------------------------------------------------------------------------
* Each tone's current is set from a small-signal run, so that it gives 50 mV
* at i_p - i_n, the output of -40 dBm tones at 24 dB of conversion gain.
alter @itone_0a[acmag] = 1
alter @itone_4a[acmag] = 1
ac lin 7 12meg 18meg
let vi_ac = mag(v(i_p) - v(i_n))
let amp_12m = 50m / vi_ac[0]
let amp_18m = 50m / vi_ac[6]
alter @itone_0a[acmag] = 0
alter @itone_4a[acmag] = 0
alter @itone_0a[sin] = [ 0 $&amp_12m 12e6 ]
alter @itone_4a[sin] = [ 0 $&amp_12m 12e6 ]
alter @itone_0b[sin] = [ 0 $&amp_18m 18e6 ]
alter @itone_4b[sin] = [ 0 $&amp_18m 18e6 ]

* A 1/6 MHz window after 30 ns holds whole periods of the tones and of the
* third-order products at 6 and 24 MHz.
save v(i_p) v(i_n)
tran 100p 196.66667n
let vi = v(i_p) - v(i_n)
let t_start = 30n
let t_stop = 196.66667n
let window = t_stop - t_start
let c6  = vi * cos(2 * pi * 6e6 * time)
let s6  = vi * sin(2 * pi * 6e6 * time)
let c12 = vi * cos(2 * pi * 12e6 * time)
let s12 = vi * sin(2 * pi * 12e6 * time)
let c18 = vi * cos(2 * pi * 18e6 * time)
let s18 = vi * sin(2 * pi * 18e6 * time)
let c24 = vi * cos(2 * pi * 24e6 * time)
let s24 = vi * sin(2 * pi * 24e6 * time)
meas tran ic6  integ c6  from=30n to=196.66667n
meas tran is6  integ s6  from=30n to=196.66667n
meas tran ic12 integ c12 from=30n to=196.66667n
meas tran is12 integ s12 from=30n to=196.66667n
meas tran ic18 integ c18 from=30n to=196.66667n
meas tran is18 integ s18 from=30n to=196.66667n
meas tran ic24 integ c24 from=30n to=196.66667n
meas tran is24 integ s24 from=30n to=196.66667n
let tone_12m = 2 * sqrt(ic12^2 + is12^2) / window
let tone_18m = 2 * sqrt(ic18^2 + is18^2) / window
let product_6m = 2 * sqrt(ic6^2 + is6^2) / window
let product_24m = 2 * sqrt(ic24^2 + is24^2) / window
let iip3_lower = -40 + 10 * log10(tone_12m / product_6m)
let iip3_upper = -40 + 10 * log10(tone_18m / product_24m)
let iip3_worst = iip3_lower
if iip3_upper < iip3_worst
  let iip3_worst = iip3_upper
end
let tone_12m_mv = tone_12m * 1e3
let tone_18m_mv = tone_18m * 1e3
let product_6m_uv = product_6m * 1e6
let product_24m_uv = product_24m * 1e6
set tone_12m_mv = "$&tone_12m_mv"
set tone_18m_mv = "$&tone_18m_mv"
set product_6m_uv = "$&product_6m_uv"
set product_24m_uv = "$&product_24m_uv"
set tia_iip3_lower_dbm = "$&iip3_lower"
set tia_iip3_upper_dbm = "$&iip3_upper"
set tia_iip3_rf_dbm = "$&iip3_worst"

alter @itone_0a[sin] = [ 0 0 12e6 ]
alter @itone_4a[sin] = [ 0 0 12e6 ]
alter @itone_0b[sin] = [ 0 0 18e6 ]
alter @itone_4b[sin] = [ 0 0 18e6 ]

* ---------------------------------------------------------------------------
* latch recovery and supply current
* ---------------------------------------------------------------------------
save v(out_p) v(out_n) v(vcm) i(vmeter)
tran 1n 2u
let cm_t = (v(out_p) + v(out_n)) / 2
meas tran cm_final  find cm_t at=2u
meas tran vcm_final find v(vcm) at=2u
meas tran i_total   avg  i(vmeter) from=1.9u to=2u
let latch_error = abs(cm_final - vcm_final)
let latch_recovered = 0
if latch_error < 10m
  let latch_recovered = 1
end
let current_ma = i_total * 1e3

* ---------------------------------------------------------------------------
* figures
* ---------------------------------------------------------------------------
echo "tia_gain_db = $tia_gain_db"
echo "tia_zt_ohm = $tia_zt_ohm"
echo "tia_bw_mhz = $tia_bw_mhz"
echo "tia_flat_db = $tia_flat_db"
echo "pm_dm_loaded_deg = $pm_dm_loaded_deg"
echo "pm_dm_unloaded_deg = $pm_dm_unloaded_deg"
echo "dm_crossover_mhz = $dm_crossover_mhz"
echo "pm_cm_deg = $pm_cm_deg"
echo "cm_crossover_mhz = $cm_crossover_mhz"
echo "pm_worst_deg = $pm_worst_deg"
echo "tia_current_ma = $&current_ma"
echo "out_cm = $out_cm"
echo "latch_recovered = $&latch_recovered"
echo "latch_cm_final = $&cm_final"
echo "output_stage_ma = $output_stage_ma"
echo "tia_out_noise_1m_nv = $tia_out_noise_1m_nv"
echo "tia_en_1m_nv = $tia_en_1m_nv"
echo "tia_en_3m_nv = $tia_en_3m_nv"
echo "tia_en_10m_nv = $tia_en_10m_nv"
echo "tia_en_pair_1m_nv = $tia_en_pair_1m_nv"
echo "tone_12m_mv = $tone_12m_mv"
echo "tone_18m_mv = $tone_18m_mv"
echo "product_6m_uv = $product_6m_uv"
echo "product_24m_uv = $product_24m_uv"
echo "tia_iip3_lower_dbm = $tia_iip3_lower_dbm"
echo "tia_iip3_upper_dbm = $tia_iip3_upper_dbm"
echo "tia_iip3_rf_dbm = $tia_iip3_rf_dbm"
.endc

.end
