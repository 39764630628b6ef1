# bias: servo amplifier ran out of output swing

The first servo drove vbp straight from a PMOS-input amplifier. With both inputs at vcm, the tail node sits at vcm plus one PMOS gate-source voltage, so the output cannot rise much above 0.75 V, while vbp must reach 0.73 V at ff_hot. The output PMOS went into triode and the replica output sat 22 mV from vcm at ff_hot. vbp is now the gate of a PMOS diode at slice density. A fixed 100 uA sink sets most of its current and the amplifier drives only a small trim NMOS, whose gate needs 0.40 to 0.49 V. The replica output is within 2.3 mV of vcm at every corner, and vbp stays low impedance when settle ties the 14 slice gates to it.
