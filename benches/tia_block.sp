tia block bench
* ---------------------------------------------------------------------------
* tia_block.sp  tia with its source network and rated load
* ---------------------------------------------------------------------------
.include corner_tt.spice
.include ../cells/tia.spice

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

* Latch case, both outputs start at the supply.
.ic v(out_p)={vdd} v(out_n)={vdd}

.options method=gear reltol=1e-4
.save v(sum_p) v(sum_n) v(out_p) v(out_n) v(vcm) v(xtia.cm_sense) i(vmeter)

.control
set noaskquit

* ---------------------------------------------------------------------------
* operating point
* ---------------------------------------------------------------------------
op
let out_cm = (v(out_p) + v(out_n)) / 2
set out_cm = "$&out_cm"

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
* latch recovery and supply current
* ---------------------------------------------------------------------------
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
.endc

.end
