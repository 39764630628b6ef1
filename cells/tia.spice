* ---------------------------------------------------------------------------
* tia.spice  fully differential transimpedance amplifier
* ---------------------------------------------------------------------------
* A current into sum_p pulls out_n down through its feedback resistor, so
* v(out_p) - v(out_n) = +R_F * (i(sum_p) - i(sum_n)).
.subckt tia sum_p sum_n out_p out_n vcm ib settle vdd vss

* ---------------------------------------------------------------------------
* bias
* ---------------------------------------------------------------------------
xmn_bias    ib     ib     vss    vss    sg13_lv_nmos w=4u    l=1u   ng=2   $ 20 uA reference diode, long for matching
xmn_pbias   pb     ib     vss    vss    sg13_lv_nmos w=6u    l=1u   ng=3   $ 1.5x mirror, about 32 uA into pb
xmp_bias    pb     pb     vdd    vdd    sg13_lv_pmos w=10u   l=0.5u ng=4   $ 2.5u unit finger at about 8 uA, low overdrive for tail headroom

* The tail gates take pb through a low-pass filter. Its noise is common mode,
* but the one-phase noise run loads the two inputs unequally and turns it
* into output noise.
xrpb        pb     pbf    vss    rppd   w=0.5u  l=96u                       $ 50 kohm, 0.64 MHz corner with xcpb
xcpb        vdd    pbf    vdd    vdd    sg13_lv_pmos w=125u  l=4u  ng=10    $ MOS capacitor, about 5 pF, settles in 1.2 us

* settle shorts the filter resistor during start-up, because its time constant
* alone would outlast the 2 us start-up window at ss_cold. A transmission gate
* is used, because pb sits near mid-rail, where either device alone is weak.
xsetp       settle_b settle vdd  vdd    sg13_lv_pmos w=2u    l=0.13u        $ local settle inverter
xsetn       settle_b settle vss  vss    sg13_lv_nmos w=1u    l=0.13u        $ as in slice_bias
xbypn       pb     settle   pbf  vss    sg13_lv_nmos w=4u    l=0.13u        $ a few kohm with its pair, 5 pF charges in tens of ns
xbypp       pb     settle_b pbf  vdd    sg13_lv_pmos w=4u    l=0.13u        $ equal width, so the release charges largely cancel

* ---------------------------------------------------------------------------
* input pair
* ---------------------------------------------------------------------------
xmp_tail    tail   pbf    vdd    vdd    sg13_lv_pmos w=150u  l=0.5u ng=60   $ 60 units, about 470 uA, wide to stay saturated at 1.14 V
xmp_in_p    xa     sum_p  tail   tail   sg13_lv_pmos w=240u  l=1u   ng=24  $ moderate inversion, vsg below 0.6 V at ss_cold, own well
xmp_in_n    xb     sum_n  tail   tail   sg13_lv_pmos w=240u  l=1u   ng=24  $ as xmp_in_p
* The steering devices return the tail current to the first stage when the
* inputs are pulled high, so the output stage still gets drive in that state.
xmp_steer_p xa     vcm    tail   tail   sg13_lv_pmos w=30u   l=1u   ng=3   $ 1/8 of the pair, takes 11 % in normal operation
xmp_steer_n xb     vcm    tail   tail   sg13_lv_pmos w=30u   l=1u   ng=3   $ as xmp_steer_p

* ---------------------------------------------------------------------------
* first-stage loads
* ---------------------------------------------------------------------------
* Self-cascoded loads with their gates on the sensed common mode of xa and xb
* hold that common mode at one gate-source voltage and keep a high
* differential resistance.
* The lower devices run below their saturation voltage by design, as the
* lower halves of self-cascoded composites. The upper devices are kept short
* to hold the gate capacitance on mid small, because the first-stage
* common-mode loop through mid bears on the third-order products at ss_cold.
xmn_cas_p   xa     mid    xs_p   vss    sg13_lv_nmos w=269u  l=0.7u ng=28  $ wide upper device, 60 mV above saturation at ff_hot
xmn_cas_n   xb     mid    xs_n   vss    sg13_lv_nmos w=269u  l=0.7u ng=28  $ as xmn_cas_p
xmn_load_p  xs_p   mid    vss    vss    sg13_lv_nmos w=96u   l=2u   ng=24  $ long lower device, Vds 0.10 to 0.15 V in triode
xmn_load_n  xs_n   mid    vss    vss    sg13_lv_nmos w=96u   l=2u   ng=24  $ as xmn_load_p
xrc_p       xa     mid    vss    rppd   w=0.5u  l=768u                      $ 400 kohm, keeps the open-loop gain above 50 dB at ff_hot
xrc_n       xb     mid    vss    rppd   w=0.5u  l=768u                      $ as xrc_p
xcc1_p      xa     mid    cap_cmim      w=18.3u l=18.3u                     $ 0.5 pF, carries the sensing above the mid-node pole
xcc1_n      xb     mid    cap_cmim      w=18.3u l=18.3u                     $ as xcc1_p

* ---------------------------------------------------------------------------
* output stage
* ---------------------------------------------------------------------------
* The output current follows the first-stage load current through an unequal
* mirror, so it spreads with the corner: 0.92 mA at ss_cold, 1.2 mA at tt and
* 1.48 mA at ff_hot. ss_cold sets the size, because the products there
* follow the output current.
xmn_out_p   out_p  xa     vss    vss    sg13_lv_nmos w=150u  l=0.5u ng=15  $ 1.2 mA at tt, gm near 13 mS
xmn_out_n   out_n  xb     vss    vss    sg13_lv_nmos w=150u  l=0.5u ng=15  $ as xmn_out_p
* The whole pull-up current is set by the common-mode loop, so the pull-up
* turns off when the outputs start high and the NMOS devices pull them down.
xrd_p       vdd    sp_p   vss    rppd   w=4u    l=2.8u                      $ 200 ohm, cuts the common-mode loop gm by about 3
xrd_n       vdd    sp_n   vss    rppd   w=4u    l=2.8u                      $ as xrd_p
xmp_out_p   out_p  cmo    sp_p   sp_p   sg13_lv_pmos w=300u  l=0.5u ng=120 $ wide to keep cmo above 0.3 V at ss_cold (0.34 V)
xmp_out_n   out_n  cmo    sp_n   sp_n   sg13_lv_pmos w=300u  l=0.5u ng=120 $ as xmp_out_p

* ---------------------------------------------------------------------------
* Miller compensation
* ---------------------------------------------------------------------------
xrz_p       xa     zc_p   vss    rppd   w=4u    l=2u                        $ 150 ohm, zero moved into the left half plane
xrz_n       xb     zc_n   vss    rppd   w=4u    l=2u                        $ as xrz_p
xcm_p       zc_p   out_p  cap_cmim      w=16.3u l=16.3u                     $ 0.4 pF, loop gain at 24 MHz against the margin with the summing network
xcm_n       zc_n   out_n  cap_cmim      w=16.3u l=16.3u                     $ as xcm_p

* ---------------------------------------------------------------------------
* common-mode feedback
* ---------------------------------------------------------------------------
xrs_p       out_p  cm_sense vss  rppd   w=0.5u  l=96u                       $ 50 kohm, light differential load
xrs_n       out_n  cm_sense vss  rppd   w=0.5u  l=96u                       $ as xrs_p
xcs_p       out_p  cm_sense cap_cmim    w=11.5u l=11.5u                     $ 0.2 pF, swamps the sense gate capacitance
xcs_n       out_n  cm_sense cap_cmim    w=11.5u l=11.5u                     $ as xcs_p
xmp_cm_tail cmt    pbf    vdd    vdd    sg13_lv_pmos w=5u    l=0.5u ng=2   $ two units, 16 uA, loop gain at the tone spacing
xmp_cm_sen  cmd    cm_sense cmt  cmt    sg13_lv_pmos w=20u   l=0.5u ng=2   $ weak inversion, headroom at 0.40 V input
xmp_cm_ref  cmo    vcm    cmt    cmt    sg13_lv_pmos w=20u   l=0.5u ng=2   $ as xmp_cm_sen, 0.14 V above saturation at ff_hot
* Self-cascoded mirror, so the drain voltage step between cmd and cmo leaves
* little systematic offset on the output common mode.
xmn_cmc_sen cmd    cmd    cmds   vss    sg13_lv_nmos w=16u   l=1u   ng=2   $ wide upper device of the composite
xmn_cm_sen  cmds   cmd    vss    vss    sg13_lv_nmos w=4u    l=2u   ng=1   $ long lower device, in triode by design
xmn_cmc_ref cmo    cmd    cmos   vss    sg13_lv_nmos w=16u   l=1u   ng=2   $ as xmn_cmc_sen
xmn_cm_ref  cmos   cmd    vss    vss    sg13_lv_nmos w=4u    l=2u   ng=1   $ as xmn_cm_sen
xccm        cmo    czd    cap_cmim      w=60u   l=60u                       $ 5.4 pF dominant pole, crossover near 10 MHz
xrzd        czd    vdd    vss    rppd   w=1u    l=16u                       $ 4.2 kohm, 7 MHz zero against the first-stage common-mode lag

* ---------------------------------------------------------------------------
* feedback network
* ---------------------------------------------------------------------------
xrf_p       out_p  sum_n  vss    rppd   w=4u    l=7.45u                     $ 500 ohm R_F
xrf_n       out_n  sum_p  vss    rppd   w=4u    l=7.45u                     $ as xrf_p
xcf_p       out_p  sum_n  cap_cmim      w=46u   l=46u                       $ 3.2 pF, 100 MHz pole, damps the loop
xcf_n       out_n  sum_p  cap_cmim      w=46u   l=46u                       $ as xcf_p

* ---------------------------------------------------------------------------
* wire loads
* ---------------------------------------------------------------------------
xw_xa       xa     vss    cparasitic c=20f
xw_xb       xb     vss    cparasitic c=20f
xw_out_p    out_p  vss    cparasitic c=50f
xw_out_n    out_n  vss    cparasitic c=50f

.ends tia
