* ---------------------------------------------------------------------------
* bias.spice  reference currents, vcm and slice gate bias
* ---------------------------------------------------------------------------

.subckt bias ibias settle vcm vbn vbp ib_lna ib_i ib_q vdd vss

* settle is left open inside: every node here settles well within the pulse,
* and the slice gate bypass it drives sits in slice_bias.

* ---------------------------------------------------------------------------
* Input mirror
* ---------------------------------------------------------------------------

* Strong inversion puts the diode near 0.7 V, close to the drain voltage of
* xncopy, because weak inversion at L=4u still moves 2% per 0.1 V of drain.
xnin     ibias   ibias   vss  vss  sg13_lv_nmos w=2u l=4u ng=1        $ terminates ibias near 0.7 V
xncopy   pgate   ibias   vss  vss  sg13_lv_nmos w=2u l=4u ng=1        $ 20 uA into the PMOS master

* ---------------------------------------------------------------------------
* PMOS mirror, unit 20 uA
* ---------------------------------------------------------------------------

* L of 4 um holds each output within about 1% from 0.4 to 0.8 V at ss_cold.
xpmaster pgate   pgate   vdd  vdd  sg13_lv_pmos w=20u l=4u ng=4       $ unit, diode
xplna    ib_lna  pgate   vdd  vdd  sg13_lv_pmos w=20u l=4u ng=4       $ unit
xpi      ib_i    pgate   vdd  vdd  sg13_lv_pmos w=20u l=4u ng=4       $ unit
xpq      ib_q    pgate   vdd  vdd  sg13_lv_pmos w=20u l=4u ng=4       $ unit
xpvbn    vbn     pgate   vdd  vdd  sg13_lv_pmos w=100u l=4u ng=20     $ 5 units, 100 uA
xptail   tail    pgate   vdd  vdd  sg13_lv_pmos w=40u l=4u ng=8       $ 2 units, 40 uA servo tail
xcpgate  vdd     pgate   vdd  vdd  sg13_lv_pmos w=100u l=2u ng=10     $ about 2 pF against supply steps

* ---------------------------------------------------------------------------
* vcm divider
* ---------------------------------------------------------------------------

* The TIA steering and CMFB reference gates hang on vcm, and their charge
* moves it while the TIAs start, so the divider is kept stiff.
xrtop1   vdd     vcm_a   vss       rppd w=1u l=51u                    $ 13.3 kohm unit, three equal units give vdd/3
xrtop2   vcm_a   vcm     vss       rppd w=1u l=51u
xrbot    vcm     vss     vss       rppd w=1u l=51u
xcvcm    vcm     vss     cap_cmim w=58u l=58u                         $ 5 pF, 45 ns with 8.9 kohm

* ---------------------------------------------------------------------------
* Slice NMOS gate bias
* ---------------------------------------------------------------------------

xnvbn    vbn     vbn     vss  vss  sg13_lv_nmos w=3u l=0.2u ng=1      $ slice density less 6%, which offsets its higher drain voltage
xcvbn    vss     vbn     vss  vss  sg13_lv_nmos w=250u l=2u ng=25     $ MOS capacitor, about 5 pF

* ---------------------------------------------------------------------------
* Slice PMOS gate bias
* ---------------------------------------------------------------------------

* vbp is the gate of a PMOS diode at slice density, so it stays low impedance
* when settle ties the 7 slice gates to it. A fixed sink sets most of the diode
* current and the servo trims the rest.
xpvbp    vbp     vbp     vdd  vdd  sg13_lv_pmos w=12u l=0.2u ng=2     $ slice unit density, 1/4 of w=48u ng=8
xnbase   vbp     ibias   vss  vss  sg13_lv_nmos w=10u l=4u ng=5       $ 100 uA, 5 x ibias
xntrim   vbp     trim    vss  vss  sg13_lv_nmos w=2u l=1u ng=1        $ servo trim, 0 to about 50 uA
xcvbp    vdd     vbp     vdd  vdd  sg13_lv_pmos w=100u l=2u ng=10     $ about 2 pF, keeps the vbp pole near 90 MHz

* ---------------------------------------------------------------------------
* Replica slice and servo amplifier
* ---------------------------------------------------------------------------

* Quarter of one slice unit, so its output sits at vcm with zero net current
* exactly when the units do.
xrepn    rep_out vbn     vss  vss  sg13_lv_nmos w=4u l=0.2u ng=1      $ 1/4 of w=16u ng=4
xrepp    rep_out vbp     vdd  vdd  sg13_lv_pmos w=12u l=0.2u ng=2     $ 1/4 of w=48u ng=8

* PMOS pair because both inputs sit at vcm. A rise of rep_out lowers trim,
* which raises vbp and lowers the replica PMOS current.
xsa      sdiode  vcm     tail tail sg13_lv_pmos w=20u l=2u ng=4       $ low Vt at long L for tail headroom at ss_cold
xsb      trim    rep_out tail tail sg13_lv_pmos w=20u l=2u ng=4
xsla     sdiode  sdiode  vss  vss  sg13_lv_nmos w=4u l=2u ng=1
xslb     trim    sdiode  vss  vss  sg13_lv_nmos w=4u l=2u ng=1
xctrim   vss     trim    vss  vss  sg13_lv_nmos w=650u l=2u ng=65     $ about 14 pF, dominant pole of the servo

.ends bias
