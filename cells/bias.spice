* ---------------------------------------------------------------------------
* bias.spice  reference currents, vcm and slice gate bias
* ---------------------------------------------------------------------------

.subckt bias ibias settle vcm vbn vbp cm_sense_a cm_sense_b ib_lna ib_i ib_q vdd vdd_mix vss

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
* Slice NMOS gate bias, constant gm
* ---------------------------------------------------------------------------

* A beta multiplier sets the gm of xncg1 to about 1/R of xrcg, and the slice
* NMOS mirror xncg1 at its own current density, so the slice gm follows the
* rppd sheet resistance like R_F of the TIAs and the conversion gain stays
* flat over the corners. The slices run in moderate inversion, which keeps
* their drains 0.25 V above saturation at ss_cold.
xncg1    vbn     vbn     vss  vss  sg13_lv_nmos w=24u l=0.2u ng=6     $ 3/8 of a slice NMOS, about 140 uA at tt
xncg2    cgp     vbn     cgs  vss  sg13_lv_nmos w=384u l=0.2u ng=96   $ K = 16, flatter over the corners than 4
xrcg     cgs     vss     vss       rppd w=2u l=6u                     $ 815 ohm
xpcg1    vbn     cgp     vdd  vdd  sg13_lv_pmos w=20u l=1u ng=4       $ long for equal currents at 0.4 V drain difference
xpcg2    cgp     cgp     vdd  vdd  sg13_lv_pmos w=20u l=1u ng=4
xpcg3    cbase   cgp     vdd  vdd  sg13_lv_pmos w=20u l=1u ng=4       $ copy for the vbp diode sink
xcvbn    vss     vbn     vss  vss  sg13_lv_nmos w=250u l=2u ng=25     $ MOS capacitor, about 5 pF

* start-up
* A fixed 1.2 uA from ibias through the PMOS diode leaves the zero-current
* state no solution, so the operating point converges without a start-up
* loop. It raises the reference current by about 1 %.
xnkick   cgp     ibias   vss  vss  sg13_lv_nmos w=0.5u l=16u ng=1     $ 1/16 of the ibias diode

* ---------------------------------------------------------------------------
* Slice PMOS gate bias, on the slices' own supply
* ---------------------------------------------------------------------------

* vbp is the gate of a PMOS diode at slice density on vdd_mix, so the slice
* PMOS keeps its gate-source voltage when vdd_mix moves against vdd_bb, and
* vbp stays low impedance when settle ties the 7 slice gates to it. A mirror
* of the constant-gm current sets most of the diode current and the servo
* trims the rest. The mirror has a diode of its own, because a sink gated by
* vbn closed a positive loop through the slice gate-drain capacitance while
* settle ties the slice gates to vbn, and the slice common mode and both TIA
* output common modes went into a 0.6 us limit cycle at ss_cold.
xpvbp    vbp     vbp     vdd_mix vdd_mix sg13_lv_pmos w=12u l=0.2u ng=2   $ slice unit density, 1/4 of w=48u ng=8
xnbd     cbase   cbase   vss  vss  sg13_lv_nmos w=14u l=1u ng=7
xnbase   vbp     cbase   vss  vss  sg13_lv_nmos w=6u l=1u ng=3        $ 3/7 of the constant-gm current, 3/4 of the diode current at ss_cold, 2/3 at ff_hot
xntrim   vbp     trim    vss  vss  sg13_lv_nmos w=6u l=1u ng=2        $ servo trim, about 15 to 45 uA
xcvbp    vdd_mix vbp     vdd_mix vdd_mix sg13_lv_pmos w=100u l=2u ng=10   $ about 2 pF

* ---------------------------------------------------------------------------
* Slice common-mode servo
* ---------------------------------------------------------------------------

* The servo holds the mean of the two rnet tie nodes at vcm. Two
* transconductors share the integrating node trim. The slow one runs always
* and crosses over well under the 50 kHz pole of the slice gate networks.
* The fast one adds about 40 times its gm while settle shorts those networks.
* At 12.5 uA and more the fast loop fell into a 0.5 us limit cycle with the
* TIAs' common-mode loops at ss_cold, so it runs at 10 uA. Each has its own
* cascoded mirror, sized so that its input-side drain sits near trim at its
* own current, which keeps both offsets under 1 mV and alike. A rise of the slice common mode
* lowers trim, which raises vbp and lowers the slice PMOS current.
xctrim   trim    vss     cap_cmim w=100u l=100u                       $ 15 pF; a MOS capacitor leaked 45 nA at ff_hot

* tail references
* The tails sit at vcm plus one PMOS gate-source voltage, about 0.25 V under
* vdd at ss_cold, so they mirror diodes of their own low density, not pgate.
xnsref   sref    ibias   vss  vss  sg13_lv_nmos w=2u l=4u ng=1        $ 20 uA
xpsref   sref    sref    vdd  vdd  sg13_lv_pmos w=40u l=1u ng=8       $ slow tail reference, diode
xnfref   fsrc    ibias   vss  vss  sg13_lv_nmos w=2u l=4u ng=1        $ 20 uA
xpfref   fref    fref    vdd  vdd  sg13_lv_pmos w=40u l=1u ng=8       $ fast tail reference, diode

* The fast reference runs through xnfon, whose gate follows settle_soft, so
* the fast tail fades over about 1 us. Cut at once, it kicked vcm by 1.6 %
* through the gate charge of the fast pair.
xnfon    fref    settle  fsrc vss  sg13_lv_nmos w=2u l=0.5u ng=1

* slow transconductor, 0.25 uA
* Each sense node drives one half of the sense side.
xptslow  stail   sref    vdd  vdd  sg13_lv_pmos w=0.4u l=1u ng=1
xsa1     scasc   vcm        stail stail sg13_lv_pmos w=20u l=2u ng=4
xsa2     scasc   vcm        stail stail sg13_lv_pmos w=20u l=2u ng=4
xsb1     trim    cm_sense_a stail stail sg13_lv_pmos w=20u l=2u ng=4
xsb2     trim    cm_sense_b stail stail sg13_lv_pmos w=20u l=2u ng=4
xsca     scasc   scasc   sdiode vss sg13_lv_nmos w=4u l=16u ng=1
xsla     sdiode  sdiode  vss  vss  sg13_lv_nmos w=4u l=16u ng=1
xscb     trim    scasc   smid vss  sg13_lv_nmos w=4u l=16u ng=1
xslb     smid    sdiode  vss  vss  sg13_lv_nmos w=4u l=16u ng=1

* fast transconductor, 10 uA while settle is high
xptfast  ftail   fref    vdd  vdd  sg13_lv_pmos w=20u l=1u ng=4
xfa1     fcasc   vcm        ftail ftail sg13_lv_pmos w=20u l=2u ng=4
xfa2     fcasc   vcm        ftail ftail sg13_lv_pmos w=20u l=2u ng=4
xfb1     fout    cm_sense_a ftail ftail sg13_lv_pmos w=20u l=2u ng=4
xfb2     fout    cm_sense_b ftail ftail sg13_lv_pmos w=20u l=2u ng=4
xfca     fcasc   fcasc   fdiode vss sg13_lv_nmos w=40u l=1u ng=8
xfla     fdiode  fdiode  vss  vss  sg13_lv_nmos w=40u l=1u ng=8
xfcb     fout    fcasc   fmid vss  sg13_lv_nmos w=40u l=1u ng=8
xflb     fmid    fdiode  vss  vss  sg13_lv_nmos w=40u l=1u ng=8

* Off, the fast stage still leaks about 0.2 uA at ff_hot, as much as the slow
* stage runs on, so it reaches trim through a switch that settle low holds
* 0.4 V under its source.
xnfout   trim    settle  fout vss  sg13_lv_nmos w=2u l=0.13u ng=1

.ends bias
